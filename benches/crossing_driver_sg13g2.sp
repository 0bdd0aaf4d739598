* PMOS line driver of the crossing benches on SG13G2, a 1:1 mirror whose reference diode has its own supply pin
* V_DSAT of 0.1 V at 3.75 uA at ss, -40 C needs W/L = 2 I / (beta V_ov^2) = 8.6 from the fitted square law, so 36/4;
* L = 4 um loses 1.7 % of the output current from 0.4 down to 0.2 V across the device, where L = 2 um loses 2.7 %
.subckt line_driver line ref vdd vref
xdiode ref ref vref vref sg13_lv_pmos w=36u l=4u
xout line ref vdd vdd sg13_lv_pmos w=36u l=4u
.ends line_driver
