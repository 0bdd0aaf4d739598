# GDS and netlist paths that bodweigh lvs must name, each run in a copy of the builds

[[case]]
name = "gds_a_folder"
run = "lvs sg13g2"
file = "build/sg13g2/gds/bw_invamp.gds"
damage = "folder"
exit = 2
says = "build/sg13g2/gds/bw_invamp.gds is a folder, not a GDS file"

[[case]]
name = "gds_missing"
run = "lvs sg13g2"
file = "build/sg13g2/gds/bw_invamp.gds"
damage = "missing"
exit = 2
says = "build/sg13g2/gds/bw_invamp.gds is missing: run bodweigh build sg13g2 or make first"

[[case]]
name = "netlist_a_folder"
run = "lvs sg13g2"
file = "build/sg13g2/spice/bw_mux4.spice"
damage = "folder"
exit = 2
says = "build/sg13g2/spice/bw_mux4.spice is a folder, not a netlist file"

[[case]]
name = "gds_with_a_second_top_cell"
run = "lvs sg13g2"
file = "build/sg13g2/gds/bw_mirror.gds"
damage = "second_top"
exit = 2
says = "build/sg13g2/gds/bw_mirror.gds holds 2 top cells, not one"

# a completed check, so lvs.json and the runs are replaced
[[case]]
name = "gds_of_the_other_kit"
run = "lvs sg13g2"
file = "build/sg13g2/gds/bw_mirror.gds"
damage = "other_kit"
cells = ["bw_mirror"]
exit = 1
says = "unmatched the deck extracted no bw_mirror from build/sg13g2/gds/bw_mirror.gds"
