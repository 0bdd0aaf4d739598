# a small weighting cell with two slices of two units, every group point-symmetric about the array's centre
kit = "sky130"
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
    "D MC0   MD0 MA    MB  MB  MA    MC1 MD1   D",
    "D MD1   MC1 MA    MB  MB  MA    MD0 MC0   D",
    "D MT2_0 MT1 MT2_1 MT1 MT1 MT2_1 MT1 MT2_0 D",
    "D D     D   D     D   D   D     D   D     D",
    "- SP0   SN0 SP1   SN1 -   -     -   -     -",
]

# gate, left end, right end
[nets]
D = ["VSS", "VSS", "VSS"]
MA = ["INP", "INP", "SI"]
MB = ["INN", "SI", "INN"]
MC0 = ["INP", "DP0", "SO0"]
MD0 = ["INN", "SO0", "DN0"]
MC1 = ["INP", "DP1", "SO1"]
MD1 = ["INN", "SO1", "DN1"]
MT1 = ["SI", "SI", "VSS"]
MT2_0 = ["SI", "VSS", "SO0"]
MT2_1 = ["SI", "SO1", "VSS"]
SP0 = ["VSS", "DP0", "OUTP"]
SN0 = ["VSS", "OUTN", "DN0"]
SP1 = ["VSS", "DP1", "OUTP"]
SN1 = ["VSS", "OUTN", "DN1"]
