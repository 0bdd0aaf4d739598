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
P 4 5 -80 -110 80 -110 80 110 -80 110 -80 -110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=IN0P dir=inout}
L 4 -100 -90 -80 -90 {}
T {IN0P} -75 -90 0 0 0.2 0.2 {vcenter=true}
B 5 -102.5 -72.5 -97.5 -67.5 {name=IN0N dir=inout}
L 4 -100 -70 -80 -70 {}
T {IN0N} -75 -70 0 0 0.2 0.2 {vcenter=true}
B 5 -102.5 -52.5 -97.5 -47.5 {name=IN1P dir=inout}
L 4 -100 -50 -80 -50 {}
T {IN1P} -75 -50 0 0 0.2 0.2 {vcenter=true}
B 5 -102.5 -32.5 -97.5 -27.5 {name=IN1N dir=inout}
L 4 -100 -30 -80 -30 {}
T {IN1N} -75 -30 0 0 0.2 0.2 {vcenter=true}
B 5 -102.5 -12.5 -97.5 -7.5 {name=IN2P dir=inout}
L 4 -100 -10 -80 -10 {}
T {IN2P} -75 -10 0 0 0.2 0.2 {vcenter=true}
B 5 -102.5 7.5 -97.5 12.5 {name=IN2N dir=inout}
L 4 -100 10 -80 10 {}
T {IN2N} -75 10 0 0 0.2 0.2 {vcenter=true}
B 5 -102.5 27.5 -97.5 32.5 {name=IN3P dir=inout}
L 4 -100 30 -80 30 {}
T {IN3P} -75 30 0 0 0.2 0.2 {vcenter=true}
B 5 -102.5 47.5 -97.5 52.5 {name=IN3N dir=inout}
L 4 -100 50 -80 50 {}
T {IN3N} -75 50 0 0 0.2 0.2 {vcenter=true}
B 5 -102.5 67.5 -97.5 72.5 {name=S0 dir=in}
L 4 -100 70 -80 70 {}
T {S0} -75 70 0 0 0.2 0.2 {vcenter=true}
B 5 -102.5 87.5 -97.5 92.5 {name=S1 dir=in}
L 4 -100 90 -80 90 {}
T {S1} -75 90 0 0 0.2 0.2 {vcenter=true}
B 5 97.5 -12.5 102.5 -7.5 {name=INP dir=inout}
L 4 100 -10 80 -10 {}
T {INP} 75 -10 0 1 0.2 0.2 {vcenter=true}
B 5 97.5 7.5 102.5 12.5 {name=INN dir=inout}
L 4 100 10 80 10 {}
T {INN} 75 10 0 1 0.2 0.2 {vcenter=true}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
L 4 0 -130 0 -110 {}
T {VDD} 0 -100 0 0 0.2 0.2 {hcenter=true vcenter=true}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
L 4 0 130 0 110 {}
T {VSS} 0 100 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -80 -120 0 0 0.2 0.2 {vcenter=true}
