import csv
import json
import math
import sys
import tomllib
from pathlib import Path

from . import cells, files, window
from . import kit as kits
from .circuit import CircuitError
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


def read_rows(path):
    """{row: {corner: value}} from the values.csv that a signoff run leaves; a missing or garbled file is an error."""
    try:
        lines = Path(path).read_text().strip().split("\n")
    except OSError:
        raise window.WindowError(f"{path} is missing: run signoff on the weight configurations first") from None
    table = list(csv.reader(lines))
    if not table or table[0][:3] != ["row", "where", "value"]:
        raise window.WindowError(f"{path} has no header row,where,value")
    rows = {}
    for fields in table[1:]:
        try:
            value = float(fields[2])
        except (IndexError, ValueError):
            raise window.WindowError(f"{path}: the line {','.join(fields)!r} holds no value") from None
        if not math.isfinite(value):
            raise window.WindowError(f"{path}: the line {','.join(fields)!r} holds no finite value")
        # the Monte Carlo row names its corner with the statistic, as "tt, sigma/mean of 30 samples"
        rows.setdefault(fields[0], {})[fields[1].split(",")[0]] = value
    return rows


ROWS = [("gain_error", "gain error, worst weight and select code at both window ends", "%", max),
        ("nonlinearity", "nonlinearity at weight 1", "% of full scale", max),
        ("supply_current", "supply current at weight 2", "uA", max),
        ("bandwidth", "-3 dB bandwidth at weight 1", "MHz", min),
        ("gain_sigma", "Monte Carlo sigma/mean of the gain at weight 1, 30 samples at tt", "fraction", max),
        ("model_error", "predicted gain against the bench, worst weight", "%", max),
        ("line_headroom", "line headroom at +0.5 I_T1", "V", min),
        ("mux_leakage", "mux off leakage (stretch)", "nA", max),
        ("mux_on_resistance", "mux on-resistance (stretch)", "kOhm", max)]


def _rows_section(results):
    lines = ["## Rows of the specification", "",
             "The rows below are the schematic items of the last `signoff run` of weight_sky130 and weight_sg13g2, "
             "at the five locked corners (the Monte Carlo at tt only). The first table gives the worst figure over "
             "the corners and, in brackets, where it occurred, and the tables after it every corner.", "",
             "| row | unit | " + " | ".join(name.upper() for name in results) + " |",
             "|---|---|" + "---|" * len(results)]
    for row, label, unit, pick in ROWS:
        cells = []
        for rows in results.values():
            values = rows.get(row)
            if not values:
                cells.append("not run")
                continue
            where = pick(values, key=values.get)
            cells.append(f"{values[where]:.4g} ({where})")
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    lines.append("")
    for name, rows in results.items():
        corners = [corner for corner in rows.get("gain_error", {})]
        lines += [f"### {name.upper()} by corner", "",
                  "| row | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for row, label, unit, _ in ROWS:
            values = rows.get(row, {})
            lines.append(f"| {label} ({unit}) | " + " | ".join(
                f"{values[corner]:.4g}" if corner in values else "-" for corner in corners) + " |")
        lines.append("")
    return lines


def _sizer_section(results, sizings):
    lines = ["## Against the sizer", "",
             "The sizer's figures come from its dc model and tables (`bodweigh size`), the measured ones from the "
             "signoff run's schematic items and from `bodweigh window`.", "",
             "| kit | figure | sizer | measured |", "|---|---|---|---|"]
    for name, rows in results.items():
        predicted = sizings[name]["predicted"]
        corners = predicted["corners"].values()
        pairs = [
            ("gain sigma at weight 1 (%)", f"{predicted['gain_sigma_pct']:.2f}",
             f"{max(rows['gain_sigma'].values()) * 100:.2f}" if rows.get("gain_sigma") else "not run"),
            ("least bandwidth (MHz)", f"{min(corner['bandwidth_mhz'] for corner in corners):.1f}",
             f"{min(rows['bandwidth'].values()):.1f}" if rows.get("bandwidth") else "not run"),
            ("least line headroom (V)", f"{min(corner['headroom_v'] for corner in corners):.3f}",
             f"{min(rows['line_headroom'].values()):.3f}" if rows.get("line_headroom") else "not run"),
            ("worst gain error (%)", f"{max(max(corner['systematic_error_pct']) for corner in corners):.2f}",
             f"{max(rows['gain_error'].values()):.2f}" if rows.get("gain_error") else "not run")]
        lines += [f"| {name.upper()} | {figure} | {sizer} | {measured} |" for figure, sizer, measured in pairs]
    lines += ["", "The sizer's gain error is that of its model window without the switches, at every corner and "
              "crossing, while the bench holds the outputs at the simulated window. The sizer's bandwidth takes the "
              "input node alone, and the bench reads about a fifth higher at every corner of both kits. The least "
              "headroom of the sizer is at the crossing ss_cold_low, which the signoff corners do not include.", ""]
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


def area_limit(path):
    """The bound of the area row in a weight configuration's limits file, in um2."""
    try:
        data = tomllib.loads(Path(path).read_text())
        (row,) = [row for row in data["spec"] if row["name"] == "area"]
        return float(row["max"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError, TypeError) as error:
        raise window.WindowError(f"{path} gives no area row with a max: {error}") from None


def read_layout(kit, build, report, limits):
    """The drawing's figures of bw_wcell on a kit: it is drawn again from sizing.json, and the bounding box is held
    against the area figure that the last signoff run measured on the GDS that make wrote."""
    sizes = json.loads((Path(build) / "sizing.json").read_text())["blocks"]
    block = cells.wcell(sizes["wcell"])
    board = wcell_layout.draw(kit, block)
    if board is None:
        return None
    try:
        data = json.loads(Path(report).read_text())
        measured = data["figures"]["bw_wcell.area_um2"]
        checks = {check: next(item for item in data["checks"][check]["items"] if item["name"] == "bw_wcell")
                  for check in ("drc", "lvs", "pex")}
    except (OSError, ValueError, KeyError, TypeError, StopIteration) as error:
        raise window.WindowError(f"{report} gives no bw_wcell area, DRC, LVS and extraction: {error!r}") from None
    drawn = sum(board.areas.values())
    if abs(drawn - measured) > 0.01 * measured:
        raise window.WindowError(f"bw_wcell is {drawn:.1f} um2 as drawn now but {measured:.1f} um2 in {report}: "
                                 "run make and signoff again")
    return {"areas": board.areas, "drawn_um2": drawn, "signoff_um2": measured,
            "gate_um2": wcell_layout.gate_area(block), "limit_um2": area_limit(limits),
            "checks": {check: f"{item['status']}, {item['text']}" for check, item in checks.items()}}


def _layout_section(layouts):
    lines = [
        "## Layout", "",
        "bw_wcell is drawn by `bodweigh build` from its description and `sizing.json`. The matched units stand in one "
        "point-symmetric array: two tail rows and a pair row, and above them the same three rows turned through 180 "
        "degrees about the array's centre, with a dummy at each end of every row and a dummy row below and above the "
        "array. A substrate ring holds the array and the decoder's NMOS, with tap strips across the array's centre, "
        "between its tail rows and below the decoder; an N-well ring holds the steering switches and the decoder's "
        "PMOS in one row. Metal 2 tracks run in the channels between rows and over the rows, where they meet the "
        "source and drain strips, and metal 3 spines join each net's tracks.", ""]
    for name, layout in layouts.items():
        drawn, gates, limit = layout["drawn_um2"], layout["gate_um2"], layout["limit_um2"]
        left = limit - drawn
        checks = layout["checks"]
        lines += [
            f"The last `signoff run` of weight_{name} gave DRC: {checks['drc']}; LVS: {checks['lvs']}; extraction: "
            f"{checks['pex']}.", "",
            f"On {name.upper()} the cell's bounding box is {drawn:.0f} um2 as the drawing counts it and "
            f"{layout['signoff_um2']:.0f} um2 as the signoff run measured it. Its devices' gates (w l summed over the "
            f"description, dummies left out) take {gates:.0f} um2, so the drawn area is {drawn / gates:.2f} times "
            f"the gate area. Of the {limit:.0f} um2 that the area row allows bw_weight, {left:.0f} um2 remain for "
            "bw_mux4, which is not drawn yet.", "",
            "| where the area goes | um2 | share |", "|---|---|---|"]
        for part, value in layout["areas"].items():
            lines.append(f"| {part} | {value:.0f} | {100 * value / drawn:.1f} % |")
        lines += ["", "Each row's band, from its lowest to its highest shape, is shared among its fingers by the width "
                  "each takes; the band beside a row that is narrower than its ring, and the ring beside a narrower "
                  "region, count as space beside narrower rows. The routing channels are the bands between rows, "
                  "less the tap strips.", ""]
    return lines


def write(windows, folder, results=None, sizings=None, settling=None, layouts=None):
    """folder/bw_wcell.md from {kit name: the data of its window.json}, and where given the rows of the last signoff
    runs ({kit name: read_rows}) and the sizings ({kit name: the wcell entry of sizing.json})."""
    if not windows:
        raise window.WindowError("no kit's window was given for the datasheet")
    for name, data in windows.items():
        names = [corner["name"] for corner in kits.load(name).corners]
        problem = window.data_problem(data, name, names)
        if problem:
            raise window.WindowError(f"the window of {name} {problem}")

    sources = " and ".join(f"`build/{name}/window.json`" for name in windows)
    note = f"This page is generated by `make doc` from {sources}"
    if results:
        note += (" and from `build/signoff/weight_KIT/spec/values.csv`, which the last `signoff run` of each weight"
                 " configuration left")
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
        lines += _rows_section(results)
    if results and sizings:
        lines += _sizer_section(results, sizings)
    if settling:
        lines += _settling_section(settling)
    if layouts:
        lines += _layout_section(layouts)
    drawn = " and ".join(name.upper() for name in layouts) if layouts else "no kit"
    lines += [
        "## Not run yet", "",
        f"bw_wcell is drawn on {drawn} only, and bw_mux4 and bw_weight are not drawn, so no figure above comes from "
        "an extracted netlist: every figure in the tables is of the schematic netlists.", ""]
    return files.write_text(Path(folder) / "bw_wcell.md", "\n".join(lines))


def main(argv=None):
    folder = Path((argv or sys.argv[1:] or ["doc"])[0])
    try:
        names = ("sky130", "sg13g2")
        windows = {name: window.read(Path("build") / name, kits.load(name)) for name in names}
        results = {name: read_rows(Path("build") / "signoff" / f"weight_{name}" / "spec" / "values.csv")
                   for name in names}
        sizings = {name: json.loads((Path("build") / name / "sizing.json").read_text())["blocks"]["wcell"]
                   for name in names}
        settling = {name: json.loads((Path("build") / name / "settle.json").read_text()) for name in names}
        layouts = {}
        for name in names:
            found = read_layout(kits.load(name), Path("build") / name,
                                Path("build") / "signoff" / f"weight_{name}" / "report.json",
                                Path("signoff") / f"weight_{name}.limits.toml")
            if found:
                layouts[name] = found
        write(windows, folder, results, sizings, settling, layouts)
    except (window.WindowError, kits.KitError, LayoutError, CircuitError, OSError, ValueError, KeyError) as error:
        print(f"bodweigh.weightdoc: {error}", file=sys.stderr)
        return 2
    print(f"bw_wcell datasheet in {folder / 'bw_wcell.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
