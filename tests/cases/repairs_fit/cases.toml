# Each case runs one command in a copy of build/sky130, from the folder named by from (the copy's root unless given).
# It must end with exit 2 and one line on stderr that holds says, and leave every file of the copy as it was.

[[case]]
name = "doc_folder_read_only"
run = "fit sky130 --doc doc"
doc = "read_only"
says = "doc/fits_sky130.md can't be written or read: doc is not writable"

[[case]]
name = "doc_under_a_file"
run = "fit sky130 --doc notes/doc"
doc = "under_a_file"
says = "notes/doc/fits_sky130.md can't be written or read: a folder above it is a file"

[[case]]
name = "predict_from_a_subfolder"
run = "predict sky130 mirror --corner tt"
from = "doc"
says = "build/sky130/fit.json is missing: run bodweigh fit sky130 from the checkout's root"

[[case]]
name = "check_from_a_subfolder"
run = "check sky130"
from = "doc"
says = "build/sky130/fit.json is missing: run bodweigh fit sky130 from the checkout's root"
