* bw_weight for sg13g2, written by bodweigh netlist from sizing.json
.subckt bw_weight IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N S0 S1 W0 W1 OUTP OUTN VDD VSS
XMUX IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N S0 S1 INP INN VDD VSS bw_mux4
XCELL INP INN W0 W1 OUTP OUTN VDD VSS bw_wcell
.ends
