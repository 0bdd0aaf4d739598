* bw_weight with W0 and W1 in each other's place
.subckt bw_weight IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N S0 S1 W1 W0 OUTP OUTN VDD VSS
R0 IN0P OUTP 1k
R1 IN0N OUTN 1k
.ends bw_weight
