* small extracted netlist
.subckt small A B VSS
X0 A B VSS VSS nfet w=1 l=1
Cw0 A VSS 2e-15
Cw1 A B 1.5e-16
.ends small
