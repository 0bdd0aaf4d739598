bw_weight Verilog-A model beside the extracted netlist: dc gain and bandwidth at each weight and select code
.param vdd=1.8
.param code=2 select=0
* the runner adds the kit's models, the corner, the extracted bw_weight, the window and the model's parameters
* (va_*); each copy's driven line pair is joined through 1 Ohm to its sources, every other line is held through
* 1 Ohm at vdd/2, and every line keeps its 100 fF

.control
pre_osdi bw_weight.osdi
.endc

vdd vdd 0 {vdd}
vw0 w0 0 {(code == 1 || code == 3) ? vdd : 0}
vw1 w1 0 {code >= 2 ? vdd : 0}
vs0 s0 0 {(select == 1 || select == 3) ? vdd : 0}
vs1 s1 0 {select >= 2 ? vdd : 0}
vsweep sweep 0 0
vo vo 0 {vwin_mid}
vhold hold 0 {vdd/2}

* extracted netlist
vxp outp_x vo 0
vxn outn_x vo 0
ixp vdd drivep_x dc 2.5u
ixn vdd driven_x dc 2.5u
gx driven_x drivep_x sweep 0 1u
iacx driven_x drivep_x dc 0 ac 0.5
rd0p_x drivep_x in0p_x {select == 0 ? 1 : 1e12}
rd0n_x driven_x in0n_x {select == 0 ? 1 : 1e12}
rd1p_x drivep_x in1p_x {select == 1 ? 1 : 1e12}
rd1n_x driven_x in1n_x {select == 1 ? 1 : 1e12}
rd2p_x drivep_x in2p_x {select == 2 ? 1 : 1e12}
rd2n_x driven_x in2n_x {select == 2 ? 1 : 1e12}
rd3p_x drivep_x in3p_x {select == 3 ? 1 : 1e12}
rd3n_x driven_x in3n_x {select == 3 ? 1 : 1e12}
rh0p_x in0p_x hold {select == 0 ? 1e12 : 1}
rh0n_x in0n_x hold {select == 0 ? 1e12 : 1}
rh1p_x in1p_x hold {select == 1 ? 1e12 : 1}
rh1n_x in1n_x hold {select == 1 ? 1e12 : 1}
rh2p_x in2p_x hold {select == 2 ? 1e12 : 1}
rh2n_x in2n_x hold {select == 2 ? 1e12 : 1}
rh3p_x in3p_x hold {select == 3 ? 1e12 : 1}
rh3n_x in3n_x hold {select == 3 ? 1e12 : 1}
c0p_x in0p_x 0 100f
c0n_x in0n_x 0 100f
c1p_x in1p_x 0 100f
c1n_x in1n_x 0 100f
c2p_x in2p_x 0 100f
c2n_x in2n_x 0 100f
c3p_x in3p_x 0 100f
c3n_x in3n_x 0 100f
xdut in0p_x in0n_x in1p_x in1n_x in2p_x in2n_x in3p_x in3n_x s0 s1 w0 w1 outp_x outn_x vdd 0 bw_weight

* model
vmp outp_m vo 0
vmn outn_m vo 0
imp vdd drivep_m dc 2.5u
imn vdd driven_m dc 2.5u
gm driven_m drivep_m sweep 0 1u
iacm driven_m drivep_m dc 0 ac 0.5
rd0p_m drivep_m in0p_m {select == 0 ? 1 : 1e12}
rd0n_m driven_m in0n_m {select == 0 ? 1 : 1e12}
rd1p_m drivep_m in1p_m {select == 1 ? 1 : 1e12}
rd1n_m driven_m in1n_m {select == 1 ? 1 : 1e12}
rd2p_m drivep_m in2p_m {select == 2 ? 1 : 1e12}
rd2n_m driven_m in2n_m {select == 2 ? 1 : 1e12}
rd3p_m drivep_m in3p_m {select == 3 ? 1 : 1e12}
rd3n_m driven_m in3n_m {select == 3 ? 1 : 1e12}
rh0p_m in0p_m hold {select == 0 ? 1e12 : 1}
rh0n_m in0n_m hold {select == 0 ? 1e12 : 1}
rh1p_m in1p_m hold {select == 1 ? 1e12 : 1}
rh1n_m in1n_m hold {select == 1 ? 1e12 : 1}
rh2p_m in2p_m hold {select == 2 ? 1e12 : 1}
rh2n_m in2n_m hold {select == 2 ? 1e12 : 1}
rh3p_m in3p_m hold {select == 3 ? 1e12 : 1}
rh3n_m in3n_m hold {select == 3 ? 1e12 : 1}
c0p_m in0p_m 0 100f
c0n_m in0n_m 0 100f
c1p_m in1p_m 0 100f
c1n_m in1n_m 0 100f
c2p_m in2p_m 0 100f
c2n_m in2n_m 0 100f
c3p_m in3p_m 0 100f
c3n_m in3n_m 0 100f
.model bw_weight_va bw_weight weight_0={va_weight_0} weight_1={va_weight_1} weight_2={va_weight_2}
+ weight_3={va_weight_3} error_0={va_error_0} error_1={va_error_1} error_2={va_error_2} error_3={va_error_3}
+ node_voltage={va_node_voltage} node_conductance={va_node_conductance} node_capacitance={va_node_capacitance}
+ off_resistance={va_off_resistance} tail_current={va_tail_current} supply_current={va_supply_current}
+ output_voltage={va_output_voltage} output_conductance={va_output_conductance}
nmodel in0p_m in0n_m in1p_m in1n_m in2p_m in2n_m in3p_m in3n_m s0 s1 w0 w1 outp_m outn_m vdd 0 bw_weight_va

.control
set numdgt=10

* the four weights on line pair 0, then weight 1 on line pairs 1 to 3
foreach point 0 1 2 3 4 5 6
  if $point < 4
    alterparam code = $point
    alterparam select = 0
  else
    let line = $point - 3
    alterparam code = 2
    alterparam select = $&line
  end
  reset

  * least-squares slope of the output difference over +-0.5 I_T1
  dc vsweep -1.25 1.25 0.25
  let signal = 2u * v(sweep)
  let centred = signal - mean(signal)
  let output_x = i(vxn) - i(vxp)
  let output_m = i(vmn) - i(vmp)
  let gain_x = mean(centred * (output_x - mean(output_x))) / mean(centred * centred)
  let gain_m = mean(centred * (output_m - mean(output_m))) / mean(centred * centred)
  echo "netlist_gain_$point = $&gain_x"
  echo "model_gain_$point = $&gain_m"

  ac dec 50 10k 1g
  let response_x = mag(i(vxp) - i(vxn))
  let response_m = mag(i(vmp) - i(vmn))
  let edge_x = response_x[0] / sqrt(2)
  let edge_m = response_m[0] / sqrt(2)
  meas ac bandwidth_x when response_x = $&edge_x fall = 1
  meas ac bandwidth_m when response_m = $&edge_m fall = 1

  echo "netlist_bandwidth_hz_$point = $&bandwidth_x"
  echo "model_bandwidth_hz_$point = $&bandwidth_m"
end
.endc
.end
