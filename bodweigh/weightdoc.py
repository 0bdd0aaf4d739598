import sys
from pathlib import Path

from . import files, window
from . import kit as kits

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


def write(windows, folder):
    """folder/bw_wcell.md from {kit name: the data of its window.json}."""
    if not windows:
        raise window.WindowError("no kit's window was given for the datasheet")
    for name, data in windows.items():
        names = [corner["name"] for corner in kits.load(name).corners]
        problem = window.data_problem(data, name, names)
        if problem:
            raise window.WindowError(f"the window of {name} {problem}")

    sources = " and ".join(f"`build/{name}/window.json`" for name in windows)
    lines = DESIGN + [f"This page is generated by `make doc` from {sources}.", ""] + PORTS + _window_section(windows)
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
    lines += [
        "## After extraction", "",
        "The figures after extraction are not yet given, because the layout of bw_wcell is not drawn.", ""]
    return files.write_text(Path(folder) / "bw_wcell.md", "\n".join(lines))


def main(argv=None):
    folder = Path((argv or sys.argv[1:] or ["doc"])[0])
    try:
        windows = {name: window.read(Path("build") / name, kits.load(name)) for name in ("sky130", "sg13g2")}
        write(windows, folder)
    except (window.WindowError, kits.KitError) as error:
        print(f"bodweigh.weightdoc: {error}", file=sys.stderr)
        return 2
    print(f"bw_wcell datasheet in {folder / 'bw_wcell.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
