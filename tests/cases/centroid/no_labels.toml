# the cell without its port labels
base = "wcell.toml"
expect = "error"
says = "bw_wcell carries no port label"
ports = []
