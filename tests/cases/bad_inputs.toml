# Each case edits one input of a built checkout (a copy of build/KIT, or bodweigh/blocks.toml) and runs one command.
# The command must exit 2 with one line on stderr that holds says, and leave every file of the build as it was.
# path walks into the JSON or TOML, value is read as JSON, delete drops the entry, whole replaces the file's text,
# and copy_from puts the other kit's file in its place.

[[case]]
name = "fit_holds_a_list"
file = "fit.json"
whole = "[]"
run = "predict sky130 mirror --corner tt"
says = "fit.json holds a list, not an object"

[[case]]
name = "fit_of_the_other_kit"
file = "fit.json"
copy_from = "sg13g2"
run = "predict sky130 mirror --corner tt"
says = "fit.json was fitted for kit 'sg13g2', not 'sky130'"

[[case]]
name = "fit_garbled"
file = "fit.json"
whole = "{\"kit\": \"sky130\", "
run = "predict sky130 invamp --corner tt"
says = "fit.json can't be read"

[[case]]
name = "theta_not_a_number_mirror"
file = "fit.json"
path = ["corners", "tt", "devices", "nmos", "2", "curve", "theta"]
value = "NaN"
run = "predict sky130 mirror --corner tt"
says = "corner tt nmos l=2: curve.theta is nan, not a finite number"

[[case]]
name = "theta_not_a_number_amplifier"
file = "fit.json"
path = ["corners", "tt", "devices", "pmos", "1", "curve", "theta"]
value = "NaN"
run = "predict sky130 invamp --corner tt"
says = "corner tt pmos l=1: curve.theta is nan, not a finite number"

[[case]]
name = "curve_beta_zero"
file = "fit.json"
path = ["corners", "tt", "devices", "nmos", "1", "curve", "beta"]
value = "0"
run = "predict sky130 invamp --corner tt"
says = "corner tt nmos l=1: curve.beta per square (beta L/W) is 0, outside 1e-05 to 0.001 A/V^2"

[[case]]
name = "square_law_beta_zero"
file = "fit.json"
path = ["corners", "ss_hot_low", "devices", "nmos", "1", "beta"]
value = "0"
run = "check sky130"
says = "corner ss_hot_low nmos l=1: beta per square (beta L/W) is 0, outside 1e-05 to 0.001 A/V^2"

[[case]]
name = "lambda_a_fifty"
file = "fit.json"
path = ["corners", "tt", "devices", "nmos", "2", "curve", "lambda_a"]
value = "50"
run = "predict sky130 mirror --corner tt"
says = "corner tt nmos l=2: the drain coefficient lambda is"

[[case]]
name = "slope_factor_zero"
file = "fit.json"
path = ["corners", "tt", "devices", "nmos", "2", "curve", "n"]
value = "0"
run = "predict sky130 mirror --corner tt"
says = "corner tt nmos l=2: curve.n is 0, outside 1 to 3"

[[case]]
name = "square_law_beta_deleted"
file = "fit.json"
path = ["corners", "fs", "devices", "pmos", "4", "beta"]
delete = true
run = "predict sky130 mirror --corner tt"
says = "corner fs pmos l=4: beta is missing"

[[case]]
name = "curve_beta_deleted"
file = "fit.json"
path = ["corners", "tt", "devices", "nmos", "2", "curve", "beta"]
delete = true
run = "build sky130"
says = "corner tt nmos l=2: curve.beta is missing"

[[case]]
name = "corner_missing"
file = "fit.json"
path = ["corners", "sf"]
delete = true
run = "predict sky130 mirror --corner tt"
says = "fit.json has no corner sf"

[[case]]
name = "corner_supply_edited"
file = "fit.json"
path = ["corners", "ss_hot_low", "vdd"]
value = "1.8"
run = "predict sky130 mirror --corner tt"
says = "corner ss_hot_low has vdd 1.8, not the kit's 1.62"

[[case]]
name = "threshold_above_supply"
file = "fit.json"
path = ["corners", "tt", "devices", "pmos", "1", "vth"]
value = "2.5"
run = "check sky130"
says = "corner tt pmos l=1: vth is 2.5, outside 0 to 1.8 V"

[[case]]
name = "window_reversed"
file = "fit.json"
path = ["corners", "tt", "devices", "nmos", "1", "curve", "window_vgs"]
value = "[0.9, 0.4]"
run = "predict sky130 invamp --corner tt"
says = "corner tt nmos l=1: curve.window_vgs is [0.9, 0.4], not a rising pair"

[[case]]
name = "thermal_voltage_of_another_temperature"
file = "fit.json"
path = ["corners", "ff_cold_high", "devices", "nmos", "2", "curve", "ut"]
value = "0.025852"
run = "predict sky130 mirror --corner tt"
says = "corner ff_cold_high nmos l=2: curve.ut is 0.025852, not kT/q at -40 C"

[[case]]
name = "sizing_garbled"
file = "sizing.json"
whole = "{ not json"
run = "predict sky130 mirror --corner tt"
says = "sizing.json can't be read"

[[case]]
name = "sizing_of_the_other_kit"
file = "sizing.json"
copy_from = "sg13g2"
run = "predict sky130 invamp --corner tt"
says = "sizing.json was sized for kit 'sg13g2', not 'sky130'"

[[case]]
name = "sizing_unit_width_negative"
file = "sizing.json"
path = ["blocks", "mirror", "unit", "w"]
value = "-2"
run = "predict sky130 mirror --corner tt"
says = "sizing.json mirror unit.w is -2, but must be at least 0.15 um (difftap.1)"

[[case]]
name = "sizing_load_units_zero"
file = "sizing.json"
path = ["blocks", "invamp", "load", "units"]
value = "0"
run = "predict sky130 invamp --corner tt"
says = "sizing.json invamp load.units is 0, not a whole number of 1 or more"

[[case]]
name = "blocks_width_negative"
file = "blocks.toml"
path = ["mirror", "sky130", "unit_w"]
value = "-2"
run = "build sky130"
says = "[mirror.sky130] unit_w is -2, but must be at least 0.15 um (difftap.1)"

[[case]]
name = "blocks_length_a_string"
file = "blocks.toml"
path = ["invamp", "sky130", "length"]
value = "\"one\""
run = "build sky130"
says = "[invamp.sky130] length is 'one', not a finite number"

[[case]]
name = "blocks_pattern_short_of_units"
file = "blocks.toml"
path = ["mirror", "sky130", "pattern"]
value = "\"BABBA\""
run = "build sky130"
says = "[mirror.sky130] pattern BABBA does not hold 2 A and 4 B units"

[[case]]
name = "blocks_fingers_zero"
file = "blocks.toml"
path = ["invamp", "sky130", "load_fingers"]
value = "0"
run = "build sky130"
says = "[invamp.sky130] load_fingers is 0, not a whole number of 1 or more"

[[case]]
name = "blocks_table_missing"
file = "blocks.toml"
path = ["invamp", "sky130"]
delete = true
run = "build sky130"
says = "has no [invamp.sky130] table"

# a unit that passes every size rule but cannot hold a gate contact, so the drawing fails after the netlist is made
[[case]]
name = "drawing_fails"
file = "blocks.toml"
path = ["mirror", "sky130", "unit_l"]
value = "0.15"
run = "build sky130"
says = "unit l=0.15 is too short for a gate contact"

[[case]]
name = "unknown_corner"
run = "predict sky130 mirror --corner hot"
says = "unknown corner 'hot'"

[[case]]
name = "unknown_block"
run = "predict sky130 weight --corner tt"
says = "invalid choice: 'weight'"

[[case]]
name = "no_jobs"
run = "fit sky130 --jobs 0"
says = "--jobs 0 must be 1 or more"

[[case]]
name = "wrong_kit"
run = "check nokit"
says = "unknown kit 'nokit'"

# these two run the command line as its own process
[[case]]
name = "ngspice_not_on_path"
run = "fit sky130"
process = "without_ngspice"
says = "ngspice is not installed"

[[case]]
name = "fit_stopped"
run = "fit sky130 --jobs 1"
process = "stopped"
exit = 143
says = "stopped by SIGTERM"
