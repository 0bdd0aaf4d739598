import math
import re
from pathlib import Path

import numpy as np

from . import netlist, spice

# the dc bench's runs: the four weights on line 0, then weight 1 on lines 1 to 3
RUNS = {"w0.25": ("0.25", 0), "w0.5": ("0.5", 0), "w1": ("1", 0), "w2": ("2", 0), "s1": ("1", 1), "s2": ("1", 2),
        "s3": ("1", 3)}
# columns: sweep (uA/V on each side), output voltage, i(vmp), i(vmn), i(vdd), selected line P
COLUMNS = 6
SWEEP_GAIN = 2e-6
OUTPUT_STEP = 0.025
FULL_SCALE = 5e-6
DECK = Path(__file__).resolve().parents[1] / "benches" / "weight_dc.sp"
CELLS = ("bw_wcell", "bw_mux4", "bw_weight")


class BenchError(Exception):
    pass


def read_sweep(path, columns, error=None):
    """{output voltage: rows at that voltage} of a table of a two-way sweep, the input inside the output voltage."""
    error = error or BenchError
    rows = spice.read_table(path, columns, error)
    steps = int(np.argmax(np.diff(rows[:, 0]) < 0)) + 1
    if steps < 5 or len(rows) % steps:
        raise error(f"{path} does not hold a whole two-way sweep")
    return {round(float(block[0, 1]), 4): block for block in np.split(rows, len(rows) // steps)}


# the output sweep of each run of DECK, which a bench that needs only some output voltages narrows
DC_SWEEP = "vo 0.4 $&top 0.025"


def narrowed(text, sweep, error=None):
    """A deck of DECK with the output sweep of each run replaced by sweep."""
    error = error or BenchError
    if text.count(DC_SWEEP) != len(RUNS):
        raise error(f"{DECK} does not sweep the output as '{DC_SWEEP}' in each of its {len(RUNS)} runs")
    return text.replace(DC_SWEEP, sweep)


def read_run(folder, run):
    """{output voltage: rows at that voltage} of one run's two-way sweep."""
    return read_sweep(Path(folder) / f"weight_{run}.txt", COLUMNS)


def figures_at(block, code):
    """Gain, gain error and nonlinearity in %, supply current and line voltage at zero signal, and the line voltage
    at +0.5 I_T1."""
    signal = SWEEP_GAIN * block[:, 0]
    # vmp and vmn carry the sunk output currents from vo into the cell, so they read negative
    output = -(block[:, 2] - block[:, 3])
    slope, offset = np.polyfit(signal, output, 1)
    nominal = float(code)
    residual = np.max(np.abs(output - (slope * signal + offset)))
    middle = int(np.argmin(np.abs(block[:, 0])))
    supply = -block[middle, 4] - block[middle, 2] - block[middle, 3]
    values = {"gain": float(slope), "gain_error_pct": abs(slope / nominal - 1) * 100,
              "nonlinearity_pct": float(residual / (FULL_SCALE * nominal) * 100), "supply_ua": float(supply * 1e6),
              "line_zero_v": float(block[middle, 5]), "line_v": float(block[int(np.argmax(block[:, 0])), 5])}
    if not all(math.isfinite(value) for value in values.values()):
        raise BenchError("the bench's figures are not finite")
    return values


def read_all(folder, runs=RUNS):
    """{run: {output voltage: figures}} of every run of the bench in folder."""
    return {run: {voltage: figures_at(block, RUNS[run][0]) for voltage, block in read_run(folder, run).items()}
            for run in runs}


def at(table, voltage):
    """The figures of a run at an output voltage of the bench's grid; a voltage off the grid is an error."""
    for key, values in table.items():
        if abs(key - voltage) < 1e-6:
            return values
    raise BenchError(f"the bench swept no output voltage of {voltage:g} V")


def deck(kit, corner, netlists, path=DECK):
    """A bench deck with the kit's models, the corner and the cells' netlists, as signoff assembles it."""
    lines = Path(path).read_text().split("\n")
    body = [lines[0], spice.lib_line(kit, corner["process"], error=BenchError), f".temp {corner['temp']}"]
    body += [f".include {Path(folder).resolve()}" for folder in netlists]
    for line in lines[1:]:
        body.append(f".param vdd={corner['vdd']}" if line.startswith(".param vdd") else line)
    return "\n".join(body)


def run(kit, corner, build, folder):
    """Runs the dc bench on the schematic netlists in build at one corner and returns read_all of its folder."""
    netlists = [Path(build) / "spice" / f"{cell}.spice" for cell in CELLS]
    spice.run(kit, folder, "weight_dc.sp", deck(kit, corner, netlists), BenchError)
    return read_all(folder)


SETTLING = Path(__file__).resolve().parents[1] / "benches" / "weight_tran.sp"
SETTLING_FIGURES = ("settle_up_ns", "settle_down_ns", "weight_ratio")
EDGES = ("up", "down")

# the waveform is written from the bench's own edge windows and final values, ahead of its print line
PRINT_LINE = "print settle_up_ns settle_down_ns weight_ratio"
WAVEFORM = "weight_tran.txt"
WAVEFORM_LINES = ("let final = high * up + low * down", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {WAVEFORM} output up down final")
# columns: time, differential output, the up and down windows (1 inside), the final value of each window
WAVEFORM_COLUMNS = 5


def with_waveform(text, error=None):
    """The settling deck with the lines that write its waveform."""
    error = error or BenchError
    lines = text.split("\n")
    if lines.count(PRINT_LINE) != 1:
        raise error(f"{SETTLING} does not hold the line '{PRINT_LINE}' once")
    at = lines.index(PRINT_LINE)
    return "\n".join(lines[:at] + list(WAVEFORM_LINES) + lines[at:])


# the extracted cell's outputs take a spike of charge in the first few ns after an edge, which the settling's
# later overshoot is read without
LATER_SECONDS = 5e-9


def peaks(path, error=None, after=0.0):
    """{edge: peak_pct} of a settling waveform: the largest excursion of the output past its final value from after
    seconds into the edge's window, in the direction of the edge's step and in % of the step, or 0 where the output
    never passes it."""
    error = error or BenchError
    rows = spice.read_table(path, WAVEFORM_COLUMNS, error)
    if len(rows) < 2 or np.any(np.diff(rows[:, 0]) <= 0):
        raise error(f"{path} does not hold a waveform whose time rises from row to row")
    inside, final = {}, {}
    for column, edge in enumerate(EDGES, 2):
        window = rows[:, column]
        if not np.all((window == 0) | (window == 1)) or not window.any():
            raise error(f"{path} does not mark the {edge} edge's window with 1 and the rest with 0")
        inside[edge] = window == 1
    if np.any(inside["up"] & inside["down"]):
        raise error(f"{path} marks rows inside both edges' windows")
    for edge in EDGES:
        values = rows[inside[edge], 4]
        if np.ptp(values) > 1e-9 * max(abs(values[0]), 1e-12):
            raise error(f"{path} gives more than one final value inside the {edge} edge's window")
        final[edge] = float(values[0])
    step = final["up"] - final["down"]
    if not abs(step) > 0:
        raise error(f"{path} holds no step between the final values of its two edges")

    found = {}
    for edge, direction in zip(EDGES, (step, -step)):
        times = rows[inside[edge], 0]
        later = times >= times[0] + after
        if not later.any():
            raise error(f"{path} holds no time {after * 1e9:g} ns into the {edge} edge's window")
        excursion = (rows[inside[edge], 1][later] - final[edge]) / direction
        found[edge] = max(float(np.max(excursion)), 0.0) * 100
    return found


def extracted_netlist(path, cell_netlist):
    """Refuses, before any run, an extracted netlist of bw_weight that is missing, not a text file, or holds no
    .subckt bw_weight with the ports of cell_netlist (the schematic one)."""
    path = Path(path)
    where = f"--extracted {path}"
    if not path.exists():
        raise BenchError(f"{where} is missing")
    if path.is_dir():
        raise BenchError(f"{where} is a folder, not a netlist of bw_weight")
    if not path.is_file():
        raise BenchError(f"{where} is not a plain file")
    data = path.read_bytes()
    if not data.strip():
        raise BenchError(f"{where} is empty")
    try:
        data.decode("utf-8")
    except UnicodeDecodeError as problem:
        raise BenchError(f"{where} is not a text file: byte {problem.start} is not UTF-8") from None
    if b"\0" in data:
        raise BenchError(f"{where} is not a text file: it holds a zero byte")

    def ports(source, error):
        headers = [line.upper().split()[2:] for _, line in netlist.statements(source, error)
                   if line.split()[0].lower() == ".subckt" and line.lower().split()[1:2] == ["bw_weight"]]
        return headers[0] if len(headers) == 1 else None

    wanted = ports(cell_netlist, BenchError)
    if wanted is None:
        raise BenchError(f"{cell_netlist} holds no one .subckt bw_weight: run bodweigh build")
    given = ports(path, BenchError)
    if given is None:
        raise BenchError(f"{where} holds no one .subckt bw_weight")
    if given != wanted:
        raise BenchError(f"{where}: .subckt bw_weight has the ports {' '.join(given)}, not {' '.join(wanted)} as "
                         f"{cell_netlist} has")
    return path


def settling(kit, corner, build, folder, extracted=None):
    """Settling after the code change 10 to 11 and back at one corner, from the transient bench, on the schematic
    netlists in build or on an extracted netlist of bw_weight, with the peak excursion after each edge."""
    cells = [Path(extracted)] if extracted else [Path(build) / "spice" / f"{cell}.spice" for cell in CELLS]
    missing = [path for path in cells if not path.is_file()]
    if missing:
        raise BenchError(f"{missing[0]} is missing, so the settling can't be simulated on it")
    netlists = cells + [Path(build) / "window.spice"]
    output = spice.run(kit, folder, "weight_tran.sp", with_waveform(deck(kit, corner, netlists, SETTLING)),
                       BenchError)
    values = {}
    for name in SETTLING_FIGURES:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output)
        if len(found) != 1:
            raise BenchError(f"the settling run in {folder} printed {len(found)} values of {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"the settling run in {folder} printed {name} = {found[0]}") from None
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise BenchError(f"the settling run in {folder} printed {name} = {found[0]}")
    for key, after in (("peak_pct", 0.0), ("later_peak_pct", LATER_SECONDS)):
        values[key] = {edge: round(value, 3) for edge, value in peaks(Path(folder) / WAVEFORM, after=after).items()}
    return values
