# Each case runs one command and must end with exit, one line on stderr that holds says (stdout empty where it
# fails), and every earlier file as it was. where = "checkout" runs bodweigh in a copy of the checkout that holds an
# earlier SG13G2 study. stop is sent once the extraction or the first ngspice run (at) has begun, truncate cuts a
# file to keep_bytes, and edit names a file of the copy in which replace = [old, new] is made once.
# where = "study" runs python -m bodweigh.crossings in a folder whose build/ holds both kits' studies (none where
# fresh), and committed puts copies in place of doc/crossings/. file, folder and read_only plant a target, remove,
# garble and other_kit spoil a study, and rows asks for exactly the crossings rows of signoff/pending.

[[case]]
name = "stopped_by_sigterm_during_extraction"
where = "checkout"
run = "crossings sg13g2"
stop = "SIGTERM"
at = "extraction"
exit = 143
says = "stopped by SIGTERM; the files it had not finished were left as they were"

[[case]]
name = "stopped_by_sigint_during_extraction"
where = "checkout"
run = "crossings sg13g2"
stop = "SIGINT"
at = "extraction"
exit = 130
says = "stopped by SIGINT"

[[case]]
name = "stopped_by_sighup_during_extraction"
where = "checkout"
run = "crossings sg13g2"
stop = "SIGHUP"
at = "extraction"
exit = 129
says = "stopped by SIGHUP"

[[case]]
name = "stopped_by_sigterm_at_the_first_run"
where = "checkout"
run = "crossings sg13g2 --jobs 2"
stop = "SIGTERM"
at = "run"
exit = 143
says = "stopped by SIGTERM"

[[case]]
name = "truncated_gds_of_bw_weight"
where = "checkout"
run = "crossings sg13g2"
truncate = "build/sg13g2/gds/bw_weight.gds"
keep_bytes = 20000
exit = 2
says = "build/sg13g2/gds/bw_weight.gds"

[[case]]
name = "ngspice_fails_at_the_first_run"
where = "checkout"
run = "crossings sg13g2"
edit = "benches/crossing_dc.sp"
replace = [".param vdd", ".include nowhere.spice\n.param vdd"]
exit = 2
says = "ngspice failed on"

[[case]]
name = "doc_out_is_a_plain_file"
where = "study"
run = "doc --out report"
file = "report"
exit = 2
says = "--out report"

[[case]]
name = "doc_out_is_read_only"
where = "study"
run = "doc --out report"
read_only = "report"
exit = 2
says = "--out report"

[[case]]
name = "doc_crossings_md_is_a_folder"
where = "study"
run = "doc --out report"
folder = "report/crossings.md"
exit = 2
says = "--out report"

[[case]]
name = "doc_out_is_empty"
where = "study"
run = "doc --out ''"
exit = 2
says = "--out names no folder"

[[case]]
name = "pending_on_a_fresh_clone"
where = "study"
fresh = true
run = "pending"
exit = 0
rows = true

[[case]]
name = "pending_from_the_build"
where = "study"
run = "pending --build"
exit = 0
rows = true

[[case]]
name = "pending_from_a_missing_build"
where = "study"
fresh = true
run = "pending --build"
exit = 2
says = "build/sky130/crossings.json is missing: run bodweigh crossings sky130"

[[case]]
name = "pending_from_a_garbled_build"
where = "study"
run = "pending --build"
garble = "build/sg13g2/crossings.json"
exit = 2
says = "build/sg13g2/crossings.json can't be read"

[[case]]
name = "pending_from_a_missing_committed_copy"
where = "study"
fresh = true
committed = true
remove = "committed/sg13g2.json"
run = "pending"
exit = 2
says = "sg13g2.json is missing: run make crossings"

[[case]]
name = "pending_from_a_garbled_committed_copy"
where = "study"
fresh = true
committed = true
garble = "committed/sky130.json"
run = "pending"
exit = 2
says = "sky130.json can't be read"

[[case]]
name = "pending_from_a_committed_copy_of_the_other_kit"
where = "study"
fresh = true
committed = true
other_kit = "committed/sky130.json"
run = "pending"
exit = 2
says = "was measured for kit 'sg13g2', not 'sky130'"

[[case]]
name = "build_is_an_option_of_pending_only"
where = "study"
run = "doc --build"
exit = 2
says = "--build is an option of pending only"
