* bw_weight without its VSS port
.subckt bw_weight IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N S0 S1 W0 W1 OUTP OUTN
+ VDD
R0 IN0P OUTP 1k
R1 IN0N OUTN 1k
.ends bw_weight
