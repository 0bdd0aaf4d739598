bw_weight mismatch bench: gain at weight 1 on line 0 over +-0.5 I_T1, outputs held at the middle of the window
.param vdd=1.8

vdd vdd 0 {vdd}
vw0 w0 0 0
vw1 w1 0 {vdd}
vsel s0 0 0
vsweep sweep 0 0
vo vo 0 {vwin_mid}
vmp outp vo 0
vmn outn vo 0

* line 0 is driven from vdd, lines 1 to 3 are held through 1 Ohm at vdd/2
ic0p vdd in0p dc 2.5u
ic0n vdd in0n dc 2.5u
g0 in0n in0p sweep 0 1u
vhold hold 0 {vdd/2}
r1p in1p hold 1
r1n in1n hold 1
r2p in2p hold 1
r2n in2n hold 1
r3p in3p hold 1
r3n in3n hold 1

xdut in0p in0n in1p in1n in2p in2n in3p in3n s0 s0 w0 w1 outp outn vdd 0 bw_weight

.control
set numdgt=7

* difference quotient over 2.5 uA of differential input each way
dc vsweep -1.25 1.25 2.5
let output = i(vmn) - i(vmp)
let gain_w1 = (output[1] - output[0]) / 5u
print gain_w1
.endc
.end
