# the cell without its port labels
base = "wcell.toml"
expect = "error"
says = "the GDS carries no port label"
ports = []
