* bw_invamp for sg13g2, written by bodweigh netlist from sizing.json
.subckt bw_invamp VIN VOUT VDD VSS
XM1_1 VOUT VIN VSS VSS sg13_lv_nmos w=2u l=1u
XM2_1 VOUT VOUT VDD VDD sg13_lv_pmos w=3.26u l=1u
XM2_2 VOUT VOUT VDD VDD sg13_lv_pmos w=3.26u l=1u
XDUMMYN1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u
XDUMMYN2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u
XDUMMYP1 VDD VDD VDD VDD sg13_lv_pmos w=3.26u l=1u
XDUMMYP2 VDD VDD VDD VDD sg13_lv_pmos w=3.26u l=1u
.ends
