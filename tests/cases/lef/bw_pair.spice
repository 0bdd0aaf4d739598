* bw_pair, a test case of bodweigh lef: IN reaches only a gate
.subckt bw_pair IN OUT VDD VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XM2 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
