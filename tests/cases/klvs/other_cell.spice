* a netlist that holds another cell than its file name
.subckt bw_other IIN IOUT VSS
XMI1 IIN IIN VSS VSS sg13_lv_nmos w=2u l=1u
.ends
