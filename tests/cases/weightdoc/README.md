# Settling records of the datasheet tests

These files are made up in the shape that `bodweigh settle` writes to `build/KIT/settle.json`, each corner with its
settling times and the peak excursion of each edge under `peak_pct`, for the tests of the settling table in
test_weightdoc. Their figures come from no run.

`away.json` is a copy of `build/sg13g2/va/away.json` as `bodweigh vamodel sg13g2 --compare` wrote it in one run, the
model beside the extracted netlist at the corners other than tt.
