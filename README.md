# bodweigh

bodweigh sizes, netlists and lays out current-mode weighting cells built on the externally linear, internally nonlinear (ELIN) F-F^-1 model, on SKY130 (1.8 V devices) and IHP SG13G2 (1.2 V devices). Layouts are drawn with klayout.db from each kit's rule table in `bodweigh/kits/`, and netlists are written by a separate code path from the same sizing data.

## Set-up

Two commands, run from a fresh clone:

| command | what it does |
|---|---|
| `make` | makes a virtual environment in `.venv`, installs the Python dependencies (numpy, scipy, klayout, pytest) and builds the GDS and SPICE netlist of every cell of every kit into `build/` |
| `make test` | runs the unit tests and the bench cross-checks with pytest |

The flow needs these tools on the machine, where they are used as installed: the `signoff` command, ngspice, Magic, Netgen and KLayout, with the SKY130 PDK under `$PDK_ROOT`.

## Sign-off

Sign-off is the machine's `signoff` command, which the project needs and does not provide. Each block and kit has a configuration in `signoff/`, which includes the locked specification file of the same name, and CI runs `signoff run signoff/NAME.toml` whole on what `make` has just built. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which CI prints after each run.

| configuration | cell | bench |
|---|---|---|
| `signoff/mirror_sky130.toml` | bw_mirror | `benches/mirror_dc.sp` (dc.model_error_pct) |
| `signoff/mirror_sg13g2.toml` | bw_mirror | `benches/mirror_dc.sp` (dc.model_error_pct) |

The specification asks for LVS with netgen on SKY130 and with the kit's own KLayout LVS deck on SG13G2. The `signoff` command runs Magic extraction and netgen on both kits, so the SG13G2 layouts are compared by Magic and netgen and not by the KLayout deck. The KLayout LVS deck is not run by the project either.

## Cells

| cell | kit | circuit |
|---|---|---|
| bw_mirror | SKY130, SG13G2 | NMOS beta-ratio mirror, diode MI of 2 units feeding MO of 4 units, placed BABBAB with a dummy at each row end inside a P+ substrate ring tied to VSS |

Both kits are drawn by the same generator from their rule tables. The mirror's unit is W = 2 um, L = 2 um on SKY130 and W = 2 um, L = 1 um on SG13G2 (`bodweigh/blocks.toml`) until the sizer writes its own sizing. Its ports are IIN, IOUT and VSS, labelled on metal in the top cell.

On SG13G2 the mirror misses its model error row (13.2 % at ff_cold_high in the signoff run of mirror_sg13g2), because the prediction still takes beta from the drawn W/L alone and the L = 1 um unit has a large drain conductance. The row stays in `signoff/pending` until the fits add the drain term.

## Commands

| command | result |
|---|---|
| `python3 -m bodweigh build KIT` | `build/KIT/sizing.json`, `build/KIT/spice/CELL.spice` and `build/KIT/gds/CELL.gds` |
| `python3 -m bodweigh predict KIT mirror --corner C` | the tool's mirror gain at a corner |
