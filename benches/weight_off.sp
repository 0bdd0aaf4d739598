bw_weight off-line bench: current into each unselected line held at either rail, line pair 0 selected
.param vdd=1.8
* line pair 0 is fed 2.5 uA a side at weight 1 with the outputs mid-window; lines 1 to 3 reach one source through
* 0 V sources that read their currents

.csparam supply={vdd}
vdd vdd 0 {vdd}
vw0 w0 0 0
vw1 w1 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vo vo 0 {vwin_mid}
ic0p vdd in0p dc 2.5u
ic0n vdd in0n dc 2.5u
voff off 0 0
vl1p off in1p 0
vl1n off in1n 0
vl2p off in2p 0
vl2n off in2n 0
vl3p off in3p 0
vl3n off in3n 0

xdut in0p in0n in1p in1n in2p in2n in3p in3n s0 s1 w0 w1 vo vo vdd 0 bw_weight

.control
set numdgt=10
foreach rail 0 1
  let level = $rail * supply
  alter voff dc = $&level
  op
  let node_p = v(in0p)
  let node_n = v(in0n)
  let line_1p = i(vl1p)
  let line_1n = i(vl1n)
  let line_2p = i(vl2p)
  let line_2n = i(vl2n)
  let line_3p = i(vl3p)
  let line_3n = i(vl3n)
  echo "rail_$rail = $&level"
  echo "node_p_$rail = $&node_p"
  echo "node_n_$rail = $&node_n"
  echo "line_1p_$rail = $&line_1p"
  echo "line_1n_$rail = $&line_1n"
  echo "line_2p_$rail = $&line_2p"
  echo "line_2n_$rail = $&line_2n"
  echo "line_3p_$rail = $&line_3p"
  echo "line_3n_$rail = $&line_3n"
end
.endc
.end
