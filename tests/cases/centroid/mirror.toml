# a 2:4 mirror row with a dummy at each end
kit = "sky130"
cell = "bw_mirror"
pitch = 2.0
row_pitch = 4.0
width = 1.0
length = 0.5
ports = ["IIN", "IOUT", "VSS"]
expect = "pass"
rows = ["D MO MI MO MO MI MO D"]

[nets]
D = ["VSS", "VSS", "VSS"]
MI = ["IIN", "IIN", "VSS"]
MO = ["IIN", "VSS", "IOUT"]
