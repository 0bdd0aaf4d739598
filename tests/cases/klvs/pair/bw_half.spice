* one diode unit on SI and its dummy
.subckt bw_half IN SI VSS
XMA IN IN SI VSS sg13_lv_nmos w=1u
+ l=1u
XDUMMY VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
.ends
