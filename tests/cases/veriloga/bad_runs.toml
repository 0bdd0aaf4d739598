# Each case edits one file in a copy of the runs that bodweigh vamodel made ({kit} is the kit's name), after which
# reading the parameters must fail with an error that holds says. delete_file drops the file, whole replaces its
# text, replace = [pattern, text] substitutes a multi-line regular expression that must match once, and append adds
# text to the end.

[[case]]
name = "dc_run_missing"
file = "va/dc/weight_w0.5.txt"
delete_file = true
says = "ngspice wrote no"

[[case]]
name = "dc_run_cut_short"
file = "va/dc/weight_w1.txt"
replace = ["\\A((?:.*\\n){4})(?:.*\\n?)*", "\\1"]
says = "does not hold a whole two-way sweep"

[[case]]
name = "dc_run_not_a_number"
file = "va/dc/weight_w2.txt"
replace = ["\\A(.*\\n\\S+\\s+)\\S+", "\\1nan"]
says = "holds values that are not finite"

[[case]]
name = "dc_run_short_of_a_column"
file = "va/dc/weight_w0.25.txt"
replace = ["\\A(.*\\n.*\\S)\\s+\\S+\\s*\\n", "\\1\\n"]
says = "can't be read"

[[case]]
name = "ac_output_missing"
file = "va/ac/weight_ac.out"
delete_file = true
says = "weight_ac.out is missing, so the run that writes it did not finish"

[[case]]
name = "ac_bandwidth_not_measured"
file = "va/ac/weight_ac.out"
replace = ["^bandwidth_w1_hz\\s*=.*\\n", ""]
says = "holds 0 values of bandwidth_w1_hz, not one"

[[case]]
name = "ac_bandwidth_twice"
file = "va/ac/weight_ac.out"
append = "\nbandwidth_w1_hz = 1.5e7\n"
says = "holds 2 values of bandwidth_w1_hz, not one"

[[case]]
name = "ac_bandwidth_not_a_number"
file = "va/ac/weight_ac.out"
replace = ["^(bandwidth_w1_hz\\s*=\\s*)\\S+", "\\1fast"]
says = "gives bandwidth_w1_hz = fast, which is not a finite number"

[[case]]
name = "ac_bandwidth_negative"
file = "va/ac/weight_ac.out"
replace = ["^(bandwidth_w1_hz\\s*=\\s*)\\S+", "\\1-1.7e7"]
says = "not above zero"

[[case]]
name = "off_output_missing"
file = "va/off/weight_off.out"
delete_file = true
says = "weight_off.out is missing"

[[case]]
name = "off_rail_missing"
file = "va/off/weight_off.out"
replace = ["^rail_1 = .*\\n", ""]
says = "holds 0 values of rail_1, not one"

[[case]]
name = "off_current_not_a_number"
file = "va/off/weight_off.out"
replace = ["^line_2n_1 = .*$", "line_2n_1 = nan"]
says = "gives line_2n_1 = nan"

[[case]]
name = "off_current_against_its_voltage"
file = "va/off/weight_off.out"
replace = ["^line_3p_0 = -", "line_3p_0 = "]
says = "into line IN3P at 0 V does not run from the rail toward the node"

[[case]]
name = "off_current_zero"
file = "va/off/weight_off.out"
replace = ["^line_1n_1 = .*$", "line_1n_1 = 0"]
says = "into line IN1N at"

[[case]]
name = "window_missing"
file = "build/{kit}/window.json"
delete_file = true
says = "window.json is missing"

[[case]]
name = "window_garbled"
file = "build/{kit}/window.json"
whole = "{\"kit\": "
says = "window.json can't be read"
