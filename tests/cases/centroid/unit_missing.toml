# the first unit of MA left out
base = "wcell.toml"
expect = "off"
says = "MA has 3 units and its partner MB 4"
drop = ["MA"]
