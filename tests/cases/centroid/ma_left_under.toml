# MA one grid step less than 1 % of the 2 um pitch to the left of the centre
base = "wcell.toml"
expect = "pass"
says = ""

[[move]]
token = "MA"
dx = -0.015
dy = 0.0
