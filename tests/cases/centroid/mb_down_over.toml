# MB one grid step more than 1 % of the 2 um pitch below the centre
base = "wcell.toml"
expect = "off"
says = "MB is off the common centre by 0.0250 um in y"

[[move]]
token = "MB"
dx = 0.0
dy = -0.025
