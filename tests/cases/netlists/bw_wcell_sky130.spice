* bw_wcell for sky130, written by bodweigh netlist from sizing.json
.subckt bw_wcell INP INN W0 W1 OUTP OUTN VDD VSS
XMA1 INP INP SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB1 INN INN SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA2 INP INP SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB2 INN INN SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA3 INP INP SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB3 INN INN SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA4 INP INP SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB4 INN INN SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA5 INP INP SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB5 INN INN SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA6 INP INP SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB6 INN INN SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA7 INP INP SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB7 INN INN SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA8 INP INP SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB8 INN INN SI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMT1_1 SI SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT1_2 SI SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT1_3 SI SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT1_4 SI SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT1_5 SI SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT1_6 SI SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT1_7 SI SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT1_8 SI SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMC0_1 DP0 INP SO0 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD0_1 DN0 INN SO0 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMC0_2 DP0 INP SO0 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD0_2 DN0 INN SO0 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMT2_0_1 SO0 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT2_0_2 SO0 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMC1_1 DP1 INP SO1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD1_1 DN1 INN SO1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMC1_2 DP1 INP SO1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD1_2 DN1 INN SO1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMT2_1_1 SO1 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT2_1_2 SO1 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMC2_1 DP2 INP SO2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD2_1 DN2 INN SO2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMC2_2 DP2 INP SO2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD2_2 DN2 INN SO2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMC2_3 DP2 INP SO2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD2_3 DN2 INN SO2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMC2_4 DP2 INP SO2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD2_4 DN2 INN SO2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMT2_2_1 SO2 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT2_2_2 SO2 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT2_2_3 SO2 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT2_2_4 SO2 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMC3_1 DP3 INP SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD3_1 DN3 INN SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMC3_2 DP3 INP SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD3_2 DN3 INN SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMC3_3 DP3 INP SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD3_3 DN3 INN SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMC3_4 DP3 INP SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD3_4 DN3 INN SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMC3_5 DP3 INP SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD3_5 DN3 INN SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMC3_6 DP3 INP SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD3_6 DN3 INN SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMC3_7 DP3 INP SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD3_7 DN3 INN SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMC3_8 DP3 INP SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMD3_8 DN3 INN SO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMT2_3_1 SO3 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT2_3_2 SO3 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT2_3_3 SO3 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT2_3_4 SO3 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT2_3_5 SO3 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT2_3_6 SO3 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT2_3_7 SO3 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMT2_3_8 SO3 SI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XSOP0_1 DP0 VSS OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVP0_1 DP0 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSON0_1 DN0 VSS OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVN0_1 DN0 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSOP1_1 DP1 ENB1 OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVP1_1 DP1 EN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSON1_1 DN1 ENB1 OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVN1_1 DN1 EN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSOP2_1 DP2 ENB2 OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVP2_1 DP2 EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSOP2_2 DP2 ENB2 OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVP2_2 DP2 EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSON2_1 DN2 ENB2 OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVN2_1 DN2 EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSON2_2 DN2 ENB2 OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVN2_2 DN2 EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSOP3_1 DP3 ENB3 OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVP3_1 DP3 EN3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSOP3_2 DP3 ENB3 OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVP3_2 DP3 EN3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSOP3_3 DP3 ENB3 OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVP3_3 DP3 EN3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSOP3_4 DP3 ENB3 OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVP3_4 DP3 EN3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSON3_1 DN3 ENB3 OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVN3_1 DN3 EN3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSON3_2 DN3 ENB3 OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVN3_2 DN3 EN3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSON3_3 DN3 ENB3 OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVN3_3 DN3 EN3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSON3_4 DN3 ENB3 OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSVN3_4 DN3 EN3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XDEC1P1 ENB1 W1 DEC1_M VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XDEC1P2 DEC1_M W0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XDEC1N1 ENB1 W1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDEC1N2 ENB1 W0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINV1N EN1 ENB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINV1P EN1 ENB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XINV2AN ENB2 W1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINV2AP ENB2 W1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XINV2BN EN2 ENB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINV2BP EN2 ENB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XDEC3N1 ENB3 W1 DEC3_M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDEC3N2 DEC3_M W0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDEC3P1 ENB3 W1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XDEC3P2 ENB3 W0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XINV3N EN3 ENB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINV3P EN3 ENB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
