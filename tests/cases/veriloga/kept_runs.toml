# Each case plants one fault in a copy of a checkout in which bodweigh vamodel sg13g2 --compare has succeeded, runs
# it again with --compare, and expects the exit status, one line on stderr that holds says, and every earlier file
# of build/ unchanged. layout replaces build/sg13g2/gds/bw_weight.gds by its first 20000 bytes (cut), by
# bw_mux4.gds (other_cell) or by a copy without its labels (no_labels); openvaf puts a compiler that exits 1 first
# on PATH; params_folder turns va/bw_weight.params into a folder; stop sends that signal once the file at lies in
# the staging folder build/sg13g2/.va.partial.

[[case]]
name = "layout_cut_short"
layout = "cut"
says = "build/sg13g2/gds/bw_weight.gds can't be extracted: signoff extract of bw_weight on sg13g2 failed"

[[case]]
name = "layout_of_another_cell"
layout = "other_cell"
says = "build/sg13g2/gds/bw_weight.gds can't be extracted: signoff extract of bw_weight on sg13g2 failed"

[[case]]
name = "layout_without_labels"
layout = "no_labels"
says = "build/sg13g2/gds/bw_weight.gds can't be extracted: signoff extract of bw_weight on sg13g2 failed"

[[case]]
name = "openvaf_fails"
openvaf = "fails"
says = "openvaf failed on"

[[case]]
name = "params_target_is_a_folder"
params_folder = true
says = "build/sg13g2/va/bw_weight.params can't be written or read: it is a folder, not a file"

[[case]]
name = "stopped_in_extraction"
stop = "SIGINT"
at = "extract"
exit = 130
says = "stopped by SIGINT; the files it had not finished were left as they were"

[[case]]
name = "stopped_in_the_runs"
stop = "SIGINT"
at = "dc/weight_dc.sp"
exit = 130
says = "stopped by SIGINT; the files it had not finished were left as they were"

[[case]]
name = "stopped_in_the_comparison"
stop = "SIGTERM"
at = "compare/weight_va.sp"
exit = 143
says = "stopped by SIGTERM; the files it had not finished were left as they were"

[[case]]
name = "hung_up_in_the_comparison"
stop = "SIGHUP"
at = "compare/weight_va.sp"
exit = 129
says = "stopped by SIGHUP; the files it had not finished were left as they were"
