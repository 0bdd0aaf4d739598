# Cases of test_crossings

- `dc/` holds the tables that ngspice wrote in the dc run of `benches/crossing_dc.sp` at the SG13G2 crossing ss_cold_low (`build/sg13g2/crossings/runs/ss_cold_low/dc/`), copied unchanged. The run of `make crossings` that made `doc/crossings/sg13g2.json` wrote the same tables, byte for byte.
- `mux.out` holds the lines of the mux run at the same crossing that print its two figures, cut from that run's `mux.out`; `mux_garbled.out` prints a figure that is no number and `mux_missing.out` prints none.
- `one_crossing.json` is a study of SG13G2 with the one crossing ss_cold_low, for the reader, the document and the pending rows.
- `fit_square.json` is a written fit table of square-law devices for the hand headroom, and `netlist.spice` a written extracted netlist for the scaling of the wiring capacitance.
- `outputs.toml` lists the stops, failures and bad targets of `bodweigh crossings` and `python -m bodweigh.crossings` that must end with their exit status and one line on stderr and leave every earlier file as it was. Its comment names the keys. The earlier SG13G2 study of the checkout cases and the studies of the `study` cases are planted by test_crossings from `doc/crossings/KIT.json`.
