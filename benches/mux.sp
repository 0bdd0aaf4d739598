bw_mux4 dc bench: off leakage into the selected input node and on-resistance of the selected gate
.param vdd=1.8
.param step=0.01
* the input node's voltage at zero signal comes from bw_wcell fed 2.5 uA a side, outputs held mid-window

.csparam supply={vdd}
.csparam step={step}
vdd vdd 0 {vdd}

* operating point of the input nodes
icp vdd cellp dc 2.5u
icn vdd celln dc 2.5u
vcw0 cw0 0 0
vcw1 cw1 0 {vdd}
vco co 0 {vwin_mid}
xcell cellp celln cw0 cw1 co co vdd 0 bw_wcell

* mux with select code 0, every unselected line on one source
vs0 s0 0 0
vs1 s1 0 0
vnp inp 0 0
vnn inn 0 0
vlp in0p 0 0
vln in0n 0 0
voff off 0 {vdd/2}
xdut in0p in0n off off off off off off s0 s1 inp inn vdd 0 bw_mux4

.control
set numdgt=10
op
let node_p = v(cellp)
let node_n = v(celln)
set node_p = "$&node_p"
set node_n = "$&node_n"

* leakage, with no drop across the selected gates
alter vnp dc = $node_p
alter vlp dc = $node_p
alter vnn dc = $node_n
alter vln dc = $node_n
alter voff dc = 0
op
let low = max(abs(i(vnp)), abs(i(vnn)))
set low = "$&low"
alter voff dc = $&supply
op
let high = max(abs(i(vnp)), abs(i(vnn)))
set high = "$&high"

* on-resistance, from a step either side of the node voltage
let half = supply / 2
alter voff dc = $&half
let line = $node_p + step
alter vlp dc = $&line
let line = $node_n + step
alter vln dc = $&line
op
let rise_p = i(vnp)
let rise_n = i(vnn)
set rise_p = "$&rise_p"
set rise_n = "$&rise_n"
let line = $node_p - step
alter vlp dc = $&line
let line = $node_n - step
alter vln dc = $&line
op
let resistance_p = 2 * step / abs($rise_p - i(vnp))
let resistance_n = 2 * step / abs($rise_n - i(vnn))

let off_leakage_na = max($low, $high) * 1e9
let on_resistance_kohm = max(resistance_p, resistance_n) / 1e3
print off_leakage_na
print on_resistance_kohm
.endc
.end
