# the right slice (MC1) moved right as a whole with its tail, so MC1 and MD1 still share their own centroid
base = "wcell.toml"
expect = "off"
says = "MC right is off the common centre by 0.1000 um in x"
move = [
    {token = "MC1", dx = 0.1},
    {token = "MD1", dx = 0.1},
    {token = "MT2_1", dx = 0.1},
]
