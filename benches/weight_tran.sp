bw_weight code-change bench: weight 1 to 2 and back at +0.5 I_T1 on line 0, outputs held at the middle of the window
.param vdd=1.8

* trapezoidal integration rings point to point on the held outputs, so gear integrates
.option method=gear

vdd vdd 0 {vdd}
vw0 w0 0 pulse(0 {vdd} 100n 2n 2n 1u 10u)
vw1 w1 0 {vdd}
vsel s0 0 0
vo vo 0 {vwin_mid}
vmp outp vo 0
vmn outn vo 0

* line 0 is driven from vdd, lines 1 to 3 are held through 1 Ohm at vdd/2
ic0p vdd in0p dc 3.75u
ic0n vdd in0n dc 1.25u
vhold hold 0 {vdd/2}
r1p in1p hold 1
r1n in1n hold 1
r2p in2p hold 1
r2n in2n hold 1
r3p in3p hold 1
r3n in3n hold 1
c0p in0p 0 100f
c0n in0n 0 100f
c1p in1p 0 100f
c1n in1n 0 100f
c2p in2p 0 100f
c2n in2n 0 100f
c3p in3p 0 100f
c3n in3n 0 100f

xdut in0p in0n in1p in1n in2p in2n in3p in3n s0 s0 w0 w1 outp outn vdd 0 bw_weight

.control
set numdgt=7
tran 0.1n 2.1u 0 1n
linearize
let output = i(vmn) - i(vmp)
let up = time ge 101n and time le 1.1u
let down = time ge 1.103u

* final values: the mean of the last 100 ns of each code
let high = mean(output * (time ge 1u and time le 1.1u)) / mean(time ge 1u and time le 1.1u)
let low = mean(output * (time ge 2u)) / mean(time ge 2u)

* settling counts from the middle of each 2 ns code edge, within 1 % of the step size
let tolerance = 0.01 * abs(high - low)
let settle_up_ns = (vecmax(time * up * (abs(output - high) gt tolerance)) - 101n) * 1e9
let settle_down_ns = (vecmax(time * down * (abs(output - low) gt tolerance)) - 1.103u) * 1e9
let weight_ratio = high / low
print settle_up_ns settle_down_ns weight_ratio
.endc
.end
