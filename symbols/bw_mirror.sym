v {xschem version=3.4.7 file_version=1.2
* written by bodweigh symbols from the circuit description in bodweigh/cells.py
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -90 -40 90 -40 90 40 -90 40 -90 -40 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=IIN dir=inout}
L 4 -110 0 -90 0 {}
T {IIN} -85 0 0 0 0.2 0.2 {vcenter=true}
B 5 107.5 -2.5 112.5 2.5 {name=IOUT dir=inout}
L 4 110 0 90 0 {}
T {IOUT} 85 0 0 1 0.2 0.2 {vcenter=true}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 60 0 40 {}
T {VSS} 0 30 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -90 -50 0 0 0.2 0.2 {vcenter=true}
