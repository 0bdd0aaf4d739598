# the left slice (MC0) moved right as a whole with its tail, still left of the other slice
base = "wcell.toml"
expect = "off"
says = "MC left is off the common centre by 0.1000 um in x"
move = [
    {token = "MC0", dx = 0.1},
    {token = "MD0", dx = 0.1},
    {token = "MT2_0", dx = 0.1},
]
