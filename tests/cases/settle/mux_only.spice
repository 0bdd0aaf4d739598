* bw_mux4 alone, with no bw_weight
.subckt bw_mux4 IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N S0 S1 INP INN VDD VSS
R0 IN0P INP 1
R1 IN0N INN 1
.ends bw_mux4
