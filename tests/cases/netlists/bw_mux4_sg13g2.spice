* bw_mux4 for sg13g2, written by bodweigh netlist from sizing.json
.subckt bw_mux4 IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N S0 S1 INP INN VDD VSS
XTG0PN IN0P SEL0 INP VSS sg13_lv_nmos w=1.2u l=0.13u
XTG0PP IN0P SELB0 INP VDD sg13_lv_pmos w=1.2u l=0.13u
XTG0NN IN0N SEL0 INN VSS sg13_lv_nmos w=1.2u l=0.13u
XTG0NP IN0N SELB0 INN VDD sg13_lv_pmos w=1.2u l=0.13u
XTG1PN IN1P SEL1 INP VSS sg13_lv_nmos w=1.2u l=0.13u
XTG1PP IN1P SELB1 INP VDD sg13_lv_pmos w=1.2u l=0.13u
XTG1NN IN1N SEL1 INN VSS sg13_lv_nmos w=1.2u l=0.13u
XTG1NP IN1N SELB1 INN VDD sg13_lv_pmos w=1.2u l=0.13u
XTG2PN IN2P SEL2 INP VSS sg13_lv_nmos w=1.2u l=0.13u
XTG2PP IN2P SELB2 INP VDD sg13_lv_pmos w=1.2u l=0.13u
XTG2NN IN2N SEL2 INN VSS sg13_lv_nmos w=1.2u l=0.13u
XTG2NP IN2N SELB2 INN VDD sg13_lv_pmos w=1.2u l=0.13u
XTG3PN IN3P SEL3 INP VSS sg13_lv_nmos w=1.2u l=0.13u
XTG3PP IN3P SELB3 INP VDD sg13_lv_pmos w=1.2u l=0.13u
XTG3NN IN3N SEL3 INN VSS sg13_lv_nmos w=1.2u l=0.13u
XTG3NP IN3N SELB3 INN VDD sg13_lv_pmos w=1.2u l=0.13u
XINVS0N S0B S0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINVS0P S0B S0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XINVS1N S1B S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINVS1P S1B S1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNAND0N1 SELB0 S1B NAND0_M VSS sg13_lv_nmos w=0.3u l=0.13u
XNAND0N2 NAND0_M S0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNAND0P1 SELB0 S1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNAND0P2 SELB0 S0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XINVSEL0N SEL0 SELB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINVSEL0P SEL0 SELB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNAND1N1 SELB1 S1B NAND1_M VSS sg13_lv_nmos w=0.3u l=0.13u
XNAND1N2 NAND1_M S0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNAND1P1 SELB1 S1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNAND1P2 SELB1 S0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XINVSEL1N SEL1 SELB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINVSEL1P SEL1 SELB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNAND2N1 SELB2 S1 NAND2_M VSS sg13_lv_nmos w=0.3u l=0.13u
XNAND2N2 NAND2_M S0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNAND2P1 SELB2 S1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNAND2P2 SELB2 S0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XINVSEL2N SEL2 SELB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINVSEL2P SEL2 SELB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNAND3N1 SELB3 S1 NAND3_M VSS sg13_lv_nmos w=0.3u l=0.13u
XNAND3N2 NAND3_M S0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNAND3P1 SELB3 S1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNAND3P2 SELB3 S0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XINVSEL3N SEL3 SELB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINVSEL3P SEL3 SELB3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends
