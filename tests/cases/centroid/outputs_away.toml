# every output pair moved up together, away from MA and MB, each pair still on one centroid
base = "wcell.toml"
expect = "off"
says = "MC left is off the common centre by 0.1000 um in y"
move = [
    {token = "MC0", dy = 0.1},
    {token = "MD0", dy = 0.1},
    {token = "MC1", dy = 0.1},
    {token = "MD1", dy = 0.1},
]
