# Settling records of the datasheet tests

These files are made up in the shape of `build/KIT/settle.json` with the peak excursion of each edge, for the tests
of the settling table in test_weightdoc. `settle.json` gives each edge its own entry with `settle_ns` and
`peak_pct`, and `settle_flat.json` keeps the settling times beside `peak_up_pct` and `peak_down_pct`. Their figures
come from no run.
