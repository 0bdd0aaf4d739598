* bw_cascode2 for sg13g2, written by bodweigh netlist from sizing.json
.subckt bw_cascode2 INP INN SI VSS
XMA1B MA1_M INP SI VSS sg13_lv_nmos w=1u l=1u
XMA1T INP INP MA1_M VSS sg13_lv_nmos w=4u l=0.5u
XMB1B MB1_M INN SI VSS sg13_lv_nmos w=1u l=1u
XMB1T INN INN MB1_M VSS sg13_lv_nmos w=4u l=0.5u
XDUMMY1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.5u
XDUMMY2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.5u
.ends
