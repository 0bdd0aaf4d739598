# the small weighting cell with self-cascode pair units on SG13G2: every top stands over its own bottom, joined by
# its own middle net, and the second pair row is the point image of the first
kit = "sg13g2"
cell = "bw_wcell"
pitch = 2.0
row_pitch = 8.5
width = 1.0
length = 0.5
ports = ["INP", "INN", "OUTP", "OUTN", "VSS"]
expect = "pass"
rows = [
    "D D     D   D     D   D   D     D   D     D",
    "D MT2_0 MT1 MT2_1 MT1 MT1 MT2_1 MT1 MT2_0 D",
    "D MC0t  MD0t MAt  MBt MBt MAt   MC1t MD1t D",
    "D MC0b  MD0b MAb  MBb MBb MAb   MC1b MD1b D",
    "D MD1b  MC1b MAb  MBb MBb MAb   MD0b MC0b D",
    "D MD1t  MC1t MAt  MBt MBt MAt   MD0t MC0t D",
    "D MT2_0 MT1 MT2_1 MT1 MT1 MT2_1 MT1 MT2_0 D",
    "D D     D   D     D   D   D     D   D     D",
    "- SP0   SN0 SP1   SN1 -   -     -   -     -",
]

# gate, left end, right end; a top's middle net is on the same side as its bottom's
[nets]
D = ["VSS", "VSS", "VSS"]
MAt = ["INP", "INP", "MAm{n}"]
MAb = ["INP", "SI", "MAm{n}"]
MBt = ["INN", "INN", "MBm{n}"]
MBb = ["INN", "SI", "MBm{n}"]
MC0t = ["INP", "DP0", "MC0m{n}"]
MC0b = ["INP", "SO0", "MC0m{n}"]
MD0t = ["INN", "DN0", "MD0m{n}"]
MD0b = ["INN", "SO0", "MD0m{n}"]
MC1t = ["INP", "DP1", "MC1m{n}"]
MC1b = ["INP", "SO1", "MC1m{n}"]
MD1t = ["INN", "DN1", "MD1m{n}"]
MD1b = ["INN", "SO1", "MD1m{n}"]
MT1 = ["SI", "SI", "VSS"]
MT2_0 = ["SI", "VSS", "SO0"]
MT2_1 = ["SI", "SO1", "VSS"]
SP0 = ["VSS", "DP0", "OUTP"]
SN0 = ["VSS", "OUTN", "DN0"]
SP1 = ["VSS", "DP1", "OUTP"]
SN1 = ["VSS", "OUTN", "DN1"]
