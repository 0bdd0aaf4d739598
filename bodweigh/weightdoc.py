import argparse
import csv
import dataclasses
import json
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, files, gates, spice, vamodel, weightbench, window, wiring
from . import kit as kits
from .circuit import CircuitError
from .weight import ModelError
from .layout import wcell as wcell_layout
from .layout.board import LayoutError

DESIGN = [
    "# bw_weight", "",
    "bw_weight selects one of four differential input line pairs with bw_mux4 and scales its current by one of "
    "four weights in bw_wcell. The mux's 8 transmission gates join the line pair chosen by S1 and S0 to the cell's "
    "inputs INP and INN.", "",
    "bw_wcell scales a differential input current by one of four weights, 1/4, 1/2, 1 and 2, chosen by W1 and W0. "
    "Its input pair MA/MB is the F^-1 half of the ELIN cell. Each side is 8 diode-connected units on the common "
    "source node SI, which sits on 8 diode-connected tail units MT1. The output units share the gates of the pair "
    "and form four slices of 2, 2, 4 and 8 units a side, each slice on its own source node and tail. Every slice is "
    "biased at all times, and PMOS steering switches send its drains either to OUTP and OUTN or to VDD. A change of "
    "weight thus moves current between the outputs and the supply while every slice keeps its bias. Slice 0 is "
    "always on the outputs.", "",
    "| S1 | S0 | line pair on INP and INN |", "|---|---|---|",
    "| 0 | 0 | IN0P, IN0N |", "| 0 | 1 | IN1P, IN1N |", "| 1 | 0 | IN2P, IN2N |", "| 1 | 1 | IN3P, IN3N |", "",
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
        "window serves every corner of a kit, and it is the widest range of output voltages that keeps every gain "
        "error within the design target at every corner and crossing.", "",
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
        f"The window is the widest run of steps at which every gain error stays within {first['target_pct']:g} % "
        f"at every corner, and it must span {first['width_v']:g} V or more. Of two runs of one width, the lower "
        "is taken. Its high end can't pass the sweep of the corners of low supply. The benches of the signoff runs "
        "hold the outputs at both of its ends.", ""]
    return lines


def _line_section(windows, lines_after):
    """The line input's voltage at zero signal at every corner, from the window runs and where given from the
    signoff runs of the extracted netlists ({kit name: {corner: V}})."""
    names = list(windows)
    lines = ["### Line voltage at zero signal", "",
             "With no signal, each line of the selected pair carries its half of the input bias (2.5 uA in the "
             "benches), and its voltage is set by the cell's input stack and the mux gate. A cell that drives these lines must hold its own "
             "outputs inside its window, so the line voltage of the following cell has to lie in that window too.",
             ""]
    heading = []
    for name in names:
        heading.append(f"{name.upper()} schematic (V)")
        if name in lines_after:
            heading.append(f"{name.upper()} extracted (V)")
    lines += ["| corner | " + " | ".join(heading) + " |", "|---|" + "---|" * len(heading)]
    corners = []
    for data in windows.values():
        corners += [corner for corner in data["corners"] if corner not in corners]
    for corner in corners:
        cells = []
        for name in names:
            entry = windows[name]["corners"].get(corner)
            cells.append(f"{entry['low']['line_zero_v']:.3f}" if entry else "-")
            if name in lines_after:
                value = lines_after[name].get(corner)
                cells.append("not run" if value is None else f"{value:.3f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    inside = []
    for name in names:
        low, high = windows[name]["window"]
        values = [entry["low"]["line_zero_v"] for entry in windows[name]["corners"].values()]
        values += list(lines_after.get(name, {}).values())
        verdict = "inside" if low <= min(values) and max(values) <= high else "not inside"
        inside.append(f"On {name.upper()} the line voltages span {min(values):.3f} to {max(values):.3f} V, "
                      f"{verdict} the window of {low:.3f} to {high:.3f} V.")
    lines += ["", "The figure is v(IN0P) at weight 1 with the outputs at the window's low end and the input sweep "
              "at zero. " + " ".join(inside), ""]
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


EDGES = ("up", "down")


def settle_time(entry, edge, where):
    """The settling time in ns of one edge of a corner's settling entry."""
    settle = entry.get(f"settle_{edge}_ns") if isinstance(entry, dict) else None
    if not files.finite(settle) or settle <= 0:
        raise window.WindowError(f"{where} gives no settling time of the {edge} edge")
    return float(settle)


def edge_figures(entry, edge, where):
    """(settling time in ns, peak excursion in % of the step) of one edge of a corner's settling entry."""
    settle = settle_time(entry, edge, where)
    peaks = entry.get("peak_pct")
    if not isinstance(peaks, dict) or edge not in peaks:
        raise window.WindowError(f"{where} gives no peak_pct of the {edge} edge: run bodweigh settle again")
    peak = peaks[edge]
    if not files.finite(peak) or peak < 0:
        raise window.WindowError(f"{where} gives {peak!r} as the peak_pct of the {edge} edge")
    return settle, float(peak)


def _settling_section(settling):
    for name, data in settling.items():
        if not isinstance(data, dict) or data.get("kit") != name or not isinstance(data.get("corners"), dict) or \
                not isinstance(data.get("extracted_corners", {}), dict):
            raise window.WindowError(f"build/{name}/settle.json is not the settling record of {name}")
    extracted = {name: data["extracted_corners"] for name, data in settling.items() if "extracted_corners" in data}
    lines = ["## Settling after a code change", "",
             "`benches/weight_tran.sp` holds the input at +0.5 I_T1 and the outputs at the middle of the window, and "
             "steps the weight code from 10 to 11 and back with 2 ns edges. The settling time runs from the middle of "
             "the edge to the last moment the differential output lies more than 1 % of the step from its final "
             "value. The peak is the largest excursion of the differential output beyond its final value after the "
             "edge, in % of the step. The figures come from `bodweigh settle KIT`, run by `make doc` on the "
             "schematic netlists and on the extracted bw_weight of the last signoff run. Each settling time gives "
             "the extracted figure and then the schematic one, or the schematic one alone where no extracted "
             "netlist was given. Each peak is that of the schematic netlists."]
    if extracted:
        lines[-1] += (" On the extracted netlists a spike in the first few ns after the edge sets the peak, which "
                      "the schematic netlists, without wiring or junction capacitance, do not show. The spike on "
                      "the extracted netlists is narrower than the bench's 1 ns step, so its height is not given.")
    lines += ["", "| corner | " + " | ".join(f"{name.upper()} {edge} (ns) | {name.upper()} {edge} peak (%)"
                                           for name in settling for edge in EDGES) + " |",
              "|---|" + "---|---|" * len(EDGES) * len(settling)]
    corners = next(iter(settling.values()))["corners"]
    for corner in corners:
        cells = []
        for data in settling.values():
            where = f"build/{data['kit']}/settle.json at {corner}"
            entry = data["corners"].get(corner)
            after = data.get("extracted_corners", {}).get(corner) if "extracted_corners" in data else None
            if entry is None or ("extracted_corners" in data and after is None):
                raise window.WindowError(f"the settling of {data['kit']} holds no corner {corner}")
            for edge in EDGES:
                settle, peak = edge_figures(entry, edge, where)
                if after:
                    settle_after = settle_time(after, edge, f"{where} extracted")
                    cells += [f"{settle_after:.1f} / {settle:.1f}", f"{peak:.2f}"]
                else:
                    cells += [f"{settle:.1f}", f"{peak:.2f}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "The output overshoots after the up step and comes back above its final value after the down "
              "step, near 1 % of the step about 50 ns after the edge, so each figure lands either under about 25 "
              "ns or between about 40 and 90 ns, depending on whether that return clears 1 %. The wiring moves "
              "it across that line at some corners.", ""]
    if not extracted:
        return lines
    spans = []
    for name, corners in extracted.items():
        for edge in EDGES:
            found = [later_peak(entry, edge, f"build/{name}/settle.json at {corner} extracted")
                     for corner, entry in corners.items()]
            spans.append(f"{min(found):.1f} to {max(found):.1f} % after the {edge} edge on {name.upper()}")
    return lines + [
        f"From {weightbench.LATER_SECONDS * 1e9:g} ns after the middle of the edge, past the spike, the largest "
        f"excursion of the extracted netlists over the corners is {', '.join(spans[:-1])} and {spans[-1]} "
        "(`later_peak_pct` of `build/KIT/settle.json`).", ""]


def later_peak(entry, edge, where):
    """The excursion of one edge in % of the step from weightbench.LATER_SECONDS into its window."""
    later = entry.get("later_peak_pct") if isinstance(entry, dict) else None
    if not isinstance(later, dict) or not files.finite(later.get(edge)) or later[edge] < 0:
        raise window.WindowError(f"{where} gives no later_peak_pct of the {edge} edge: run bodweigh settle again")
    return float(later[edge])


def row_bound(path, name, side="max"):
    """The bound of a row in a weight configuration's limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
        (row,) = [row for row in data["spec"] if row["name"] == name]
        return float(row[side])
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError, TypeError) as error:
        raise window.WindowError(f"{path} gives no {name} row with a {side}: {error}") from None


def row_limits(*paths):
    """{row: (side, bound)} of every [[spec]] row of the configuration files given, side "max" or "min"."""
    limits = {}
    for path in paths:
        try:
            rows = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise window.WindowError(f"{path} can't be read for its rows: {error}") from None
        for row in rows:
            sides = [side for side in ("max", "min") if side in row]
            if len(sides) != 1 or not files.finite(row[sides[0]]):
                raise window.WindowError(f"{path}: the {row.get('name')} row has no single finite max or min")
            limits[row["name"]] = (sides[0], float(row[sides[0]]))
    if not limits:
        raise window.WindowError(f"{' and '.join(str(path) for path in paths)} hold no rows")
    return limits


def margin(side, bound, value):
    """How far a figure lies inside its bound, in the row's unit; negative where it misses."""
    return bound - value if side == "max" else value - bound


def _margin_section(results, limits):
    lines = ["## Margins after extraction", "",
             "Each entry is the distance of a row's figure from its limit at one corner, in the row's unit, "
             "positive where the row is met. The figures are those of the extracted netlists in the tables above.",
             ""]
    for name, rows in results.items():
        corners = list(rows.get("gain_error", {}))
        lines += [f"### {name.upper()}", "", "| row | limit | " + " | ".join(corners) + " |",
                  "|---|---|" + "---|" * len(corners)]
        for row, label, unit, _ in ROWS:
            if row not in rows or row not in limits[name]:
                continue
            side, bound = limits[name][row]
            cells = [f"{margin(side, bound, rows[row][corner]):.4g}" if corner in rows[row] else "-"
                     for corner in corners]
            sense = "at most" if side == "max" else "at least"
            lines.append(f"| {label} | {sense} {bound:g} {unit} | " + " | ".join(cells) + " |")
        # the area holds at every corner alike
        if "area" in rows and "area" in limits[name]:
            side, bound = limits[name]["area"]
            (value,) = rows["area"].values()
            sense = "at most" if side == "max" else "at least"
            lines.append(f"| area, bounding box of bw_weight | {sense} {bound:g} um2 | "
                         + " | ".join([f"{margin(side, bound, value):.4g}"] * len(corners)) + " |")
        lines.append("")
    return lines


def _at(table, voltage):
    from . import weightbench

    try:
        return weightbench.at(table, voltage)
    except weightbench.BenchError as error:
        raise window.WindowError(str(error)) from None


def read_dc_runs(folder):
    """{corner: weightbench tables} of every corner folder of a dc bench's runs; none at all is an error."""
    from . import weightbench

    folder = Path(folder)
    corners = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not corners:
        raise window.WindowError(f"{folder} holds no runs of the dc bench")
    try:
        return {path.name: weightbench.read_all(path) for path in corners}
    except weightbench.BenchError as error:
        raise window.WindowError(str(error)) from None


def read_samples(folder, figure="gain_w1"):
    """The figure that each Monte Carlo sample's run printed, in the order of the sample's number."""
    folder = Path(folder)
    runs = sorted(folder.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise window.WindowError(f"{folder} holds no Monte Carlo samples")
    values = []
    for run in runs:
        try:
            text = (run / "run.log").read_text()
        except OSError:
            raise window.WindowError(f"{run / 'run.log'} is missing") from None
        found = [line.split("=", 1)[1].strip() for line in text.splitlines()
                 if line.split("=", 1)[0].strip() == figure]
        if len(found) != 1:
            raise window.WindowError(f"{run / 'run.log'} prints {len(found)} values of {figure}, not one")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise window.WindowError(f"{run / 'run.log'} prints {figure} = {found[0]}")
        values.append(value)
    return values


def plot(name, data, after, crossings, samples, typical, path):
    """The gain error against the output voltage at every corner, the transfer at each weight from the run folder
    typical, and the Monte Carlo gains, in one PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(15, 4.2))
    try:
        _draw(name, data, after, crossings, samples, typical, axes)
        figure.tight_layout()
        files.replace(path, lambda partial: figure.savefig(partial, dpi=80))
    finally:
        plt.close(figure)
    return path


def _draw(name, data, after, crossings, samples, typical, axes):
    from . import weightbench

    low, high = data["window"]
    errors, transfer, histogram = axes

    # gain error by corner
    for corner, tables in list(after.items()) + list(crossings.items()):
        values = window.corner_errors(tables)
        voltages = sorted(values)
        style = "-" if corner in after else "--"
        errors.plot(voltages, [values[voltage] for voltage in voltages], style, label=corner)
    errors.axvspan(low, high, color="0.9")
    errors.axhline(data["target_pct"], color="k", linewidth=0.8)
    errors.set_ylim(0, 3 * data["target_pct"])
    errors.set_xlabel("output voltage (V)")
    errors.set_ylabel("worst gain error (%)")
    errors.set_title(f"{name.upper()}: extracted (solid), crossings on schematic (dashed)")
    if after or crossings:
        errors.legend(fontsize=7)

    # transfer at tt
    for run in window.WEIGHT_RUNS:
        code = weightbench.RUNS[run][0]
        try:
            blocks = weightbench.read_run(typical, run)
        except weightbench.BenchError as error:
            raise window.WindowError(str(error)) from None
        block = blocks[min(blocks, key=lambda voltage: abs(voltage - low))]
        current = weightbench.SWEEP_GAIN * block[:, 0] * 1e6
        transfer.plot(current, -(block[:, 2] - block[:, 3]) * 1e6, "o-", markersize=3, label=f"weight {code}")
    transfer.set_xlabel("differential input (uA)")
    transfer.set_ylabel("differential output (uA)")
    transfer.set_title(f"transfer at tt, outputs at {low:.3f} V, extracted")
    transfer.legend(fontsize=7)

    # monte carlo
    mean = sum(samples) / len(samples)
    histogram.hist([value / mean for value in samples], bins=10)
    histogram.set_xlabel("gain at weight 1 over its mean")
    histogram.set_ylabel("samples")
    histogram.set_title(f"Monte Carlo at tt, {len(samples)} samples, extracted")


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


BIAS_ROWS = [
    ("tail bias I_T1", "5 uA"),
    ("each selected line at zero signal", "I_T1/2 = 2.5 uA, sourced from VDD into the line"),
    ("differential input I(IN0P) less I(IN0N)", "swept from -0.5 I_T1 to +0.5 I_T1 (-2.5 to +2.5 uA) in 11 points"),
    ("each selected line during the sweep", "I_T1/2 plus or minus half the differential input"),
    ("line capacitance", "100 fF to ground on every line, selected or not"),
    ("each unselected line", "held at a fixed voltage inside the rails (VDD/2 through 1 Ohm in the benches)"),
    ("OUTP and OUTN", "held at one voltage inside the output window through zero-volt sources"),
    ("S0, S1, W0, W1", "0 V or VDD")]


def _setup_section(names, probes):
    """How a testbench of bw_weight is assembled: netlists, models, ngspice settings, bias and the gain."""
    lines = [
        "## Testbench setup", "",
        "The committed xschem symbols are primitives, so a netlist of a testbench drawn with them holds only the "
        "instance of bw_weight. Its three subcircuits must be included from the netlists that `bodweigh build KIT` "
        "writes, because `bw_weight.spice` holds only the instances XMUX of bw_mux4 and XCELL of bw_wcell. The "
        "extracted bw_weight of a signoff run stands alone.", "",
        "| netlist | contains |", "|---|---|",
        "| `build/KIT/spice/bw_weight.spice` | bw_weight, with XMUX and XCELL |",
        "| `build/KIT/spice/bw_wcell.spice` | bw_wcell |",
        "| `build/KIT/spice/bw_mux4.spice` | bw_mux4 |",
        "| `build/KIT/window.spice` | the output window as `.param vwin_low`, `vwin_high` and `vwin_mid` |",
        "| `build/signoff/weight_KIT/netlists/bw_weight.spice` | the extracted bw_weight, flat |", "",
        "Every figure on this page assumes the kit's model library and section below, `.temp` at the corner's "
        "temperature, and the kit's ngspice init lines in the `.spiceinit` of the run folder, together with "
        "`set num_threads=1` and `set ng_nomodcheck`. The init lines must be in `.spiceinit` rather than in the "
        "deck, because ngspice reads them before the netlist. The section is that of the corner's process in the "
        "DC figures below (tt, ss, ff, sf or fs).", "",
        "| kit | model library | section | section of the Monte Carlo runs | ngspice init lines |",
        "|---|---|---|---|---|"]
    for name in names:
        models = kits.load(name).models
        init = "<br>".join(f"`{line}`" for line in models.get("init", [])) or "none"
        lines.append(f"| {name.upper()} | `{models['library']}` | `{models['section']}` | "
                     f"`{models['mismatch_section']}` | {init} |")
    lines.append("")
    if _hsa_text(probes):
        lines += [" ".join(_hsa_text(probes)), ""]
    lines += [
        "### Bias and signal", "",
        "The benches drive the selected line pair from ideal current sources tied to VDD. A driving cell can take "
        "their place if it holds the same currents.", "",
        "| quantity | value |", "|---|---|"]
    lines += [f"| {quantity} | {value} |" for quantity, value in BIAS_ROWS]
    lines += [
        "", "### Gain", "",
        "The gain of a weight is the least-squares slope of the differential output against the differential input "
        "over the 11 points of the sweep. The differential output is the current that OUTP sinks less the current "
        "that OUTN sinks. The gain error is the magnitude of the gain over the nominal weight less 1, in %. The "
        "nonlinearity is the largest departure of the output from its fitted line, in % of 5 uA times the weight.",
        ""]
    return lines


def _hsa_text(probes):
    """The gain error at weight 1 with and without the kit's ngbehavior line, where a kit has one."""
    texts = []
    for name, found in probes.items():
        if "no_hsa" not in found:
            continue
        held, bare = found["held"], found["no_hsa"]
        middle = sorted(held)[1]
        texts.append(
            f"Without `set ngbehavior=hsa` the {name.upper()} gain error at weight 1 with the outputs at "
            f"{middle:.3f} V reads {bare[middle]['gain_error_pct']['w1']:.4f} % against "
            f"{held[middle]['gain_error_pct']['w1']:.4f} % with it, in the runs `held` and `no_hsa` of "
            f"`build/{name}/datasheet/` at {PROBE_CORNER}.")
    return texts


PROBE_LABELS = {"held": "held at VDD/2 through 1 Ohm", "ideal": "ideal 2.5 uA sources from VDD",
                "pmos": "PMOS mirror line drivers at 2.5 uA"}


def _unselected_section(probes):
    lines = [
        "## Unselected lines", "",
        "An unselected line must be held at a fixed voltage inside the rails, with its 100 fF. The benches hold "
        "each at VDD/2 through 1 Ohm. An ideal current source of the line bias on an unselected line has nowhere "
        "to put its current but the off gates of the mux, so the line rises above VDD until they conduct it. That "
        "current adds to the selected pair's bias on INP and INN, which raises the output at zero signal and moves "
        "the gain. A PMOS mirror driver can't pull its line above VDD, so its line stops at VDD and the cell reads "
        "as it does with held lines.", "",
        f"These figures come from `python -m bodweigh.weightdoc`, which runs `benches/weight_dc.sp` at "
        f"{PROBE_CORNER} on the schematic netlists into `build/KIT/datasheet/`. Its sweeps are narrowed to the "
        "window's ends and middle and it keeps the four weights on line pair 0. The run `held` is the bench as "
        "committed, `ideal` drives each unselected line from VDD by a 2.5 uA source, and `pmos` drives each by the "
        "kit's PMOS mirror of `benches/crossing_driver_KIT.sp` with a 2.5 uA reference. The output current and "
        "the line voltages are at weight 1 and zero signal, and the gain error is the worst of the four weights.", "",
        "| kit | unselected lines | output (V) | highest unselected line (V) | selected line (V) | "
        "OUTP sinks (uA) | gain error (%) |", "|---|---|---|---|---|---|---|"]
    for name, found in probes.items():
        for probe_name, label in PROBE_LABELS.items():
            for voltage, figures in found[probe_name].items():
                lines.append(
                    f"| {name.upper()} | {label} | {voltage:.3f} | {figures['unselected_v']:.3f} | "
                    f"{figures['line_zero_v']:.3f} | {figures['output_ua']:.2f} | "
                    f"{max(figures['gain_error_pct'].values()):.3f} |")
    lines.append("")
    sentences = []
    for name, found in probes.items():
        vdd = kits.load(name).corner(PROBE_CORNER)["vdd"]
        ideal = max(figures["unselected_v"] for figures in found["ideal"].values())
        pmos = max(figures["unselected_v"] for figures in found["pmos"].values())
        sentences.append(f"On {name.upper()} the ideal sources lift the unselected lines to {ideal:.2f} V, "
                         f"{ideal - vdd:.2f} V above VDD, and the PMOS drivers stop at {pmos:.2f} V.")
    lines += [" ".join(sentences), ""]
    return lines


GAIN_RUNS = (("w0.25", "1/4"), ("w0.5", "1/2"), ("w1", "1"), ("w2", "2"), ("s1", "1 on line 1"),
             ("s2", "1 on line 2"), ("s3", "1 on line 3"))


def _gain_section(windows, after):
    """The gain of every weight and select code at both window ends at every corner of the extracted runs
    ({kit name: {corner: weightbench tables}})."""
    lines = ["## Gain by weight", "",
             "Each entry is the gain and, in brackets, its gain error in %. The figures come from the dc runs of "
             "the extracted netlists in `build/signoff/weight_KIT/spec/dc/`, left by `signoff run "
             "signoff/weight_KIT.toml`. The weights are on line pair 0, and the select codes at weight 1.", ""]
    for name, corners in after.items():
        lines += [f"### {name.upper()}", "",
                  "| corner | output (V) | " + " | ".join(label for _, label in GAIN_RUNS) + " |",
                  "|---|---|" + "---|" * len(GAIN_RUNS)]
        order = list(windows[name].get("corners", {}))
        for corner in sorted(corners, key=lambda corner: order.index(corner) if corner in order else len(order)):
            tables = corners[corner]
            missing = [run for run, _ in GAIN_RUNS if run not in tables]
            if missing:
                raise window.WindowError(f"the dc run of {name} at {corner} holds no run {missing[0]}")
            for voltage in windows[name]["window"]:
                cells = []
                for run, _ in GAIN_RUNS:
                    figures = _at(tables[run], voltage)
                    cells.append(f"{figures['gain']:.5f} ({figures['gain_error_pct']:.4f})")
                lines.append(f"| {corner} | {voltage:.3f} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def read_away(name, build=Path("build")):
    """{corner: spread} of the model away from tt, as `bodweigh vamodel KIT --compare` last wrote it."""
    path = Path(build) / name / "va" / vamodel.AWAY
    if not path.is_file():
        raise window.WindowError(f"{path} is missing: run bodweigh vamodel {name} --compare from the checkout's root")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError):
        raise window.WindowError(f"{path} can't be read as JSON") from None
    corners = [corner["name"] for corner in kits.load(name).corners if corner["name"] != vamodel.CORNER]
    if not isinstance(data, dict) or sorted(data) != sorted(corners):
        raise window.WindowError(f"{path} does not give the model at {', '.join(corners)}")
    for corner, figures in data.items():
        bandwidth = figures.get("bandwidth_pct") if isinstance(figures, dict) else None
        if not isinstance(bandwidth, list) or len(bandwidth) != 2 or not all(map(files.finite, bandwidth)) or \
                bandwidth[0] > bandwidth[1] or not files.finite(figures.get("gain_pct")):
            raise window.WindowError(f"{path} gives no bandwidth range and gain at {corner}")
    return {corner: data[corner] for corner in corners}


def _views_section(away):
    lines = [
        "## Views", "",
        "| view | file | written by |", "|---|---|---|",
        "| xschem symbols of bw_weight, bw_wcell and bw_mux4 | `symbols/CELL.sym` | `bodweigh symbols` |",
        "| LEF abstracts | `lef/KIT/CELL.lef` | `bodweigh lef KIT`, from the GDS of `make` |",
        "| Verilog-A model of bw_weight | `veriloga/bw_weight.va` | committed source |",
        "| compiled model for ngspice | `build/osdi/bw_weight.osdi` | OpenVAF, run by `make` |",
        "| parameters of the model | `build/KIT/va/bw_weight.params` | `bodweigh vamodel KIT` |", "",
        "One set of symbols serves both kits, since the ports of each cell come in the same order on both. The "
        "compiled model is loaded with `pre_osdi` and takes its parameters from the kit's `.params` file.", "",
        "The Verilog-A model holds at tt only. Its parameters are taken from runs on the extracted bw_weight at tt, "
        "and `bodweigh vamodel KIT --compare` holds it within 1 % of gain and 10 % of -3 dB bandwidth of the "
        "extracted netlist at tt alone. Away from tt its bandwidth stays that of tt while the netlist's moves, so a "
        "testbench at another corner must simulate the netlists. The same command runs the comparison bench "
        "(`benches/weight_va.sp`) at every other corner of the kit, with that corner's models, supply and "
        "temperature and the parameters of tt, and holds those runs to no bound."]
    if not away:
        return lines + [""]
    lines += ["", "The table gives them from `build/KIT/va/away.json` of the last `make doc`.", "",
              "| kit | corner | model bandwidth against the netlist (%) | worst model gain against the netlist (%) |",
              "|---|---|---|---|"]
    for name, corners in away.items():
        for corner, figures in corners.items():
            least, greatest = figures["bandwidth_pct"]
            lines.append(f"| {name.upper()} | {corner} | {least:+.1f} to {greatest:+.1f} | "
                         f"{figures['gain_pct']:+.3f} |")
    return lines + [""]


PROBE_CORNER = "tt"
PROBES = ("held", "no_hsa", "ideal", "pmos")
UNSELECTED = ("1p", "1n", "2p", "2n", "3p", "3n")
LINE_BIAS = "2.5u"
BENCHES_FOLDER = Path(__file__).resolve().parents[1] / "benches"
# the probes stop before the select runs, whose alter lines would move the sources of lines 1 to 3
SELECT_RUNS = "* weight 1 on line 1"
PROBE_RUNS = ("w0.25", "w0.5", "w1", "w2")
WEIGHT_RUN = "weight_w1.txt v(vo) i(vmp) i(vmn) i(vdd) v(in0p)"


def _replaced(text, old, new):
    if text.count(old) != 1:
        raise window.WindowError(f"the dc bench holds {old.strip()!r} {text.count(old)} times, not once")
    return text.replace(old, new)


def probe_deck(kit, corner, build, ends, probe):
    """The dc bench on the schematic netlists at the window's ends and middle, its unselected lines held as the bench
    holds them ("held", "no_hsa"), driven by ideal sources of the line bias ("ideal") or by the kit's PMOS mirror
    line driver ("pmos")."""
    from . import weightbench

    if probe not in PROBES:
        raise window.WindowError(f"{probe!r} is not a probe of the unselected lines")
    netlists = [Path(build) / "spice" / f"{cell}.spice" for cell in weightbench.CELLS]
    if probe == "pmos":
        netlists.append(BENCHES_FOLDER / f"crossing_driver_{kit.name}.sp")
    missing = [path for path in netlists if not path.is_file()]
    if missing:
        raise window.WindowError(f"{missing[0]} is missing, so the dc bench can't be set up")
    try:
        text = weightbench.deck(kit, corner, netlists)
    except weightbench.BenchError as error:
        raise window.WindowError(str(error)) from None

    # three output voltages, the window's ends and middle
    low, high = ends
    step = (high - low) / 2
    text = weightbench.narrowed(text, f"vo {low:.6g} {high + step / 2:.6g} {step:.6g}", window.WindowError)

    # weights on line 0 only
    text = _replaced(text, SELECT_RUNS, ".endc\n.end\n")
    text = text[:text.index(".endc\n.end\n") + len(".endc\n.end\n")]
    voltages = " ".join(f"v(in{line})" for line in UNSELECTED)
    text = _replaced(text, f"wrdata {WEIGHT_RUN}\n", f"wrdata {WEIGHT_RUN}\nwrdata lines_w1.txt v(vo) {voltages}\n")

    # unselected lines
    for line in UNSELECTED:
        if probe in ("ideal", "pmos"):
            text = _replaced(text, f"\nr{line} in{line} hold{line} 1\n", f"\nr{line} in{line} hold{line} 1e12\n")
        if probe == "ideal":
            text = _replaced(text, f"\nic{line} vdd in{line} dc 0\n", f"\nic{line} vdd in{line} dc {LINE_BIAS}\n")
        elif probe == "pmos":
            text = _replaced(text, f"\nic{line} vdd in{line} dc 0\n",
                             f"\nx{line} in{line} ref{line} vdd vdd line_driver\nir{line} ref{line} 0 dc {LINE_BIAS}\n")
    return text


def probe_kit(kit, probe):
    """The kit as the probe runs it: without its ngbehavior line for "no_hsa"; None where it has none to leave out."""
    if probe != "no_hsa":
        return kit
    init = kit.models.get("init", [])
    kept = [line for line in init if "ngbehavior" not in line]
    if len(kept) == len(init):
        return None
    return dataclasses.replace(kit, models={**kit.models, "init": kept})


def read_probe(folder, ends):
    """{output voltage: figures} of a probe's runs: the gain error of every weight, and at weight 1 and zero signal
    the current that OUTP sinks, the selected line and the highest unselected line."""
    from . import weightbench

    try:
        tables = weightbench.read_all(folder, PROBE_RUNS)
        lines = weightbench.read_sweep(Path(folder) / "lines_w1.txt", 1 + len(UNSELECTED) + 1)
        blocks = weightbench.read_run(folder, "w1")
    except weightbench.BenchError as error:
        raise window.WindowError(str(error)) from None
    low, high = ends
    found = {}
    for voltage in (low, (low + high) / 2, high):
        figures = {run: _at(tables[run], voltage) for run in PROBE_RUNS}
        block, unselected = _at(blocks, voltage), _at(lines, voltage)
        middle = int(abs(block[:, 0]).argmin())
        found[round(voltage, 6)] = {
            "gain_error_pct": {run: figures[run]["gain_error_pct"] for run in PROBE_RUNS},
            "output_ua": float(-block[middle, 2] * 1e6), "line_zero_v": figures["w1"]["line_zero_v"],
            "unselected_v": float(unselected[middle, 2:].max())}
    return found


def probe(kit, build, ends, folder, jobs=2):
    """{probe: read_probe} of every probe that applies to the kit, run at PROBE_CORNER in folder/PROBE."""
    corner = kit.corner(PROBE_CORNER)
    chosen = {name: probe_kit(kit, name) for name in PROBES}
    chosen = {name: value for name, value in chosen.items() if value is not None}

    def one(name):
        deck = probe_deck(kit, corner, build, ends, name)
        spice.run(chosen[name], Path(folder) / name, "weight_dc.sp", deck, window.WindowError)
        return name, read_probe(Path(folder) / name, ends)

    spice.start()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, chosen))


def write(windows, folder, results=None, sizings=None, settling=None, layouts=None, schematic=None, wirings=None,
          hands=None, bounds=None, klayout_lvs=None, limits=None, lines_after=None, plots=None, probes=None,
          gains=None, away=None):
    """folder/bw_weight.md from {kit name: the data of its window.json}, and where given the rows of the last signoff
    runs ({kit name: read_rows}), the schematic rows of the drawn kits, the sizings ({kit name: the wcell entry of
    sizing.json}), the layouts, the wiring and the hand figures of the drawn kits, the rows' limits, the line
    voltages after extraction, the plots ({kit name: file name in folder}), the probes of the unselected lines
    ({kit name: probe}), the extracted dc runs ({kit name: {corner: tables}}) and the model away from tt ({kit
    name: read_away})."""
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
    if settling:
        note += ", from `build/KIT/settle.json`"
    if away:
        note += ", from `build/KIT/va/away.json`"
    if probes:
        note += f" and from its own runs of the dc bench at {PROBE_CORNER} in `build/KIT/datasheet/`"
    lines = DESIGN + [note + ".", ""] + PORTS + _setup_section(windows, probes or {})
    lines += _window_section(windows) + _line_section(windows, lines_after or {})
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
    if gains:
        lines += _gain_section(windows, gains)
    if results:
        if limits:
            lines += _margin_section({name: rows for name, rows in results.items() if name in schematic}, limits)
        lines += _mux_section(results, schematic, bounds or {})
    if probes:
        lines += _unselected_section(probes)
    if plots:
        lines += ["## Plots", "",
                  "The gain error is the worst over the weights and select codes at each output voltage, with the "
                  "window shaded and the design target drawn. The locked corners are the signoff runs of the "
                  "extracted netlists, and the crossings the window runs of the schematic netlists. The transfer "
                  "and the Monte Carlo gains are those of the extracted netlists at tt.", ""]
        lines += [f"![bw_weight on {name.upper()}]({file})" for name, file in plots.items()] + [""]
    if results and sizings:
        lines += _sizer_section({name: schematic.get(name, rows) for name, rows in results.items()}, sizings)
    if hands:
        lines += _bandwidth_section(hands, results, schematic)
    if wirings:
        lines += _wiring_section(wirings)
    if settling:
        lines += _settling_section(settling)
    lines += _views_section(away or {})
    if layouts:
        lines += _layout_section(layouts)
    if klayout_lvs:
        lines += _klayout_lvs_section(klayout_lvs)
    lines += _not_run(windows, layouts)
    return files.write_text(Path(folder) / "bw_weight.md", "\n".join(lines))


def _not_run(windows, layouts):
    drawn = [name.upper() for name in windows if name in layouts]
    bare = [name.upper() for name in windows if name not in layouts]
    lines = ["## Not run yet", ""]
    text = ("The output window and the dc figures of the crossings come from the schematic netlists on every kit, "
            "because `bodweigh window` simulates those alone. The extraction leaves out wire resistance, so it moves "
            "no dc figure, but the dc benches of the crossings have not been run on the extracted netlists.")
    if drawn:
        text += (f" On {' and '.join(drawn)} every row of the specification is judged on the extracted netlists, "
                 "and the schematic figures beside them are for comparison.")
    if bare:
        text += (f" Nothing is drawn on {' and '.join(bare)}, so none of its cells is extracted, its area row is not "
                 "measured and every figure of it is of the schematic netlists.")
    return lines + [text, ""]


def main(argv=None):
    try:
        with spice.stops_raised():
            return _main(argv)
    except (spice.Stopped, KeyboardInterrupt) as error:
        name, status = spice.stop_status(error)
        print(f"bodweigh.weightdoc: stopped by {name}; the datasheet was left as it was", file=sys.stderr)
        return status


def _folder(text):
    if not text:
        raise argparse.ArgumentTypeError("the folder of the datasheet is named by an empty string")
    return Path(text)


def _main(argv):
    parser = files.Parser(prog="python -m bodweigh.weightdoc",
                          description="write the datasheet of bw_weight and its plots from the last make, make doc "
                                      "and signoff runs of both kits")
    parser.add_argument("folder", nargs="?", type=_folder, default=Path("doc"),
                        help="folder of bw_weight.md and its plots, default doc")
    try:
        folder = parser.parse_args(argv).folder
    except SystemExit as stop:
        return stop.code
    names = ("sky130", "sg13g2")
    problem = files.folder_problem(folder, ["bw_weight.md", *(f"bw_weight_{name}.png" for name in names)], "folder")
    if problem:
        print(f"bodweigh.weightdoc: {problem}", file=sys.stderr)
        return 2
    try:
        windows = {name: window.read(Path("build") / name, kits.load(name)) for name in names}
        settling = {}
        for name in names:
            path = Path("build") / name / "settle.json"
            settling[name] = files.read_json(path, window.WindowError, f"run bodweigh settle {name}")
            # fail before the probes run, not after
            _settling_section({name: settling[name]})
        away = {name: read_away(name) for name in names}
        results, schematic, layouts, wirings, hands, bounds, klayout_lvs = {}, {}, {}, {}, {}, {}, {}
        limits, lines_after, plots, gains, probes = {}, {}, {}, {}, {}
        for name in names:
            kit, build = kits.load(name), Path("build") / name
            config = Path("signoff") / f"weight_{name}.toml"
            run = Path("build") / "signoff" / f"weight_{name}"
            limits_file = Path("signoff") / f"weight_{name}.limits.toml"
            drawn = bool(drawn_cells(config))
            results[name] = read_rows(run / "spec" / "values.csv", "layout" if drawn else "schematic")
            bounds[name] = row_bound(limits_file, "mux_on_resistance")
            if drawn:
                schematic[name] = read_schematic_rows(config, name)
                layouts[name] = read_layout(kit, build, run / "report.json", limits_file)
                wirings[name] = read_wiring(run / "netlists")
                hands[name] = hand_figures(kit, build, wirings[name], build / "bandwidth")
                if kit.lvs_deck:
                    klayout_lvs[name] = read_klayout_lvs(kit, build / "lvs.json")
                limits[name] = row_limits(limits_file, config)
                after = read_dc_runs(run / "spec" / "dc")
                gains[name] = after
                low = windows[name]["window"][0]
                lines_after[name] = {corner: _at(tables["w1"], low)["line_zero_v"] for corner, tables in after.items()}
                schematic_runs = read_dc_runs(build / "window")
                crossings = {corner: schematic_runs[corner] for corner in windows[name]["corners"] if corner not in after}
                plots[name] = plot(name, windows[name], after, crossings, read_samples(run / "spec" / "mc"),
                                   run / "spec" / "dc" / "tt", folder / f"bw_weight_{name}.png").name
            with spice.kept(build / "datasheet") as runs:
                probes[name] = probe(kit, build, windows[name]["window"], runs)
        sizings = {name: json.loads((Path("build") / name / "sizing.json").read_text())["blocks"]["wcell"]
                   for name in names}
        write(windows, folder, results, sizings, settling, layouts, schematic, wirings, hands, bounds, klayout_lvs,
              limits, lines_after, plots, probes, gains, away)
    except (window.WindowError, kits.KitError, LayoutError, CircuitError, wiring.WiringError, gates.GateError,
            ModelError, OSError, ValueError, KeyError) as error:
        print(f"bodweigh.weightdoc: {error}", file=sys.stderr)
        return 2
    print(f"bw_weight datasheet in {folder / 'bw_weight.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
