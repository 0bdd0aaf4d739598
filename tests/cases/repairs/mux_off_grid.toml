# a mux gate off the 5 nm grid of SKY130
[targets]
gain_sigma_pct = 1.0
systematic_error_pct = 1.5
bandwidth_mhz = 10.0
line_capacitance_ff = 100.0
headroom_v = 0.2
window_width_v = 0.2

[search.sky130]
pair = "plain"
pair_widths = [1.0, 2.0]
pair_lengths = [0.5, 1.0]
tail_widths = [1.0, 2.0]
tail_lengths = [4.0, 8.0]
mux_gates = [[1.681, 1.681, 0.15]]
