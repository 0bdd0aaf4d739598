* bw_mux4 for sky130, written by bodweigh netlist from sizing.json
.subckt bw_mux4 IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N S0 S1 INP INN VDD VSS
XTG0PN IN0P SEL0 INP VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XTG0PP IN0P SELB0 INP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XTG0NN IN0N SEL0 INN VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XTG0NP IN0N SELB0 INN VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XTG1PN IN1P SEL1 INP VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XTG1PP IN1P SELB1 INP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XTG1NN IN1N SEL1 INN VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XTG1NP IN1N SELB1 INN VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XTG2PN IN2P SEL2 INP VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XTG2PP IN2P SELB2 INP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XTG2NN IN2N SEL2 INN VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XTG2NP IN2N SELB2 INN VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XTG3PN IN3P SEL3 INP VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XTG3PP IN3P SELB3 INP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XTG3NN IN3N SEL3 INN VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XTG3NP IN3N SELB3 INN VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XINVS0N S0B S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINVS0P S0B S0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XINVS1N S1B S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINVS1P S1B S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNAND0N1 SELB0 S1B NAND0_M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNAND0N2 NAND0_M S0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNAND0P1 SELB0 S1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNAND0P2 SELB0 S0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XINVSEL0N SEL0 SELB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINVSEL0P SEL0 SELB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNAND1N1 SELB1 S1B NAND1_M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNAND1N2 NAND1_M S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNAND1P1 SELB1 S1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNAND1P2 SELB1 S0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XINVSEL1N SEL1 SELB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINVSEL1P SEL1 SELB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNAND2N1 SELB2 S1 NAND2_M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNAND2N2 NAND2_M S0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNAND2P1 SELB2 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNAND2P2 SELB2 S0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XINVSEL2N SEL2 SELB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINVSEL2P SEL2 SELB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNAND3N1 SELB3 S1 NAND3_M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNAND3N2 NAND3_M S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNAND3P1 SELB3 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNAND3P2 SELB3 S0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XINVSEL3N SEL3 SELB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINVSEL3P SEL3 SELB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
