* bw_mirror with a line that the conversion does not read
.subckt bw_mirror IIN IOUT VSS
.param unit=2u
XMI1 IIN IIN VSS VSS sg13_lv_nmos w=2u l=1u
XMO1 IOUT IIN VSS VSS sg13_lv_nmos w=2u l=1u
.ends
