* PMOS line driver of the crossing benches on SKY130, a 1:1 mirror whose reference diode has its own supply pin
* V_DSAT of 0.1 V at 3.75 uA at ss, -40 C needs W/L = 2 I / (beta V_ov^2) = 11.5 from the fitted square law, so 48/4;
* L = 4 um holds the output current within 1 % from 0.4 down to 0.2 V across the device, where L = 2 um loses 1.3 %
.subckt line_driver line ref vdd vref
xdiode ref ref vref vref sky130_fd_pr__pfet_01v8 w=6 l=4 m=8
xout line ref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=8
.ends line_driver
