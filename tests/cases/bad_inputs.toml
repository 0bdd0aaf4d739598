# Each case edits one input of a built checkout (a copy of build/KIT, or bodweigh/blocks.toml) and runs one command.
# The command must exit 2 with one line on stderr that holds says, and leave every file of the build as it was.
# path walks into the JSON or TOML, value is read as JSON, digits writes a whole number that long there,
# delete drops the entry, whole replaces the file's text, and copy_from puts the other kit's file in its place.
# redigest writes an edited sizing.json's digest anew, as if bodweigh size had written it, and delete_file drops
# the file.
# kit copies the kits folder and makes each replace = [old, new] in the named kit file, nest writes that many nested
# brackets, folder puts an empty folder where the build has a file, tool = "figures" runs the bench post instead,
# with log written as run/run.log and env set in the environment.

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
run = "size sky130"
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
says = "corner tt pmos l=1: vth is 2.5, outside 0.01 to 1.8 V"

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
says = "sizing.json invamp load.units is 0, not a whole number of 1 to 64"

[[case]]
name = "blocks_width_negative"
file = "blocks.toml"
path = ["mirror", "sky130", "unit_w"]
value = "-2"
run = "size sky130"
says = "[mirror.sky130] unit_w is -2, but must be at least 0.15 um (difftap.1)"

[[case]]
name = "blocks_length_a_string"
file = "blocks.toml"
path = ["invamp", "sky130", "length"]
value = "\"one\""
run = "size sky130"
says = "[invamp.sky130] length is 'one', not a finite number"

[[case]]
name = "blocks_pattern_short_of_units"
file = "blocks.toml"
path = ["mirror", "sky130", "pattern"]
value = "\"BABBA\""
run = "size sky130"
says = "[mirror.sky130] pattern BABBA does not hold 2 A and 4 B units"

[[case]]
name = "blocks_fingers_zero"
file = "blocks.toml"
path = ["invamp", "sky130", "load_fingers"]
value = "0"
run = "size sky130"
says = "[invamp.sky130] load_fingers is 0, not a whole number of 1 to 64"

[[case]]
name = "blocks_table_missing"
file = "blocks.toml"
path = ["invamp", "sky130"]
delete = true
run = "size sky130"
says = "has no [invamp.sky130] table"

# a unit that passes every size rule but cannot hold a contact, so the drawing fails after the netlist is made
[[case]]
name = "drawing_fails"
file = "sizing.json"
path = ["blocks", "mirror", "unit", "w"]
value = "0.2"
redigest = true
run = "build sky130"
says = "a column 0.200 um high holds no contact"

[[case]]
name = "blocks_length_not_fitted"
file = "blocks.toml"
path = ["mirror", "sky130", "unit_l"]
value = "0.15"
run = "size sky130"
says = "[mirror.sky130] unit_l is 0.15, not a fitted length (0.5, 1, 2, 4, 8, 16 um)"

[[case]]
name = "unknown_corner"
run = "predict sky130 mirror --corner hot"
says = "unknown corner 'hot'"

[[case]]
name = "unknown_block"
run = "predict sky130 mux4 --corner tt"
says = "invalid choice: 'mux4'"

[[case]]
name = "unknown_weight"
run = "predict sky130 weight --corner tt --weight 3"
says = "invalid choice: '3'"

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

[[case]]
name = "fit_number_of_5000_digits"
file = "fit.json"
path = ["corners", "tt", "devices", "nmos", "2", "curve", "theta"]
digits = 5000
run = "predict sky130 mirror --corner tt"
says = "fit.json can't be read"

[[case]]
name = "fit_nested_deep"
file = "fit.json"
nest = 100000
run = "predict sky130 mirror --corner tt"
says = "fit.json can't be read"

[[case]]
name = "sizing_nested_deep"
file = "sizing.json"
nest = 100000
run = "predict sky130 mirror --corner tt"
says = "sizing.json can't be read"

[[case]]
name = "beta_past_float"
file = "fit.json"
path = ["corners", "tt", "devices", "nmos", "1", "beta"]
digits = 401
run = "check sky130"
says = "beta"

[[case]]
name = "threshold_zero"
file = "fit.json"
path = ["corners", "tt", "devices", "nmos", "1", "vth"]
value = "0.0"
run = "check sky130"
says = "corner tt nmos l=1: vth is 0, outside 0.01 to 1.8 V"

[[case]]
name = "sizing_unit_width_huge"
file = "sizing.json"
path = ["blocks", "mirror", "unit", "w"]
value = "1e300"
run = "predict sky130 mirror --corner tt"
says = "sizing.json mirror unit.w is 1e+300"

[[case]]
name = "sizing_pattern_foreign_letter"
file = "sizing.json"
path = ["blocks", "mirror", "pattern"]
value = "\"BAxBBAB\""
run = "predict sky130 mirror --corner tt"
says = "BAxBBAB"

[[case]]
name = "blocks_block_a_string"
file = "blocks.toml"
path = ["mirror"]
value = "\"x\""
run = "size sky130"
says = "[mirror] is 'x', not a table"

[[case]]
name = "blocks_width_off_grid"
file = "blocks.toml"
path = ["mirror", "sky130", "unit_w"]
value = "2.0001"
run = "size sky130"
says = "[mirror.sky130] unit_w is 2.0001"

[[case]]
name = "blocks_width_huge"
file = "blocks.toml"
path = ["mirror", "sky130", "unit_w"]
value = "1e300"
run = "size sky130"
says = "[mirror.sky130] unit_w is 1e+300"

[[case]]
name = "blocks_fingers_many"
file = "blocks.toml"
path = ["invamp", "sky130", "load_fingers"]
value = "100000"
run = "size sky130"
says = "[invamp.sky130] load_fingers is 100000, not a whole number of 1 to 64"

[[case]]
name = "kit_corners_a_string"
kit = "sky130.toml"
replace = [["[[corners]]", "[[unused]]"], ["name = \"sky130\"\n", "name = \"sky130\"\ncorners = \"tt\"\n"]]
run = "check sky130"
says = "corners"

[[case]]
name = "kit_corner_name_a_number"
kit = "sky130.toml"
replace = [["name = \"sf\"", "name = 7"]]
run = "check sky130"
says = "name is 7"

[[case]]
name = "kit_supply_a_string"
kit = "sky130.toml"
replace = [["vdd = 1.8\n# sizes", "vdd = \"x\"\n# sizes"]]
run = "check sky130"
says = "vdd is 'x'"

[[case]]
name = "kit_supply_negative"
kit = "sky130.toml"
replace = [["vdd = 1.8\n# sizes", "vdd = -1.8\n# sizes"]]
run = "check sky130"
says = "vdd is -1.8"

[[case]]
name = "kit_database_unit_zero"
kit = "sky130.toml"
replace = [["dbu = 0.001", "dbu = 0"]]
run = "build sky130"
says = "dbu is 0"

[[case]]
name = "kit_grid_negative"
kit = "sky130.toml"
replace = [["grid = 0.005", "grid = -0.005"]]
run = "build sky130"
says = "grid is -0.005"

[[case]]
name = "kit_size_unit_unknown"
kit = "sky130.toml"
replace = [["size_unit = \"\"", "size_unit = \"furlong\""]]
run = "build sky130"
says = "size_unit is 'furlong'"

[[case]]
name = "kit_fit_width_missing"
kit = "sky130.toml"
replace = [["width = 2.0\n", ""]]
run = "check sky130"
says = "width is missing"

[[case]]
name = "kit_fit_lengths_empty"
kit = "sky130.toml"
replace = [["lengths = [0.5, 1.0, 2.0, 4.0, 8.0, 16.0]", "lengths = []"]]
run = "check sky130"
says = "lengths"

[[case]]
name = "kit_pmos_model_missing"
kit = "sky130.toml"
replace = [["model = \"sky130_fd_pr__pfet_01v8\"\n", ""]]
run = "check sky130"
says = "model is missing"

[[case]]
name = "kit_nmos_implant_missing"
kit = "sky130.toml"
replace = [["implant = \"nimplant\"\n", ""]]
run = "check sky130"
says = "implant is missing"

[[case]]
name = "kit_devices_a_string"
kit = "sky130.toml"
replace = [["[devices.", "[unused."], ["name = \"sky130\"\n", "name = \"sky130\"\ndevices = \"x\"\n"]]
run = "check sky130"
says = "devices is 'x', not a table"

[[case]]
name = "kit_well_tap_missing"
kit = "sky130.toml"
replace = [["well = \"nimplant\"\n", ""]]
run = "build sky130"
says = "well is missing"

[[case]]
name = "kit_layer_number_huge"
kit = "sky130.toml"
replace = [["diff = [65, 20]", "diff = [6500000, 20]"]]
run = "build sky130"
says = "diff"

[[case]]
name = "kit_init_a_string"
kit = "sky130.toml"
replace = [["init = [\"set ngbehavior=hsa\"]", "init = \"set ngbehavior=hsa\""]]
run = "check sky130"
says = "init"

[[case]]
name = "kit_section_unknown_field"
kit = "sky130.toml"
replace = [["section = \"{process}\"", "section = \"{proc}\""]]
run = "check sky130"
says = "{proc}"

[[case]]
name = "kit_library_missing"
kit = "sky130.toml"
replace = [["library = \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\"\n", ""]]
run = "check sky130"
says = "library is missing"

[[case]]
name = "kit_contact_size_zero"
kit = "sky130.toml"
replace = [["contact_size = [\"licon.1\", 0.17]", "contact_size = [\"licon.1\", 0]"]]
run = "build sky130"
says = "contact_size"

[[case]]
name = "kit_rule_a_boolean"
kit = "sky130.toml"
replace = [["diff_width = [\"difftap.1\", 0.15]", "diff_width = [\"difftap.1\", true]"]]
run = "build sky130"
says = "diff_width"

[[case]]
name = "kit_rule_infinite"
kit = "sky130.toml"
replace = [["poly_space = [\"poly.2\", 0.21]", "poly_space = [\"poly.2\", inf]"]]
run = "build sky130"
says = "poly_space"

[[case]]
name = "build_target_a_folder"
folder = "spice/bw_invamp.spice"
run = "build sky130"
says = "bw_invamp.spice"

[[case]]
name = "doc_folder_empty"
run = "fit sky130 --doc \"\""
says = "--doc names no file or folder"

[[case]]
name = "figures_corner_empty"
tool = "figures"
log = "gain = 1.0\n"
run = "--kit sky130 --block mirror --run run --corner \"\""
says = "--corner is empty"

[[case]]
name = "figures_run_empty"
tool = "figures"
env = { SIGNOFF_CORNER = "tt" }
log = "gain = 1.0\n"
run = "--kit sky130 --block mirror --run \"\""
says = "--run is empty"

[[case]]
name = "figures_gain_past_float"
tool = "figures"
log = "gain = 1e309\n"
run = "--kit sky130 --block mirror --run run --corner tt"
says = "gain = 1e309 is not finite"

[[case]]
name = "figures_log_reports_error"
tool = "figures"
log = "Error: unknown subckt: x1 a b bw_mirror\ngain = 1.0\n"
run = "--kit sky130 --block mirror --run run --corner tt"
says = "reports an ngspice error"

[[case]]
name = "figures_kit_missing"
tool = "figures"
log = "gain = 1.0\n"
run = "--block mirror --run run --corner tt"
says = "the following arguments are required: --kit"

[[case]]
name = "fit_hangup"
run = "fit sky130 --jobs 1"
process = "hangup"
exit = 129
says = "stopped by SIGHUP"

[[case]]
name = "fit_interrupted"
run = "fit sky130 --jobs 1"
process = "interrupted"
exit = 130
says = "stopped by SIGINT"

# sizes that pass every rule but are not what bodweigh size wrote, or that came from files changed since
[[case]]
name = "sizing_edited_after_build"
file = "sizing.json"
path = ["blocks", "mirror", "unit", "w"]
value = "4.0"
run = "predict sky130 mirror --corner tt"
says = "sizing.json was edited after bodweigh size wrote it: run bodweigh size sky130 again"

[[case]]
name = "blocks_changed_after_build"
file = "blocks.toml"
path = ["invamp", "sky130", "driver_w"]
value = "3.0"
run = "check sky130"
says = "blocks.toml: run bodweigh size sky130 again"

[[case]]
name = "fit_changed_after_size"
file = "fit.json"
path = ["corners", "tt", "devices", "nmos", "1", "beta"]
value = "0.0001"
run = "build sky130"
says = "sizing.json was sized from another build/sky130/fit.json: run bodweigh size sky130 again"

[[case]]
name = "match_missing"
file = "match.json"
delete_file = true
run = "size sky130"
says = "match.json is missing"

[[case]]
name = "match_garbled"
file = "match.json"
whole = "{\"kit\": \"sky130\", \"devices\": "
run = "size sky130"
says = "match.json can't be read"

[[case]]
name = "match_of_the_other_kit"
file = "match.json"
copy_from = "sg13g2"
run = "size sky130"
says = "match.json was measured for kit 'sg13g2', not 'sky130'"

[[case]]
name = "targets_missing"
run = "size sky130 --targets nothere.toml"
says = "nothere.toml can't be read"

[[case]]
name = "targets_empty"
run = "size sky130 --targets \"\""
says = "--targets names no file or folder"
