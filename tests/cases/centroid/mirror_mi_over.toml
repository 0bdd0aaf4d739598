# MI one grid step more than 1 % of the 2 um pitch to the right of the centre
base = "mirror.toml"
expect = "off"
says = "MI is off the common centre by 0.0250 um in x"

[[move]]
token = "MI"
dx = 0.025
dy = 0.0
