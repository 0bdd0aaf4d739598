# Each case names a netlist given to bodweigh settle sky130 --extracted, which must be refused before any run with
# one line on stderr that holds says. file is a file of this folder, missing names no file, folder makes a folder,
# random is that many bytes from a generator seeded with seed, and zero_byte puts a zero byte into the schematic
# bw_weight.

[[case]]
name = "missing"
missing = "no_such.spice"
says = "--extracted no_such.spice is missing"

[[case]]
name = "folder"
folder = "netlists"
says = "--extracted netlists is a folder, not a netlist of bw_weight"

[[case]]
name = "empty_name"
empty_name = true
says = "--extracted . is a folder, not a netlist of bw_weight"

[[case]]
name = "empty"
file = "empty.spice"
says = "empty.spice is empty"

[[case]]
name = "blank_lines"
file = "blank.spice"
says = "blank.spice is empty"

[[case]]
name = "random_bytes"
random = 4096
seed = 7
says = "random.spice is not a text file: byte"

[[case]]
name = "zero_byte"
zero_byte = true
says = "zero.spice is not a text file: it holds a zero byte"

[[case]]
name = "another_cell"
file = "mux_only.spice"
says = "mux_only.spice holds no one .subckt bw_weight"

[[case]]
name = "bw_weight_twice"
file = "twice.spice"
says = "twice.spice holds no one .subckt bw_weight"

[[case]]
name = "ports_swapped"
file = "ports_swapped.spice"
says = "ports_swapped.spice: .subckt bw_weight has the ports IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N S0 S1 W1 W0"

[[case]]
name = "port_missing"
file = "port_missing.spice"
says = "port_missing.spice: .subckt bw_weight has the ports"

[[case]]
name = "stray_continuation"
file = "stray_continuation.spice"
says = "stray_continuation.spice line 1 continues no line"
