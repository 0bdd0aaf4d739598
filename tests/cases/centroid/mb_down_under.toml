# MB one grid step less than 1 % of the 2 um pitch below the centre
base = "wcell.toml"
expect = "pass"
says = ""

[[move]]
token = "MB"
dx = 0.0
dy = -0.015
