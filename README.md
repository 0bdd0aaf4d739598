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

## Cells

| cell | kit | circuit |
|---|---|---|
| bw_mirror | SKY130 | NMOS beta-ratio mirror, diode MI of 2 units feeding MO of 4 units, placed BABBAB with a dummy at each row end inside a P+ substrate ring tied to VSS |

The mirror's unit is W = 2 um, L = 2 um (`bodweigh/blocks.toml`) until the sizer writes its own sizing. Its ports are IIN, IOUT and VSS, labelled on metal in the top cell.

## Commands

| command | result |
|---|---|
| `python3 -m bodweigh build KIT` | `build/KIT/sizing.json`, `build/KIT/spice/CELL.spice` and `build/KIT/gds/CELL.gds` |
| `python3 -m bodweigh predict KIT mirror --corner C` | the tool's mirror gain at a corner |
