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
P 4 5 -90 -130 90 -130 90 130 -90 130 -90 -130 {}
B 5 -112.5 -112.5 -107.5 -107.5 {name=IN0P dir=inout}
L 4 -110 -110 -90 -110 {}
T {IN0P} -85 -110 0 0 0.2 0.2 {vcenter=true}
B 5 -112.5 -92.5 -107.5 -87.5 {name=IN0N dir=inout}
L 4 -110 -90 -90 -90 {}
T {IN0N} -85 -90 0 0 0.2 0.2 {vcenter=true}
B 5 -112.5 -72.5 -107.5 -67.5 {name=IN1P dir=inout}
L 4 -110 -70 -90 -70 {}
T {IN1P} -85 -70 0 0 0.2 0.2 {vcenter=true}
B 5 -112.5 -52.5 -107.5 -47.5 {name=IN1N dir=inout}
L 4 -110 -50 -90 -50 {}
T {IN1N} -85 -50 0 0 0.2 0.2 {vcenter=true}
B 5 -112.5 -32.5 -107.5 -27.5 {name=IN2P dir=inout}
L 4 -110 -30 -90 -30 {}
T {IN2P} -85 -30 0 0 0.2 0.2 {vcenter=true}
B 5 -112.5 -12.5 -107.5 -7.5 {name=IN2N dir=inout}
L 4 -110 -10 -90 -10 {}
T {IN2N} -85 -10 0 0 0.2 0.2 {vcenter=true}
B 5 -112.5 7.5 -107.5 12.5 {name=IN3P dir=inout}
L 4 -110 10 -90 10 {}
T {IN3P} -85 10 0 0 0.2 0.2 {vcenter=true}
B 5 -112.5 27.5 -107.5 32.5 {name=IN3N dir=inout}
L 4 -110 30 -90 30 {}
T {IN3N} -85 30 0 0 0.2 0.2 {vcenter=true}
B 5 -112.5 47.5 -107.5 52.5 {name=S0 dir=in}
L 4 -110 50 -90 50 {}
T {S0} -85 50 0 0 0.2 0.2 {vcenter=true}
B 5 -112.5 67.5 -107.5 72.5 {name=S1 dir=in}
L 4 -110 70 -90 70 {}
T {S1} -85 70 0 0 0.2 0.2 {vcenter=true}
B 5 -112.5 87.5 -107.5 92.5 {name=W0 dir=in}
L 4 -110 90 -90 90 {}
T {W0} -85 90 0 0 0.2 0.2 {vcenter=true}
B 5 -112.5 107.5 -107.5 112.5 {name=W1 dir=in}
L 4 -110 110 -90 110 {}
T {W1} -85 110 0 0 0.2 0.2 {vcenter=true}
B 5 107.5 -12.5 112.5 -7.5 {name=OUTP dir=inout}
L 4 110 -10 90 -10 {}
T {OUTP} 85 -10 0 1 0.2 0.2 {vcenter=true}
B 5 107.5 7.5 112.5 12.5 {name=OUTN dir=inout}
L 4 110 10 90 10 {}
T {OUTN} 85 10 0 1 0.2 0.2 {vcenter=true}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
L 4 0 -150 0 -130 {}
T {VDD} 0 -120 0 0 0.2 0.2 {hcenter=true vcenter=true}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
L 4 0 150 0 130 {}
T {VSS} 0 120 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -90 -140 0 0 0.2 0.2 {vcenter=true}
