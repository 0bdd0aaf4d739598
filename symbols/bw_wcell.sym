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
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=inout}
L 4 -100 -30 -80 -30 {}
T {INP} -75 -30 0 0 0.2 0.2 {vcenter=true}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INN dir=inout}
L 4 -100 -10 -80 -10 {}
T {INN} -75 -10 0 0 0.2 0.2 {vcenter=true}
B 5 -102.5 7.5 -97.5 12.5 {name=W0 dir=in}
L 4 -100 10 -80 10 {}
T {W0} -75 10 0 0 0.2 0.2 {vcenter=true}
B 5 -102.5 27.5 -97.5 32.5 {name=W1 dir=in}
L 4 -100 30 -80 30 {}
T {W1} -75 30 0 0 0.2 0.2 {vcenter=true}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTP dir=inout}
L 4 100 -10 80 -10 {}
T {OUTP} 75 -10 0 1 0.2 0.2 {vcenter=true}
B 5 97.5 7.5 102.5 12.5 {name=OUTN dir=inout}
L 4 100 10 80 10 {}
T {OUTN} 75 10 0 1 0.2 0.2 {vcenter=true}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 -70 0 -50 {}
T {VDD} 0 -40 0 0 0.2 0.2 {hcenter=true vcenter=true}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 0 70 0 50 {}
T {VSS} 0 40 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -80 -60 0 0 0.2 0.2 {vcenter=true}
