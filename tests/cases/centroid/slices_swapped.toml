# the netlist's slice 1 drawn where slice 0 is and moved right with its tail: the check names it by its place
base = "wcell.toml"
expect = "off"
says = "MC left is off the common centre by 0.1000 um in x"
rows = [
    "D D     D   D     D   D   D     D   D     D",
    "D MT2_1 MT1 MT2_0 MT1 MT1 MT2_0 MT1 MT2_1 D",
    "D MC1   MD1 MA    MB  MB  MA    MC0 MD0   D",
    "D MD0   MC0 MA    MB  MB  MA    MD1 MC1   D",
    "D MT2_1 MT1 MT2_0 MT1 MT1 MT2_0 MT1 MT2_1 D",
    "D D     D   D     D   D   D     D   D     D",
    "- SP0   SN0 SP1   SN1 -   -     -   -     -",
]
move = [
    {token = "MC1", dx = 0.1},
    {token = "MD1", dx = 0.1},
    {token = "MT2_1", dx = 0.1},
]
