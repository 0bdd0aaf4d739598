# GDS paths that bodweigh centroid must name, each run in a copy of the builds

[[case]]
name = "built_gds_a_folder"
run = "centroid sky130"
file = "build/sky130/gds/bw_wcell.gds"
damage = "folder"
exit = 2
says = "build/sky130/gds/bw_wcell.gds is a folder, not a GDS file"

[[case]]
name = "built_gds_missing"
run = "centroid sg13g2"
file = "build/sg13g2/gds/bw_weight.gds"
damage = "missing"
exit = 2
says = "build/sg13g2/gds/bw_weight.gds is missing: run bodweigh build sg13g2 or make first"

[[case]]
name = "built_gds_with_a_second_top_cell"
run = "centroid sky130"
file = "build/sky130/gds/bw_mirror.gds"
damage = "second_top"
exit = 2
says = "build/sky130/gds/bw_mirror.gds holds 2 top cells, not one"

[[case]]
name = "given_gds_missing"
run = "centroid sky130 --gds elsewhere/bw_wcell.gds"
file = "elsewhere/bw_wcell.gds"
damage = "missing"
exit = 2
says = "elsewhere/bw_wcell.gds does not exist"

[[case]]
name = "given_gds_a_folder"
run = "centroid sky130 --gds elsewhere/bw_wcell.gds"
file = "elsewhere/bw_wcell.gds"
damage = "folder"
exit = 2
says = "elsewhere/bw_wcell.gds is a folder, not a GDS file"

[[case]]
name = "given_gds_without_labels"
run = "centroid sky130 --gds elsewhere/bw_wcell.gds"
file = "elsewhere/bw_wcell.gds"
source = "build/sky130/gds/bw_wcell.gds"
damage = "no_labels"
exit = 2
says = "elsewhere/bw_wcell.gds: bw_wcell carries no port label"
