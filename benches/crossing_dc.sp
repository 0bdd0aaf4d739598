bw_weight dc bench with PMOS line drivers: input over +-0.5 I_T1 at both ends of the output window, each weight and each select code
.param vdd=1.8
* every line has a kit PMOS mirror from vdd (line_driver); the reference diodes of the selected pair take the bias plus
* and minus half the signal, and each unselected line is held through 1 Ohm at vdd/2 with its driver off

.csparam supply={vdd}
.csparam low={vwin_low}
.csparam high={vwin_high}
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vw0 w0 0 0
vw1 w1 0 0
vs0 s0 0 0
vs1 s1 0 0
vsweep sweep 0 0
vo vo 0 {vdd/2}
vmp outp vo 0
vmn outn vo 0

ir0p ref0p 0 dc 2.5u
ir0n ref0n 0 dc 2.5u
gr0p ref0p 0 sweep 0 1u
gr0n ref0n 0 sweep 0 -1u
r0p in0p hold0p 1e12
r0n in0n hold0n 1e12
vh0p hold0p 0 {vdd/2}
vh0n hold0n 0 {vdd/2}
ir1p ref1p 0 dc 0
ir1n ref1n 0 dc 0
gr1p ref1p 0 sweep 0 0
gr1n ref1n 0 sweep 0 0
r1p in1p hold1p 1
r1n in1n hold1n 1
vh1p hold1p 0 {vdd/2}
vh1n hold1n 0 {vdd/2}
ir2p ref2p 0 dc 0
ir2n ref2n 0 dc 0
gr2p ref2p 0 sweep 0 0
gr2n ref2n 0 sweep 0 0
r2p in2p hold2p 1
r2n in2n hold2n 1
vh2p hold2p 0 {vdd/2}
vh2n hold2n 0 {vdd/2}
ir3p ref3p 0 dc 0
ir3n ref3n 0 dc 0
gr3p ref3p 0 sweep 0 0
gr3n ref3n 0 sweep 0 0
r3p in3p hold3p 1
r3n in3n hold3n 1
vh3p hold3p 0 {vdd/2}
vh3n hold3n 0 {vdd/2}

* drivers, each through a 0 V source that reads the line current
xd0p drive0p ref0p vdd vref line_driver
xd0n drive0n ref0n vdd vref line_driver
xd1p drive1p ref1p vdd vref line_driver
xd1n drive1n ref1n vdd vref line_driver
xd2p drive2p ref2p vdd vref line_driver
xd2n drive2n ref2n vdd vref line_driver
xd3p drive3p ref3p vdd vref line_driver
xd3n drive3n ref3n vdd vref line_driver
vl0p drive0p in0p 0
vl0n drive0n in0n 0
vl1p drive1p in1p 0
vl1n drive1n in1n 0
vl2p drive2p in2p 0
vl2n drive2n in2n 0
vl3p drive3p in3p 0
vl3n drive3n in3n 0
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
wrdata driver_w0.25.txt v(vo) i(vl0p) i(vl0n)
alter vw0 dc = $&supply
dc vsweep -1.25 1.25 0.25 vo $&low $&top $&span
wrdata weight_w0.5.txt v(vo) i(vmp) i(vmn) i(vdd) v(in0p)
wrdata driver_w0.5.txt v(vo) i(vl0p) i(vl0n)
alter vw0 dc = 0
alter vw1 dc = $&supply
dc vsweep -1.25 1.25 0.25 vo $&low $&top $&span
wrdata weight_w1.txt v(vo) i(vmp) i(vmn) i(vdd) v(in0p)
wrdata driver_w1.txt v(vo) i(vl0p) i(vl0n)
alter vw0 dc = $&supply
dc vsweep -1.25 1.25 0.25 vo $&low $&top $&span
wrdata weight_w2.txt v(vo) i(vmp) i(vmn) i(vdd) v(in0p)
wrdata driver_w2.txt v(vo) i(vl0p) i(vl0n)

* weight 1 on line 1
alter vw0 dc = 0
alter ir0p dc = 0
alter ir0n dc = 0
alter @gr0p[gain] = 0
alter @gr0n[gain] = 0
alter r0p = 1
alter r0n = 1
alter ir1p dc = 2.5u
alter ir1n dc = 2.5u
alter @gr1p[gain] = 1u
alter @gr1n[gain] = -1u
alter r1p = 1e12
alter r1n = 1e12
alter vs0 dc = $&supply
dc vsweep -1.25 1.25 0.25 vo $&low $&top $&span
wrdata weight_s1.txt v(vo) i(vmp) i(vmn) i(vdd) v(in1p)
wrdata driver_s1.txt v(vo) i(vl1p) i(vl1n)

* weight 1 on line 2
alter ir1p dc = 0
alter ir1n dc = 0
alter @gr1p[gain] = 0
alter @gr1n[gain] = 0
alter r1p = 1
alter r1n = 1
alter ir2p dc = 2.5u
alter ir2n dc = 2.5u
alter @gr2p[gain] = 1u
alter @gr2n[gain] = -1u
alter r2p = 1e12
alter r2n = 1e12
alter vs0 dc = 0
alter vs1 dc = $&supply
dc vsweep -1.25 1.25 0.25 vo $&low $&top $&span
wrdata weight_s2.txt v(vo) i(vmp) i(vmn) i(vdd) v(in2p)
wrdata driver_s2.txt v(vo) i(vl2p) i(vl2n)

* weight 1 on line 3
alter ir2p dc = 0
alter ir2n dc = 0
alter @gr2p[gain] = 0
alter @gr2n[gain] = 0
alter r2p = 1
alter r2n = 1
alter ir3p dc = 2.5u
alter ir3n dc = 2.5u
alter @gr3p[gain] = 1u
alter @gr3n[gain] = -1u
alter r3p = 1e12
alter r3n = 1e12
alter vs0 dc = $&supply
dc vsweep -1.25 1.25 0.25 vo $&low $&top $&span
wrdata weight_s3.txt v(vo) i(vmp) i(vmn) i(vdd) v(in3p)
wrdata driver_s3.txt v(vo) i(vl3p) i(vl3n)
.endc
.end
