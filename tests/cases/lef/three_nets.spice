* bw_pair, a test case of bodweigh lef: a transistor with three nets
.subckt bw_pair IN OUT VDD VSS
XM1 OUT IN VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
