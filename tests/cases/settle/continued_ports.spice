* bw_weight with its ports over two lines and in lower case, which ngspice reads as the schematic's
.subckt bw_weight in0p in0n in1p in1n in2p in2n in3p in3n
+ s0 s1 w0 w1 outp outn vdd vss
r0 in0p outp 1k
r1 in0n outn 1k
.ends bw_weight
