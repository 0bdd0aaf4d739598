* bw_weight defined twice
.subckt bw_weight IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N S0 S1 W0 W1 OUTP OUTN VDD VSS
R0 IN0P OUTP 1k
.ends bw_weight
.subckt bw_weight IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N S0 S1 W0 W1 OUTP OUTN VDD VSS
R0 IN0N OUTN 1k
.ends bw_weight
