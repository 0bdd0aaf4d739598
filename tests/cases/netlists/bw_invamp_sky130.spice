* bw_invamp for sky130, written by bodweigh netlist from sizing.json
.subckt bw_invamp VIN VOUT VDD VSS
XM1_1 VOUT VIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XM2_1 VOUT VOUT VDD VDD sky130_fd_pr__pfet_01v8 w=3.565 l=1
XM2_2 VOUT VOUT VDD VDD sky130_fd_pr__pfet_01v8 w=3.565 l=1
XDUMMYN1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XDUMMYN2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XDUMMYP1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.565 l=1
XDUMMYP2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.565 l=1
.ends
