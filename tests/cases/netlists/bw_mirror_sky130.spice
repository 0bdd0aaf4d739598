* bw_mirror for sky130, written by bodweigh netlist from sizing.json
.subckt bw_mirror IIN IOUT VSS
XMI1 IIN IIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XMI2 IIN IIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XMO1 IOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XMO2 IOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XMO3 IOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XMO4 IOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XDUMMY1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XDUMMY2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
.ends
