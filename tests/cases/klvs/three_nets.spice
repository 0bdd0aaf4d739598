* bw_mirror with a transistor of three nets
.subckt bw_mirror IIN IOUT VSS
XMI1 IIN IIN VSS sg13_lv_nmos w=2u l=1u
XMO1 IOUT IIN VSS VSS sg13_lv_nmos w=2u l=1u
.ends
