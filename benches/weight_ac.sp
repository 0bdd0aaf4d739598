bw_weight ac bench: bandwidth of weight 1 through select code 0, outputs held mid-window
.param vdd=1.8
* line pair 0 is driven from vdd through ideal current sources; each other line is held through 1 Ohm at vdd/2

vdd vdd 0 {vdd}
vw0 w0 0 0
vw1 w1 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vo vo 0 {vwin_mid}
vmp outp vo 0
vmn outn vo 0

* half the ac current goes into in0p and half comes out of in0n, so the differential input is 1
ic0p vdd in0p dc 2.5u
ic0n vdd in0n dc 2.5u
iac in0n in0p dc 0 ac 0.5
r1p in1p hold 1
r1n in1n hold 1
r2p in2p hold 1
r2n in2n hold 1
r3p in3p hold 1
r3n in3n hold 1
vhold hold 0 {vdd/2}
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
ac dec 50 10k 1g
let gain = mag(i(vmp) - i(vmn))
let edge = gain[0] / sqrt(2)
meas ac bandwidth_w1_hz when gain = $&edge fall = 1
let bandwidth_w1_mhz = bandwidth_w1_hz / 1e6
print bandwidth_w1_mhz
.endc
.end
