# the tops of MA translated one grid step more than 1 % of the pitch, their bottoms in place
base = "composite.toml"
expect = "off"
says = "MA top is off the common centre by 0.0250 um in x"

[[move]]
token = "MAt"
dx = 0.025
dy = 0.0
