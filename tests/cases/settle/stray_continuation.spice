+ IN0P IN0N
.subckt bw_weight IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N S0 S1 W0 W1 OUTP OUTN VDD VSS
.ends bw_weight
