* bw_mirror for sg13g2, written by bodweigh netlist from sizing.json
.subckt bw_mirror IIN IOUT VSS
XMI1 IIN IIN VSS VSS sg13_lv_nmos w=2u l=1u
XMI2 IIN IIN VSS VSS sg13_lv_nmos w=2u l=1u
XMO1 IOUT IIN VSS VSS sg13_lv_nmos w=2u l=1u
XMO2 IOUT IIN VSS VSS sg13_lv_nmos w=2u l=1u
XMO3 IOUT IIN VSS VSS sg13_lv_nmos w=2u l=1u
XMO4 IOUT IIN VSS VSS sg13_lv_nmos w=2u l=1u
XDUMMY1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u
XDUMMY2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u
.ends
