# GDS and netlist paths that bodweigh lef must name, each run in a copy of the builds

[[case]]
name = "gds_a_folder"
run = "lef sky130"
file = "build/sky130/gds/bw_wcell.gds"
damage = "folder"
exit = 2
says = "build/sky130/gds/bw_wcell.gds is a folder, not a GDS file"

[[case]]
name = "gds_missing"
run = "lef sky130"
file = "build/sky130/gds/bw_wcell.gds"
damage = "missing"
exit = 2
says = "build/sky130/gds/bw_wcell.gds is missing: run bodweigh build sky130 or make first"

[[case]]
name = "netlist_a_folder"
run = "lef sg13g2"
file = "build/sg13g2/spice/bw_mirror.spice"
damage = "folder"
exit = 2
says = "build/sg13g2/spice/bw_mirror.spice is a folder, not a netlist file"

[[case]]
name = "gds_with_a_second_top_cell"
run = "lef sg13g2"
file = "build/sg13g2/gds/bw_weight.gds"
damage = "second_top"
exit = 2
says = "build/sg13g2/gds/bw_weight.gds holds 2 top cells, not one"
