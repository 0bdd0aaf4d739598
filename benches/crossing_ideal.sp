bw_weight dc bench with ideal line sources: input over +-0.5 I_T1 at both ends of the output window, each weight and each select code
.param vdd=1.8
* one line pair is driven from vdd through ideal current sources; each other line is held through 1 Ohm at vdd/2

.csparam supply={vdd}
.csparam low={vwin_low}
.csparam high={vwin_high}
vdd vdd 0 {vdd}
vw0 w0 0 0
vw1 w1 0 0
vs0 s0 0 0
vs1 s1 0 0
vsweep sweep 0 0
vo vo 0 {vdd/2}
vmp outp vo 0
vmn outn vo 0

ic0p vdd in0p dc 2.5u
ic0n vdd in0n dc 2.5u
g0 in0n in0p sweep 0 1u
r0p in0p hold0p 1e12
r0n in0n hold0n 1e12
vh0p hold0p 0 {vdd/2}
vh0n hold0n 0 {vdd/2}
ic1p vdd in1p dc 0
ic1n vdd in1n dc 0
g1 in1n in1p sweep 0 0
r1p in1p hold1p 1
r1n in1n hold1n 1
vh1p hold1p 0 {vdd/2}
vh1n hold1n 0 {vdd/2}
ic2p vdd in2p dc 0
ic2n vdd in2n dc 0
g2 in2n in2p sweep 0 0
r2p in2p hold2p 1
r2n in2n hold2n 1
vh2p hold2p 0 {vdd/2}
vh2n hold2n 0 {vdd/2}
ic3p vdd in3p dc 0
ic3n vdd in3n dc 0
g3 in3n in3p sweep 0 0
r3p in3p hold3p 1
r3n in3n hold3n 1
vh3p hold3p 0 {vdd/2}
vh3n hold3n 0 {vdd/2}
c0p in0p 0 100f
c0n in0n 0 100f
c1p in1p 0 100f
c1n in1n 0 100f
c2p in2p 0 100f
c2n in2n 0 100f
c3p in3p 0 100f
c3n in3n 0 100f

xdut in0p in0n in1p in1n in2p in2n in3p in3n s0 s1 w0 w1 outp outn vdd 0 bw_weight

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
let span = high - low
let top = high + span / 2

* weights 1/4, 1/2, 1 and 2 on line 0
alter vw0 dc = 0
alter vw1 dc = 0
dc vsweep -1.25 1.25 0.25 vo $&low $&top $&span
wrdata weight_w0.25.txt v(vo) i(vmp) i(vmn) i(vdd) v(in0p)
alter vw0 dc = $&supply
dc vsweep -1.25 1.25 0.25 vo $&low $&top $&span
wrdata weight_w0.5.txt v(vo) i(vmp) i(vmn) i(vdd) v(in0p)
alter vw0 dc = 0
alter vw1 dc = $&supply
dc vsweep -1.25 1.25 0.25 vo $&low $&top $&span
wrdata weight_w1.txt v(vo) i(vmp) i(vmn) i(vdd) v(in0p)
alter vw0 dc = $&supply
dc vsweep -1.25 1.25 0.25 vo $&low $&top $&span
wrdata weight_w2.txt v(vo) i(vmp) i(vmn) i(vdd) v(in0p)

* weight 1 on line 1
alter vw0 dc = 0
alter ic0p dc = 0
alter ic0n dc = 0
alter @g0[gain] = 0
alter r0p = 1
alter r0n = 1
alter ic1p dc = 2.5u
alter ic1n dc = 2.5u
alter @g1[gain] = 1u
alter r1p = 1e12
alter r1n = 1e12
alter vs0 dc = $&supply
dc vsweep -1.25 1.25 0.25 vo $&low $&top $&span
wrdata weight_s1.txt v(vo) i(vmp) i(vmn) i(vdd) v(in1p)

* weight 1 on line 2
alter ic1p dc = 0
alter ic1n dc = 0
alter @g1[gain] = 0
alter r1p = 1
alter r1n = 1
alter ic2p dc = 2.5u
alter ic2n dc = 2.5u
alter @g2[gain] = 1u
alter r2p = 1e12
alter r2n = 1e12
alter vs0 dc = 0
alter vs1 dc = $&supply
dc vsweep -1.25 1.25 0.25 vo $&low $&top $&span
wrdata weight_s2.txt v(vo) i(vmp) i(vmn) i(vdd) v(in2p)

* weight 1 on line 3
alter ic2p dc = 0
alter ic2n dc = 0
alter @g2[gain] = 0
alter r2p = 1
alter r2n = 1
alter ic3p dc = 2.5u
alter ic3n dc = 2.5u
alter @g3[gain] = 1u
alter r3p = 1e12
alter r3n = 1e12
alter vs0 dc = $&supply
dc vsweep -1.25 1.25 0.25 vo $&low $&top $&span
wrdata weight_s3.txt v(vo) i(vmp) i(vmn) i(vdd) v(in3p)
.endc
.end
