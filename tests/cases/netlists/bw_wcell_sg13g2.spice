* bw_wcell for sg13g2, written by bodweigh netlist from sizing.json
.subckt bw_wcell INP INN W0 W1 OUTP OUTN VDD VSS
XMA1B MA1_M INP SI VSS sg13_lv_nmos w=1u l=1u
XMA1T INP INP MA1_M VSS sg13_lv_nmos w=4u l=0.5u
XMB1B MB1_M INN SI VSS sg13_lv_nmos w=1u l=1u
XMB1T INN INN MB1_M VSS sg13_lv_nmos w=4u l=0.5u
XMA2B MA2_M INP SI VSS sg13_lv_nmos w=1u l=1u
XMA2T INP INP MA2_M VSS sg13_lv_nmos w=4u l=0.5u
XMB2B MB2_M INN SI VSS sg13_lv_nmos w=1u l=1u
XMB2T INN INN MB2_M VSS sg13_lv_nmos w=4u l=0.5u
XMA3B MA3_M INP SI VSS sg13_lv_nmos w=1u l=1u
XMA3T INP INP MA3_M VSS sg13_lv_nmos w=4u l=0.5u
XMB3B MB3_M INN SI VSS sg13_lv_nmos w=1u l=1u
XMB3T INN INN MB3_M VSS sg13_lv_nmos w=4u l=0.5u
XMA4B MA4_M INP SI VSS sg13_lv_nmos w=1u l=1u
XMA4T INP INP MA4_M VSS sg13_lv_nmos w=4u l=0.5u
XMB4B MB4_M INN SI VSS sg13_lv_nmos w=1u l=1u
XMB4T INN INN MB4_M VSS sg13_lv_nmos w=4u l=0.5u
XMA5B MA5_M INP SI VSS sg13_lv_nmos w=1u l=1u
XMA5T INP INP MA5_M VSS sg13_lv_nmos w=4u l=0.5u
XMB5B MB5_M INN SI VSS sg13_lv_nmos w=1u l=1u
XMB5T INN INN MB5_M VSS sg13_lv_nmos w=4u l=0.5u
XMA6B MA6_M INP SI VSS sg13_lv_nmos w=1u l=1u
XMA6T INP INP MA6_M VSS sg13_lv_nmos w=4u l=0.5u
XMB6B MB6_M INN SI VSS sg13_lv_nmos w=1u l=1u
XMB6T INN INN MB6_M VSS sg13_lv_nmos w=4u l=0.5u
XMA7B MA7_M INP SI VSS sg13_lv_nmos w=1u l=1u
XMA7T INP INP MA7_M VSS sg13_lv_nmos w=4u l=0.5u
XMB7B MB7_M INN SI VSS sg13_lv_nmos w=1u l=1u
XMB7T INN INN MB7_M VSS sg13_lv_nmos w=4u l=0.5u
XMA8B MA8_M INP SI VSS sg13_lv_nmos w=1u l=1u
XMA8T INP INP MA8_M VSS sg13_lv_nmos w=4u l=0.5u
XMB8B MB8_M INN SI VSS sg13_lv_nmos w=1u l=1u
XMB8T INN INN MB8_M VSS sg13_lv_nmos w=4u l=0.5u
XMT1_1 SI SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT1_2 SI SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT1_3 SI SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT1_4 SI SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT1_5 SI SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT1_6 SI SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT1_7 SI SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT1_8 SI SI VSS VSS sg13_lv_nmos w=1u l=8u
XMC0_1B MC0_1_M INP SO0 VSS sg13_lv_nmos w=1u l=1u
XMC0_1T DP0 INP MC0_1_M VSS sg13_lv_nmos w=4u l=0.5u
XMD0_1B MD0_1_M INN SO0 VSS sg13_lv_nmos w=1u l=1u
XMD0_1T DN0 INN MD0_1_M VSS sg13_lv_nmos w=4u l=0.5u
XMC0_2B MC0_2_M INP SO0 VSS sg13_lv_nmos w=1u l=1u
XMC0_2T DP0 INP MC0_2_M VSS sg13_lv_nmos w=4u l=0.5u
XMD0_2B MD0_2_M INN SO0 VSS sg13_lv_nmos w=1u l=1u
XMD0_2T DN0 INN MD0_2_M VSS sg13_lv_nmos w=4u l=0.5u
XMT2_0_1 SO0 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT2_0_2 SO0 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMC1_1B MC1_1_M INP SO1 VSS sg13_lv_nmos w=1u l=1u
XMC1_1T DP1 INP MC1_1_M VSS sg13_lv_nmos w=4u l=0.5u
XMD1_1B MD1_1_M INN SO1 VSS sg13_lv_nmos w=1u l=1u
XMD1_1T DN1 INN MD1_1_M VSS sg13_lv_nmos w=4u l=0.5u
XMC1_2B MC1_2_M INP SO1 VSS sg13_lv_nmos w=1u l=1u
XMC1_2T DP1 INP MC1_2_M VSS sg13_lv_nmos w=4u l=0.5u
XMD1_2B MD1_2_M INN SO1 VSS sg13_lv_nmos w=1u l=1u
XMD1_2T DN1 INN MD1_2_M VSS sg13_lv_nmos w=4u l=0.5u
XMT2_1_1 SO1 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT2_1_2 SO1 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMC2_1B MC2_1_M INP SO2 VSS sg13_lv_nmos w=1u l=1u
XMC2_1T DP2 INP MC2_1_M VSS sg13_lv_nmos w=4u l=0.5u
XMD2_1B MD2_1_M INN SO2 VSS sg13_lv_nmos w=1u l=1u
XMD2_1T DN2 INN MD2_1_M VSS sg13_lv_nmos w=4u l=0.5u
XMC2_2B MC2_2_M INP SO2 VSS sg13_lv_nmos w=1u l=1u
XMC2_2T DP2 INP MC2_2_M VSS sg13_lv_nmos w=4u l=0.5u
XMD2_2B MD2_2_M INN SO2 VSS sg13_lv_nmos w=1u l=1u
XMD2_2T DN2 INN MD2_2_M VSS sg13_lv_nmos w=4u l=0.5u
XMC2_3B MC2_3_M INP SO2 VSS sg13_lv_nmos w=1u l=1u
XMC2_3T DP2 INP MC2_3_M VSS sg13_lv_nmos w=4u l=0.5u
XMD2_3B MD2_3_M INN SO2 VSS sg13_lv_nmos w=1u l=1u
XMD2_3T DN2 INN MD2_3_M VSS sg13_lv_nmos w=4u l=0.5u
XMC2_4B MC2_4_M INP SO2 VSS sg13_lv_nmos w=1u l=1u
XMC2_4T DP2 INP MC2_4_M VSS sg13_lv_nmos w=4u l=0.5u
XMD2_4B MD2_4_M INN SO2 VSS sg13_lv_nmos w=1u l=1u
XMD2_4T DN2 INN MD2_4_M VSS sg13_lv_nmos w=4u l=0.5u
XMT2_2_1 SO2 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT2_2_2 SO2 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT2_2_3 SO2 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT2_2_4 SO2 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMC3_1B MC3_1_M INP SO3 VSS sg13_lv_nmos w=1u l=1u
XMC3_1T DP3 INP MC3_1_M VSS sg13_lv_nmos w=4u l=0.5u
XMD3_1B MD3_1_M INN SO3 VSS sg13_lv_nmos w=1u l=1u
XMD3_1T DN3 INN MD3_1_M VSS sg13_lv_nmos w=4u l=0.5u
XMC3_2B MC3_2_M INP SO3 VSS sg13_lv_nmos w=1u l=1u
XMC3_2T DP3 INP MC3_2_M VSS sg13_lv_nmos w=4u l=0.5u
XMD3_2B MD3_2_M INN SO3 VSS sg13_lv_nmos w=1u l=1u
XMD3_2T DN3 INN MD3_2_M VSS sg13_lv_nmos w=4u l=0.5u
XMC3_3B MC3_3_M INP SO3 VSS sg13_lv_nmos w=1u l=1u
XMC3_3T DP3 INP MC3_3_M VSS sg13_lv_nmos w=4u l=0.5u
XMD3_3B MD3_3_M INN SO3 VSS sg13_lv_nmos w=1u l=1u
XMD3_3T DN3 INN MD3_3_M VSS sg13_lv_nmos w=4u l=0.5u
XMC3_4B MC3_4_M INP SO3 VSS sg13_lv_nmos w=1u l=1u
XMC3_4T DP3 INP MC3_4_M VSS sg13_lv_nmos w=4u l=0.5u
XMD3_4B MD3_4_M INN SO3 VSS sg13_lv_nmos w=1u l=1u
XMD3_4T DN3 INN MD3_4_M VSS sg13_lv_nmos w=4u l=0.5u
XMC3_5B MC3_5_M INP SO3 VSS sg13_lv_nmos w=1u l=1u
XMC3_5T DP3 INP MC3_5_M VSS sg13_lv_nmos w=4u l=0.5u
XMD3_5B MD3_5_M INN SO3 VSS sg13_lv_nmos w=1u l=1u
XMD3_5T DN3 INN MD3_5_M VSS sg13_lv_nmos w=4u l=0.5u
XMC3_6B MC3_6_M INP SO3 VSS sg13_lv_nmos w=1u l=1u
XMC3_6T DP3 INP MC3_6_M VSS sg13_lv_nmos w=4u l=0.5u
XMD3_6B MD3_6_M INN SO3 VSS sg13_lv_nmos w=1u l=1u
XMD3_6T DN3 INN MD3_6_M VSS sg13_lv_nmos w=4u l=0.5u
XMC3_7B MC3_7_M INP SO3 VSS sg13_lv_nmos w=1u l=1u
XMC3_7T DP3 INP MC3_7_M VSS sg13_lv_nmos w=4u l=0.5u
XMD3_7B MD3_7_M INN SO3 VSS sg13_lv_nmos w=1u l=1u
XMD3_7T DN3 INN MD3_7_M VSS sg13_lv_nmos w=4u l=0.5u
XMC3_8B MC3_8_M INP SO3 VSS sg13_lv_nmos w=1u l=1u
XMC3_8T DP3 INP MC3_8_M VSS sg13_lv_nmos w=4u l=0.5u
XMD3_8B MD3_8_M INN SO3 VSS sg13_lv_nmos w=1u l=1u
XMD3_8T DN3 INN MD3_8_M VSS sg13_lv_nmos w=4u l=0.5u
XMT2_3_1 SO3 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT2_3_2 SO3 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT2_3_3 SO3 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT2_3_4 SO3 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT2_3_5 SO3 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT2_3_6 SO3 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT2_3_7 SO3 SI VSS VSS sg13_lv_nmos w=1u l=8u
XMT2_3_8 SO3 SI VSS VSS sg13_lv_nmos w=1u l=8u
XSOP0_1 DP0 VSS OUTP VDD sg13_lv_pmos w=1u l=0.13u
XSVP0_1 DP0 VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
XSON0_1 DN0 VSS OUTN VDD sg13_lv_pmos w=1u l=0.13u
XSVN0_1 DN0 VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
XSOP1_1 DP1 ENB1 OUTP VDD sg13_lv_pmos w=1u l=0.13u
XSVP1_1 DP1 EN1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSON1_1 DN1 ENB1 OUTN VDD sg13_lv_pmos w=1u l=0.13u
XSVN1_1 DN1 EN1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSOP2_1 DP2 ENB2 OUTP VDD sg13_lv_pmos w=1u l=0.13u
XSVP2_1 DP2 EN2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSOP2_2 DP2 ENB2 OUTP VDD sg13_lv_pmos w=1u l=0.13u
XSVP2_2 DP2 EN2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSON2_1 DN2 ENB2 OUTN VDD sg13_lv_pmos w=1u l=0.13u
XSVN2_1 DN2 EN2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSON2_2 DN2 ENB2 OUTN VDD sg13_lv_pmos w=1u l=0.13u
XSVN2_2 DN2 EN2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSOP3_1 DP3 ENB3 OUTP VDD sg13_lv_pmos w=1u l=0.13u
XSVP3_1 DP3 EN3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSOP3_2 DP3 ENB3 OUTP VDD sg13_lv_pmos w=1u l=0.13u
XSVP3_2 DP3 EN3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSOP3_3 DP3 ENB3 OUTP VDD sg13_lv_pmos w=1u l=0.13u
XSVP3_3 DP3 EN3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSOP3_4 DP3 ENB3 OUTP VDD sg13_lv_pmos w=1u l=0.13u
XSVP3_4 DP3 EN3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSON3_1 DN3 ENB3 OUTN VDD sg13_lv_pmos w=1u l=0.13u
XSVN3_1 DN3 EN3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSON3_2 DN3 ENB3 OUTN VDD sg13_lv_pmos w=1u l=0.13u
XSVN3_2 DN3 EN3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSON3_3 DN3 ENB3 OUTN VDD sg13_lv_pmos w=1u l=0.13u
XSVN3_3 DN3 EN3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSON3_4 DN3 ENB3 OUTN VDD sg13_lv_pmos w=1u l=0.13u
XSVN3_4 DN3 EN3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XDEC1P1 ENB1 W1 DEC1_M VDD sg13_lv_pmos w=0.6u l=0.13u
XDEC1P2 DEC1_M W0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDEC1N1 ENB1 W1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDEC1N2 ENB1 W0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINV1N EN1 ENB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINV1P EN1 ENB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XINV2AN ENB2 W1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINV2AP ENB2 W1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XINV2BN EN2 ENB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINV2BP EN2 ENB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDEC3N1 ENB3 W1 DEC3_M VSS sg13_lv_nmos w=0.3u l=0.13u
XDEC3N2 DEC3_M W0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDEC3P1 ENB3 W1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDEC3P2 ENB3 W0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XINV3N EN3 ENB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINV3P EN3 ENB3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends
