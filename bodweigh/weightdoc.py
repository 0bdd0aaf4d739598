import csv
import json
import math
import sys
import tomllib
from pathlib import Path

from . import cells, files, gates, window, wiring
from . import kit as kits
from .circuit import CircuitError
from .weight import ModelError
from .layout import wcell as wcell_layout
from .layout.canvas import LayoutError

DESIGN = [
    "# bw_wcell", "",
    "bw_wcell scales a differential input current by one of four weights, 1/4, 1/2, 1 and 2, chosen by W1 and W0. "
    "Its input pair MA/MB is the F^-1 half of the ELIN cell. Each side is 8 diode-connected units on the common "
    "source node SI, which sits on 8 diode-connected tail units MT1. The output units share the gates of the pair "
    "and form four slices of 2, 2, 4 and 8 units a side, each slice on its own source node and tail. Every slice is "
    "biased at all times, and PMOS steering switches send its drains either to OUTP and OUTN or to VDD. A change of "
    "weight thus moves current between the outputs and the supply while every slice keeps its bias. Slice 0 is "
    "always on the outputs.", "",
    "bw_weight puts bw_mux4 in front of the cell. Its 8 transmission gates join one of four input line pairs to INP "
    "and INN, chosen by S1 and S0.", "",
    "| W1 | W0 | weight | slices on the outputs | output units a side |", "|---|---|---|---|---|",
    "| 0 | 0 | 1/4 | 0 | 2 |", "| 0 | 1 | 1/2 | 0 and 1 | 4 |", "| 1 | 0 | 1 | 0, 1 and 2 | 8 |",
    "| 1 | 1 | 2 | 0 to 3 | 16 |", "",
]

PORTS = [
    "## Ports", "",
    "| cell | port | direction | function |", "|---|---|---|---|",
    "| bw_wcell | INP | input | positive input current, into the diode side of MA |",
    "| bw_wcell | INN | input | negative input current, into the diode side of MB |",
    "| bw_wcell | W0, W1 | input | weight code, high at VDD |",
    "| bw_wcell | OUTP | output | positive output current, sunk from the load |",
    "| bw_wcell | OUTN | output | negative output current, sunk from the load |",
    "| bw_wcell | VDD | supply | supply of the switches and the decoder |",
    "| bw_wcell | VSS | ground | sources of the tails and the substrate |",
    "| bw_weight | IN0P to IN3N | input | four input line pairs, P and N of each |",
    "| bw_weight | S0, S1 | input | select code of the line pair, high at VDD |",
    "| bw_weight | W0, W1, OUTP, OUTN, VDD, VSS | as bw_wcell | joined to the cell |", "",
]


def _run(name):
    return f"`bodweigh window {name}` on the schematic netlists, written by make into `build/{name}/window.json`"


def _window_section(windows):
    lines = [
        "## Output window", "",
        "The load must hold OUTP and OUTN inside the output window. Below it the PMOS steering switches stop "
        "conducting and the output units run out of drain voltage, so the gain falls away from the weight. One "
        "window serves every corner of a kit.", "",
        "| kit | window (V) | VDD of the corners (V) | worst gain error at the low end (%) | "
        "worst gain error at the high end (%) | least line headroom (V) |", "|---|---|---|---|---|---|"]
    for name, data in windows.items():
        low, high = data["window"]
        corners = data["corners"].values()
        supplies = sorted({corner["vdd"] for corner in corners})
        ends = [max(max(corner[end]["weight_error_pct"], corner[end]["select_error_pct"]) for corner in corners)
                for end in window.ENDS]
        headroom = min(corner[end]["line_headroom_v"] for corner in corners for end in window.ENDS)
        lines.append(f"| {name.upper()} | {low:.3f} to {high:.3f} | {supplies[0]:g} to {supplies[-1]:g} | "
                     f"{ends[0]:.2f} | {ends[1]:.2f} | {headroom:.3f} |")

    first = next(iter(windows.values()))
    lines += [
        "", "The window comes from simulation and not from an estimate of V_DSAT. `bodweigh window KIT` runs the dc "
        "bench `benches/weight_dc.sp` on the schematic netlists of bw_weight at every corner of the kit, the locked "
        "corners and the crossings alike. The bench holds both outputs at one voltage, stepped from 0.4 V to 50 mV "
        "below VDD in 25 mV steps. At each step it sweeps the input over plus and minus half the tail current on "
        "each side and fits the gain of every weight on line 0 and of weight 1 on lines 1 to 3. The gain error is "
        "the distance of that gain from its weight.", "",
        f"The low end of the window is the lowest step from which every step up to {first['width_v']:g} V higher "
        f"keeps every gain error within {first['target_pct']:g} % at every corner. The high end lies "
        f"{first['width_v']:g} V above it, so a window also has to fit under the sweep of the corners of low "
        "supply.", ""]
    return lines


def _figure_section(name, data):
    lines = [
        f"### {name.upper()}", "",
        f"These figures come from {_run(name)}.", "",
        "| corner | process | VDD (V) | temperature (C) | output (V) | weight error (%) | select error (%) | "
        "nonlinearity (%) | supply (uA) | line headroom (V) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, entry in data["corners"].items():
        for end, voltage in zip(window.ENDS, data["window"]):
            figures = entry[end]
            lines.append(f"| {corner} | {entry['process']} | {entry['vdd']:g} | {entry['temp']:g} | {voltage:.3f} | "
                         f"{figures['weight_error_pct']:.2f} | {figures['select_error_pct']:.2f} | "
                         f"{figures['nonlinearity_pct']:.3f} | {figures['supply_ua']:.2f} | "
                         f"{figures['line_headroom_v']:.3f} |")
    return lines + [""]


CELLS = ("bw_weight", "bw_wcell", "bw_mux4")
# the benches that hold the rows, each run again on the schematics by make doc where the kit is drawn
BENCHES = ("dc", "ac", "mux", "mc")
NETS = ("INP", "INN", "OUTP", "OUTN")
HAND_CORNER = "tt"


def read_rows(path, netlist):
    """{row: {corner: value}} from the values.csv that a signoff run leaves, every line of the netlist given
    ("layout" or "schematic"); a missing or garbled file is an error."""
    try:
        lines = Path(path).read_text().strip().split("\n")
    except OSError:
        raise window.WindowError(f"{path} is missing: run signoff on the weight configurations first") from None
    table = list(csv.reader(lines))
    if not table or table[0][:5] != ["row", "where", "value", "unit", "netlist"]:
        raise window.WindowError(f"{path} has no header row,where,value,unit,netlist")
    rows = {}
    for fields in table[1:]:
        try:
            value = float(fields[2])
        except (IndexError, ValueError):
            raise window.WindowError(f"{path}: the line {','.join(fields)!r} holds no value") from None
        if not math.isfinite(value):
            raise window.WindowError(f"{path}: the line {','.join(fields)!r} holds no finite value")
        if fields[4:5] != [netlist]:
            raise window.WindowError(f"{path}: the line {','.join(fields)!r} is not of the {netlist} netlists")
        # the Monte Carlo row names its corner with the statistic, as "tt, sigma/mean of 30 samples"
        rows.setdefault(fields[0], {})[fields[1].split(",")[0]] = value
    return rows


def read_schematic_rows(config, name):
    """The rows of the schematic runs of each bench, merged."""
    rows = {}
    for bench in BENCHES:
        path = Path("build") / "signoff" / f"weight_{name}.sim.{bench}" / "spec" / "values.csv"
        if not path.is_file():
            raise window.WindowError(f"{path} is missing: run signoff sim {config} {bench} --schematic")
        for row, values in read_rows(path, "schematic").items():
            rows.setdefault(row, {}).update(values)
    return rows


def drawn_cells(config):
    """The cells that a weight configuration gives a layout."""
    try:
        data = tomllib.loads(Path(config).read_text())
        return [cell["name"] for cell in data["cell"] if cell.get("layout")]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise window.WindowError(f"{config} gives no list of cells: {error!r}") from None


ROWS = [("gain_error", "gain error, worst weight and select code at both window ends", "%", max),
        ("nonlinearity", "nonlinearity at weight 1", "% of full scale", max),
        ("supply_current", "supply current at weight 2", "uA", max),
        ("bandwidth", "-3 dB bandwidth at weight 1", "MHz", min),
        ("gain_sigma", "Monte Carlo sigma/mean of the gain at weight 1, 30 samples at tt", "fraction", max),
        ("model_error", "predicted gain against the bench, worst weight", "%", max),
        ("line_headroom", "line headroom at +0.5 I_T1", "V", min),
        ("mux_leakage", "mux off leakage (stretch)", "nA", max),
        ("mux_on_resistance", "mux on-resistance (stretch)", "kOhm", max)]
MUX_ROWS = ("mux_leakage", "mux_on_resistance")


def _columns(results, schematic):
    """(heading, rows) for each figure set: the extracted and the schematic ones of a drawn kit, the schematic ones
    of any other."""
    columns = []
    for name, rows in results.items():
        if name in schematic:
            columns += [(f"{name.upper()} extracted", rows), (f"{name.upper()} schematic", schematic[name])]
        else:
            columns.append((f"{name.upper()} schematic", rows))
    return columns


def _worst(values, pick):
    where = pick(values, key=values.get)
    return f"{values[where]:.4g} ({where})"


def _pairs(name, row, results, schematic):
    """The figure of each corner of a row, the extracted one then the schematic one where the kit is drawn."""
    values = results[name].get(row, {})
    if name not in schematic:
        return {corner: f"{value:.4g}" for corner, value in values.items()}
    other = schematic[name].get(row, {})
    missing = sorted(set(values) ^ set(other))
    if missing:
        raise window.WindowError(f"the {row} row of {name} has no extracted and schematic pair at {', '.join(missing)}")
    return {corner: f"{value:.4g} / {other[corner]:.4g}" for corner, value in values.items()}


def _corner_table(name, rows, results, schematic):
    corners = list(results[name].get("gain_error", {}))
    lines = ["| row | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for row, label, unit, _ in ROWS:
        if row in rows:
            pairs = _pairs(name, row, results, schematic)
            lines.append(f"| {label} ({unit}) | " + " | ".join(pairs.get(corner, "-") for corner in corners) + " |")
    return lines + [""]


def _rows_section(results, schematic=None):
    schematic = schematic or {}
    lines = ["## Rows of the specification", ""]
    for name in results:
        config = f"signoff/weight_{name}.toml"
        if name in schematic:
            lines.append(
                f"On {name.upper()} the extracted figures come from `signoff run {config}`, which simulates every "
                "bench on the netlists it extracts from the layouts. The schematic figures come from "
                f"`signoff sim {config} BENCH --schematic` for the {', '.join(BENCHES[:-1])} and {BENCHES[-1]} "
                "benches, which `make doc` runs.")
        else:
            lines.append(f"{name.upper()} is not drawn, so `signoff run {config}` judges its rows on the schematic "
                         "netlists.")
        lines.append("")
    columns = _columns(results, schematic)
    lines += ["Every row is simulated at the five locked corners, and the Monte Carlo row at tt only. The first "
              "table gives the worst figure over the corners and, in brackets, where it occurred.", "",
              "| row | unit | " + " | ".join(heading for heading, _ in columns) + " |",
              "|---|---|" + "---|" * len(columns)]
    for row, label, unit, pick in ROWS:
        cells = [_worst(rows[row], pick) if rows.get(row) else "not run" for _, rows in columns]
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    lines.append("")
    for name in results:
        drawn = name in schematic
        lines += [f"### {name.upper()} by corner", ""]
        if drawn:
            lines += ["Each entry gives the extracted figure and then the schematic one.", ""]
        lines += _corner_table(name, [row for row, *_ in ROWS if row not in MUX_ROWS], results, schematic)
    return lines


def _mux_section(results, schematic, bounds):
    schematic = schematic or {}
    lines = ["## Multiplexer", "",
             "The off leakage and on-resistance of bw_mux4 are stretch rows, so they are printed and gate nothing. "
             "The leakage is the larger current that the unselected lines drive into an input node when they are "
             "held at either rail, and the on-resistance that of the worse selected gate about the node's voltage."]
    for name in results:
        values = results[name].get("mux_on_resistance", {})
        bound = bounds.get(name)
        if values and bound is not None:
            over = [corner for corner, value in values.items() if value > bound]
            kind = "extracted" if name in schematic else "schematic"
            lines[-1] += (f" On {name.upper()} the {kind} on-resistance exceeds the row's {bound:g} kOhm at "
                          f"{len(over)} of {len(values)} corners.")
    lines.append("")
    for name in results:
        if name in schematic:
            lines += [f"### {name.upper()}", "", "Each entry gives the extracted figure and then the schematic one.",
                      ""]
        else:
            lines += [f"### {name.upper()}", ""]
        lines += _corner_table(name, MUX_ROWS, results, schematic)
    return lines


def _sizer_section(schematic, sizings):
    lines = ["## Against the sizer", "",
             "The sizer's figures come from its dc model and tables (`bodweigh size`), and the measured ones from the "
             "schematic figures of the rows above, so that both leave the wiring out.", "",
             "| kit | figure | sizer | measured |", "|---|---|---|---|"]
    ratios = {}
    for name, rows in schematic.items():
        predicted = sizings[name]["predicted"]
        corners = predicted["corners"]
        bandwidths = rows.get("bandwidth", {})
        shared = [corner for corner in bandwidths if corner in corners]
        if shared:
            ratios[name] = [bandwidths[corner] / corners[corner]["bandwidth_mhz"] for corner in shared]
        pairs = [
            ("gain sigma at weight 1 (%)", f"{predicted['gain_sigma_pct']:.2f}",
             f"{max(rows['gain_sigma'].values()) * 100:.2f}" if rows.get("gain_sigma") else "not run"),
            ("least bandwidth (MHz)", f"{min(corner['bandwidth_mhz'] for corner in corners.values()):.1f}",
             f"{min(bandwidths.values()):.1f}" if bandwidths else "not run"),
            ("least line headroom (V)", f"{min(corner['headroom_v'] for corner in corners.values()):.3f}",
             f"{min(rows['line_headroom'].values()):.3f}" if rows.get("line_headroom") else "not run"),
            ("worst gain error (%)", f"{max(max(corner['systematic_error_pct']) for corner in corners.values()):.2f}",
             f"{max(rows['gain_error'].values()):.2f}" if rows.get("gain_error") else "not run")]
        lines += [f"| {name.upper()} | {figure} | {sizer} | {measured} |" for figure, sizer, measured in pairs]
    spread = " and ".join(f"{min(values):.2f} to {max(values):.2f} times the sizer's on {name.upper()}"
                          for name, values in ratios.items())
    lines += ["", "The sizer's gain error is that of its model window without the switches, at every corner and "
              "crossing, while the bench holds the outputs at the simulated window. The sizer's bandwidth takes the "
              f"input node alone, and the schematic bench reads {spread} at the signoff corners. The least headroom "
              "of the sizer is at the crossing ss_cold_low, which the signoff corners do not include.", ""]
    return lines


def _settling_section(settling):
    lines = ["## Settling after a code change", "",
             "`benches/weight_tran.sp` holds the input at +0.5 I_T1 and the outputs at the middle of the window, and "
             "steps the weight code from 10 to 11 and back with 2 ns edges. The settling time runs from the middle of "
             "the edge to the last moment the differential output lies more than 1 % of the step from its final "
             "value. The figures come from `bodweigh settle KIT` on the schematic netlists, run by `make doc`.", "",
             "| corner | " + " | ".join(f"{name.upper()} up (ns) | {name.upper()} down (ns)" for name in settling)
             + " |", "|---|" + "---|---|" * len(settling)]
    corners = next(iter(settling.values()))["corners"]
    for corner in corners:
        cells = []
        for data in settling.values():
            entry = data["corners"].get(corner)
            if entry is None:
                raise window.WindowError(f"the settling of {data['kit']} holds no corner {corner}")
            cells += [f"{entry['settle_up_ns']:.1f}", f"{entry['settle_down_ns']:.1f}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines + ["", "The output overshoots after the up step and comes back above its final value after the down "
                    "step, near 1 % of the step about 50 ns after the edge, so the down figure lands either near 15 "
                    "ns or near 53 ns depending on whether that return clears 1 %.", ""]


def row_bound(path, name, side="max"):
    """The bound of a row in a weight configuration's limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
        (row,) = [row for row in data["spec"] if row["name"] == name]
        return float(row[side])
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError, TypeError) as error:
        raise window.WindowError(f"{path} gives no {name} row with a {side}: {error}") from None


def area_limit(path):
    """The bound of the area row in a weight configuration's limits file, in um2."""
    return row_bound(path, "area")


def _drawings(sizes):
    """{cell: (its drawing, its description)} of the three cells, from the table of blocks."""
    found = {}
    for entry in (cells.BLOCKS[name] for name in ("weight", "wcell", "mux4")):
        block = entry.describe(sizes)
        found[block.cell] = (entry.draw, block)
    return found


def read_layout(kit, build, report, limits):
    """The drawings' figures of the three cells on a kit: each is drawn again from sizing.json, and its bounding box
    is held within 1 % of the area that the last signoff run measured on the GDS that make wrote."""
    sizes = json.loads((Path(build) / "sizing.json").read_text())["blocks"]
    try:
        data = json.loads(Path(report).read_text())
        measured = {cell: data["figures"][f"{cell}.area_um2"] for cell in CELLS}
        checks = {cell: {check: next(item for item in data["checks"][check]["items"] if item["name"] == cell)
                         for check in ("drc", "lvs", "pex")} for cell in CELLS}
        results = {cell: {check: f"{item['status']}, {item['text']}" for check, item in found.items()}
                   for cell, found in checks.items()}
    except (OSError, ValueError, KeyError, TypeError, StopIteration) as error:
        raise window.WindowError(f"{report} gives no area, DRC, LVS and extraction of every cell: {error!r}") from None
    found = {}
    for cell, (draw, block) in _drawings(sizes).items():
        board = draw(kit, block)
        if board is None:
            raise window.WindowError(f"{kit.name} has layouts in its weight configuration, but {cell} is not drawn on it")
        if not files.finite(measured[cell]) or measured[cell] <= 0:
            raise window.WindowError(f"{report} gives {measured[cell]!r} as the area of {cell}")
        drawn = sum(board.areas.values())
        if abs(drawn - measured[cell]) > 0.01 * measured[cell]:
            raise window.WindowError(f"{cell} is {drawn:.1f} um2 as drawn now but {measured[cell]:.1f} um2 in {report}: "
                                     "run make and signoff again")
        found[cell] = {"areas": board.areas, "drawn_um2": drawn, "signoff_um2": measured[cell],
                       "gate_um2": wcell_layout.gate_area(block.flattened() if cell == "bw_weight" else block),
                       "checks": results[cell]}
    return {"cells": found, "limit_um2": area_limit(limits), "report": str(report)}


def _joined_text(found, drawn):
    """How bw_weight's drawn area compares with bw_wcell and bw_mux4 drawn apart."""
    apart = found["bw_wcell"]["drawn_um2"] + found["bw_mux4"]["drawn_um2"]
    if apart >= drawn:
        return (f"It is {apart - drawn:.0f} um2 less than bw_wcell and bw_mux4 drawn apart, mostly because the mux "
                "shares the cell's rings.")
    return (f"It is {drawn - apart:.0f} um2 more than bw_wcell and bw_mux4 drawn apart, because the mux's rows and "
            "their channels add height across the full width of the cell's array.")


def _layout_section(layouts):
    lines = [
        "## Layout", "",
        "bw_weight is drawn as one layout by `bodweigh build` from its description and `sizing.json`. The matched "
        "units of bw_wcell stand in one point-symmetric array: two tail rows and a pair row, and above them the same "
        "three rows turned through 180 degrees about the array's centre, with a dummy at each end of every row and a "
        "dummy row below and above the array. A substrate ring holds the array and one row of NMOS above it, the "
        "cell's decoder followed by the mux's transmission gates and decoder, with tap strips across the array's "
        "centre, between its tail rows and below the NMOS row. The N-well ring above it holds two PMOS rows. The "
        "lower one contains the mux's gates and decoder, and the upper one the steering switches followed by the "
        "cell's decoder. Metal 2 tracks run in the channels "
        "between rows and over the rows, where they meet the source and drain strips, and metal 3 spines join each "
        "net's tracks.", "",
        "bw_wcell and bw_mux4 are also drawn alone, each with its own substrate and N-well rings, and are checked "
        "like bw_weight.", "",
        "Where the pair units are self-cascode composites (SG13G2), each unit is drawn as its bottom and top devices "
        "side by side in the pair row, their middle columns joined by a metal 1 strap. Neighbouring units alternate "
        "the order, so that they share their drain or source columns, and the turned rows align their fingers' tops "
        "so that they stay the point image of the rows below the centre. bw_cascode2 holds two such units between "
        "two dummies as the test cell of this drawing.", ""]
    for name, layout in layouts.items():
        found, limit = layout["cells"], layout["limit_um2"]
        whole = found["bw_weight"]
        drawn = whole["drawn_um2"]
        lines += [
            f"### {name.upper()}", "",
            f"The checks and measured areas are those of `signoff run signoff/weight_{name}.toml`, and the drawn "
            "areas are those of the drawing that `bodweigh build` makes from the same sizing. Each drawn area must lie "
            "within 1 % of the measured one.", "",
            "| cell | DRC | LVS | extraction | drawn (um2) | measured (um2) | gate area (um2) |",
            "|---|---|---|---|---|---|---|"]
        for cell, entry in found.items():
            checks = entry["checks"]
            lines.append(f"| {cell} | {checks['drc']} | {checks['lvs']} | {checks['pex']} | "
                         f"{entry['drawn_um2']:.1f} | {entry['signoff_um2']:.1f} | {entry['gate_um2']:.1f} |")
        if whole["signoff_um2"] <= limit:
            share = (f"bw_weight takes {whole['signoff_um2']:.0f} um2 of the {limit:.0f} um2 that the area row "
                     f"allows, leaving {limit - whole['signoff_um2']:.0f} um2.")
        else:
            share = (f"bw_weight measures {whole['signoff_um2']:.0f} um2, {whole['signoff_um2'] - limit:.0f} um2 over "
                     f"the {limit:.0f} um2 that the area row allows, so that row is open.")
        lines += [
            "", f"{share} Its drawn area is {drawn / whole['gate_um2']:.2f} times "
            f"the gate area (w l summed over the description, dummies left out). {_joined_text(found, drawn)}", "",
            "| where the area of bw_weight goes | um2 | share |", "|---|---|---|"]
        for part, value in whole["areas"].items():
            lines.append(f"| {part} | {value:.0f} | {100 * value / drawn:.1f} % |")
        lines += [""]
    lines += ["Each row's band, from its lowest to its highest shape, is shared among its fingers by the width each "
              "takes. The band beside a row that is narrower than its ring, and the ring beside a narrower region, "
              "count as space beside narrower rows. The routing channels are the bands between rows, less the tap "
              "strips.", ""]
    return lines


LVS_CELLS = ("bw_cascode2", "bw_wcell", "bw_mux4", "bw_weight")


def read_klayout_lvs(kit, path):
    """The verdicts of the kit's KLayout LVS deck on the weight cells, from the lvs.json that make wrote; a missing
    or garbled file, another kit's or one without a weight cell is an error."""
    data = files.read_json(path, window.WindowError, f"run make, which runs bodweigh lvs {kit.name}")
    if not isinstance(data, dict) or data.get("kit") != kit.name or not isinstance(data.get("cells"), dict):
        raise window.WindowError(f"{path} is not the KLayout LVS record of {kit.name}")
    found = {}
    for cell in LVS_CELLS:
        entry = data["cells"].get(cell)
        if cell == "bw_cascode2" and entry is None:
            continue
        try:
            found[cell] = {"verdict": entry["verdict"], "layout": (entry["layout"]["devices"], entry["layout"]["nets"]),
                           "schematic": (entry["schematic"]["devices"], entry["schematic"]["nets"]),
                           "dummies": entry["dummies_left_out"]}
        except (TypeError, KeyError):
            raise window.WindowError(f"{path} holds no complete verdict of {cell}") from None
        if found[cell]["verdict"] not in ("match", "mismatch"):
            raise window.WindowError(f"{path} gives {cell} the verdict {found[cell]['verdict']!r}")
    return {"deck": data.get("deck", ""), "klayout": data.get("klayout", ""), "cells": found}


def _klayout_lvs_section(records):
    lines = [
        "## LVS with the kit's KLayout deck", "",
        "signoff compares every layout with Magic and netgen. Where the kit has its own KLayout LVS deck, `make` runs "
        "it too (`bodweigh lvs KIT`), on a copy of each netlist with the kit's transistors as M elements and the "
        "dummies left out, since the deck drops shorted devices from the layout alone. The deck merges parallel "
        "devices before it compares, so its counts are lower than netgen's. A cell that the deck does not match "
        "fails `make`.", ""]
    for name, record in records.items():
        lines += [f"### {name.upper()}", "",
                  f"The deck is `{record['deck']}`, run by KLayout {record['klayout']}.", "",
                  "| cell | verdict | layout devices and nets | schematic devices and nets | dummies left out |",
                  "|---|---|---|---|---|"]
        for cell, entry in record["cells"].items():
            lines.append(f"| {cell} | {entry['verdict']} | {entry['layout'][0]} and {entry['layout'][1]} | "
                         f"{entry['schematic'][0]} and {entry['schematic'][1]} | {entry['dummies']} |")
        lines.append("")
    return lines


def read_wiring(folder):
    """{cell: {net: F}} of the inputs and outputs in the run's extracted netlists of bw_weight and bw_wcell; an
    error where INP and INN differ by more than wiring.BALANCE."""
    found = {}
    for cell in CELLS[:2]:
        path = Path(folder) / f"{cell}.spice"
        nets = wiring.capacitances(path, NETS)
        problem = wiring.balance_problem(path, nets)
        if problem:
            raise window.WindowError(problem)
        found[cell] = nets
    return found


def _wiring_section(wirings):
    lines = ["## Wiring after extraction", "",
             "The wiring capacitance of a net is the sum of every capacitor in the extracted netlist that touches it, "
             "to ground or to another net. INP and INN must carry the same wiring within "
             f"{100 * wiring.BALANCE:.0f} % of the smaller, because a difference unbalances the poles of the two input "
             "nodes.", "",
             "| kit | cell | INP (fF) | INN (fF) | OUTP (fF) | OUTN (fF) | INP against INN |",
             "|---|---|---|---|---|---|---|"]
    for name, found in wirings.items():
        for cell, nets in found.items():
            lines.append(f"| {name.upper()} | {cell} | " + " | ".join(f"{nets[net] * 1e15:.1f}" for net in NETS)
                         + f" | {100 * wiring.imbalance(nets['INP'], nets['INN']):.1f} % |")
    lines += ["", "The netlists are those that `signoff run signoff/weight_KIT.toml` extracted and simulated, in "
              "`build/signoff/weight_KIT/netlists/`.", ""]
    return lines


def hand_figures(kit, build, wires, folder):
    """gm, gate capacitance and the hand bandwidth without and with the INP wiring of bw_weight, at HAND_CORNER."""
    conductance, gate_capacitance = gates.input_node(kit, build, HAND_CORNER, folder)
    line = wires["bw_weight"]["INP"]
    return {"gm": conductance, "gates": gate_capacitance, "wiring": line,
            "bare_mhz": gates.hand_bandwidth(conductance, gate_capacitance),
            "wired_mhz": gates.hand_bandwidth(conductance, gate_capacitance, line)}


def _bandwidth_section(hands, results, schematic):
    lines = ["## Bandwidth by hand", "",
             "The hand figure takes the bandwidth as the pole of an input node. Its conductance is the gm of the 8 input units of one "
             "side at half the tail current, from the fitted model of `bodweigh fit`. Its capacitance is the "
             f"{gates.LINE_CAPACITANCE * 1e15:.0f} fF of the bench's line, the gates of the 24 units on the node "
             "(8 input units and 16 output units), simulated in saturation at their bias, and the extracted wiring of "
             "INP in bw_weight. The test suite holds the extracted bench at tt within 30 % of the hand figure with "
             "wiring.", "",
             "| figure at " + HAND_CORNER + " | " + " | ".join(name.upper() for name in hands) + " |",
             "|---|" + "---|" * len(hands)]
    columns = list(hands)

    def row(label, text):
        lines.append(f"| {label} | " + " | ".join(text(name) for name in columns) + " |")

    row("gm (uS)", lambda name: f"{hands[name]['gm'] * 1e6:.2f}")
    row("gates on the node (fF)", lambda name: f"{hands[name]['gates'] * 1e15:.1f}")
    row("INP wiring (fF)", lambda name: f"{hands[name]['wiring'] * 1e15:.1f}")
    row("by hand without wiring (MHz)", lambda name: f"{hands[name]['bare_mhz']:.2f}")
    row("by hand with wiring (MHz)", lambda name: f"{hands[name]['wired_mhz']:.2f}")
    row("schematic bench (MHz)", lambda name: f"{schematic[name]['bandwidth'][HAND_CORNER]:.2f}")
    row("extracted bench (MHz)", lambda name: f"{results[name]['bandwidth'][HAND_CORNER]:.2f}")
    row("extracted against the hand figure with wiring",
        lambda name: f"{results[name]['bandwidth'][HAND_CORNER] / hands[name]['wired_mhz']:.2f}")
    lines += ["", "The bench figures at tt are those of the rows above.", ""]
    return lines


def write(windows, folder, results=None, sizings=None, settling=None, layouts=None, schematic=None, wirings=None,
          hands=None, bounds=None, klayout_lvs=None):
    """folder/bw_wcell.md from {kit name: the data of its window.json}, and where given the rows of the last signoff
    runs ({kit name: read_rows}), the schematic rows of the drawn kits, the sizings ({kit name: the wcell entry of
    sizing.json}), the layouts, the wiring and the hand figures of the drawn kits."""
    if not windows:
        raise window.WindowError("no kit's window was given for the datasheet")
    for name, data in windows.items():
        names = [corner["name"] for corner in kits.load(name).corners]
        problem = window.data_problem(data, name, names)
        if problem:
            raise window.WindowError(f"the window of {name} {problem}")
    schematic = schematic or {}
    layouts = layouts or {}

    sources = " and ".join(f"`build/{name}/window.json`" for name in windows)
    note = f"This page is generated by `python -m bodweigh.weightdoc`, which `make doc` runs, from {sources}"
    if results:
        note += (", from the last `signoff run` of each weight configuration and, for the drawn kits, from the "
                 "schematic runs of `signoff sim`")
    lines = DESIGN + [note + ".", ""] + PORTS + _window_section(windows)
    lines += [
        "## DC figures", "",
        "Each table gives the dc figures at both ends of the window at every corner. The weight error is the worst "
        "gain error over the four weights on line 0, and the select error the worst over the four select codes at "
        "weight 1. The nonlinearity is the largest departure of weight 1 from its fitted line, in % of 5 uA. The "
        "supply is the current the cell sinks at zero signal with weight 2, through its inputs, outputs and VDD "
        "together. The line headroom is VDD less the highest input line voltage of any run, which is what is left "
        "for the source that drives the lines.", ""]
    for name, data in windows.items():
        lines += _figure_section(name, data)
    if results:
        lines += _rows_section(results, schematic)
        lines += _mux_section(results, schematic, bounds or {})
    if results and sizings:
        lines += _sizer_section({name: schematic.get(name, rows) for name, rows in results.items()}, sizings)
    if hands:
        lines += _bandwidth_section(hands, results, schematic)
    if wirings:
        lines += _wiring_section(wirings)
    if settling:
        lines += _settling_section(settling)
    if layouts:
        lines += _layout_section(layouts)
    if klayout_lvs:
        lines += _klayout_lvs_section(klayout_lvs)
    lines += _not_run(windows, layouts)
    return files.write_text(Path(folder) / "bw_wcell.md", "\n".join(lines))


def _not_run(windows, layouts):
    drawn = [name.upper() for name in windows if name in layouts]
    bare = [name.upper() for name in windows if name not in layouts]
    lines = ["## Not run yet", ""]
    text = ("The output window, the dc figures and the settling times come from the schematic netlists on every "
            "kit, because `bodweigh window` and `bodweigh settle` simulate those alone.")
    if drawn:
        text += (f" On {' and '.join(drawn)} every row of the specification is judged on the extracted netlists, "
                 "and the schematic figures beside them are for comparison.")
    if bare:
        text += (f" Nothing is drawn on {' and '.join(bare)}, so none of its cells is extracted, its area row is not "
                 "measured and every figure of it is of the schematic netlists.")
    return lines + [text, ""]


def main(argv=None):
    folder = Path((argv or sys.argv[1:] or ["doc"])[0])
    try:
        names = ("sky130", "sg13g2")
        windows = {name: window.read(Path("build") / name, kits.load(name)) for name in names}
        results, schematic, layouts, wirings, hands, bounds, klayout_lvs = {}, {}, {}, {}, {}, {}, {}
        for name in names:
            kit, build = kits.load(name), Path("build") / name
            config = Path("signoff") / f"weight_{name}.toml"
            run = Path("build") / "signoff" / f"weight_{name}"
            limits = Path("signoff") / f"weight_{name}.limits.toml"
            drawn = bool(drawn_cells(config))
            results[name] = read_rows(run / "spec" / "values.csv", "layout" if drawn else "schematic")
            bounds[name] = row_bound(limits, "mux_on_resistance")
            if drawn:
                schematic[name] = read_schematic_rows(config, name)
                layouts[name] = read_layout(kit, build, run / "report.json", limits)
                wirings[name] = read_wiring(run / "netlists")
                hands[name] = hand_figures(kit, build, wirings[name], build / "bandwidth")
                if kit.lvs_deck:
                    klayout_lvs[name] = read_klayout_lvs(kit, build / "lvs.json")
        sizings = {name: json.loads((Path("build") / name / "sizing.json").read_text())["blocks"]["wcell"]
                   for name in names}
        settling = {name: json.loads((Path("build") / name / "settle.json").read_text()) for name in names}
        write(windows, folder, results, sizings, settling, layouts, schematic, wirings, hands, bounds, klayout_lvs)
    except (window.WindowError, kits.KitError, LayoutError, CircuitError, wiring.WiringError, gates.GateError,
            ModelError, OSError, ValueError, KeyError) as error:
        print(f"bodweigh.weightdoc: {error}", file=sys.stderr)
        return 2
    print(f"bw_wcell datasheet in {folder / 'bw_wcell.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
