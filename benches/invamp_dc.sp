bw_invamp dc bench: vin swept rail to rail with vout unloaded, written for the post script
.param vdd=1.8

vdd vdd 0 {vdd}
vin vin 0 0
xdut vin vout vdd 0 bw_invamp
.dc vin 0 {vdd} 0.005

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata invamp_dc.txt v(vout)
.endc
.end
