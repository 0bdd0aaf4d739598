import hashlib
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import files, spice, weight, weightbench, window

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "veriloga" / "bw_weight.va"
DECK = ROOT / "benches" / "weight_va.sp"
AC_DECK = ROOT / "benches" / "weight_ac.sp"
CELL = "bw_weight"
PORTS = "IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N S0 S1 W0 W1 OUTP OUTN VDD VSS"
CORNER = "tt"
# the model beside the extracted netlist at the other corners, in the folder of the parameters
AWAY = "away.json"
# the weight codes W1 W0 = 00 to 11 and the dc bench's run of each on line pair 0
CODES = ("0.25", "0.5", "1", "2")
RUNS = ("w0.25", "w0.5", "w1", "w2")
LINE_CAPACITANCE = 100e-15
# (weight code, select code) of each point of benches/weight_va.sp, in the order it prints them. The gains at select
# code 0 and the bandwidth at weight 1 come from the same runs as the parameters, so they agree by construction; the
# other bandwidths and every figure at select codes 1 to 3 are independent.
POINTS = ((0, 0), (1, 0), (2, 0), (3, 0), (2, 1), (2, 2), (2, 3))
GAIN_TOLERANCE = 0.01
BANDWIDTH_TOLERANCE = 0.10
# openvaf compiles bw_weight.va in well under a second and reports no progress, so only a time can bound a hung run
COMPILE_SECONDS = 120
DIGEST_CHARACTERS = 16

# The dc bench steps the output over the whole swing, of which the model needs only the window's middle and a step
# either side. Each sweep is narrowed to those three points, which cuts the SKY130 run from about a minute to
# seconds; the end lies half a step past the last point so that rounding can't drop it.

# a stand-in for the mux bench, which needs bw_mux4 and bw_wcell apart and sums the leakage of three gates at one
# voltage; this one reads the current into each unselected line of the extracted bw_weight held at either rail
OFF_DECK = Path(__file__).resolve().parents[1] / "benches" / "weight_off.sp"
OFF_LINES = ("1p", "1n", "2p", "2n", "3p", "3n")


class VaModelError(Exception):
    pass


@dataclass
class Parameter:
    name: str
    value: float
    source: str


@dataclass
class Runs:
    """The run folders of one vamodel and the digests of the layout and extracted netlist they ran on. named is the
    folder that the parameters name, where the runs will lie once the step has succeeded (folder where not given)."""
    folder: Path
    netlist: Path
    layout_digest: str
    netlist_digest: str
    named: Path = None

    def label(self, name, root=Path(".")):
        where = _shown(Path(self.named or self.folder) / name, root)
        return (f"ngspice -b weight_{name}.sp in {where} ({CORNER}, {CELL}.gds "
                f"{self.layout_digest[:DIGEST_CHARACTERS]}, {CELL}.spice {self.netlist_digest[:DIGEST_CHARACTERS]})")


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _included(path, folder):
    """path as the deck in folder includes it, relative to folder, so that a deck run in a staging folder still names
    its netlist once the folder has moved into place."""
    return os.path.relpath(Path(path).resolve(), Path(folder).resolve())


def _shown(path, root):
    """path relative to root where it lies under it, so that the parameters name the folders as make does."""
    try:
        return str(Path(path).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def folder_of(kit, root=Path(".")):
    return Path(root) / "build" / kit.name / "va"


def middle_of(kit, build):
    """The middle of the output window in build/window.json."""
    try:
        low, high = window.read(build, kit)["window"]
    except window.WindowError as error:
        raise VaModelError(str(error)) from None
    return round((low + high) / 2, 6)


def extract(kit, root=Path("."), folder=None):
    """The extracted bw_weight of the built layout in folder (build/KIT/va), by signoff's extraction; the caller must
    not run two into one folder at once."""
    root = Path(root)
    folder = Path(folder) if folder else folder_of(kit, root)
    layout = root / "build" / kit.name / "gds" / f"{CELL}.gds"
    try:
        netlist = spice.extract(kit, (CELL,), folder, root, VaModelError)[CELL]
    except VaModelError as error:
        raise VaModelError(f"{layout} can't be extracted: {error}") from None
    header = re.search(rf"(?im)^\.subckt\s+{CELL}\s+(.*)$", netlist.read_text(errors="replace"))
    if header is None or header.group(1).split() != PORTS.split():
        raise VaModelError(f"{layout} extracts to no subcircuit {CELL} with the ports {PORTS}")
    return netlist


def _assemble(kit, corner, text, includes, where, folder):
    """A deck to run in folder with the kit's models, the corner and includes, as signoff assembles it."""
    lines = text.split("\n")
    body = [lines[0], spice.lib_line(kit, corner["process"], error=VaModelError), f".temp {corner['temp']}"]
    body += [f".include {_included(name, folder)}" for name in includes]
    replaced = 0
    for line in lines[1:]:
        if line.startswith(".param vdd"):
            line, replaced = f".param vdd={corner['vdd']}", replaced + 1
        body.append(line)
    if replaced != 1:
        raise VaModelError(f"{where} must hold one .param vdd line")
    return "\n".join(body)


def dc_deck(kit, corner, netlist, middle, folder=Path(".")):
    """benches/weight_dc.sp to run in folder on the extracted netlist, each output sweep narrowed to the window's
    middle and a step either side."""
    text = _assemble(kit, corner, weightbench.DECK.read_text(), [netlist], weightbench.DECK, folder)
    step = weightbench.OUTPUT_STEP
    return weightbench.narrowed(text, f"vo {middle - step:.6g} {middle + 1.5 * step:.6g} {step:g}", VaModelError)


def inputs(kit, root=Path(".")):
    """(middle of the window, window.spice, bw_weight.gds) of the build, each checked before anything runs."""
    build = Path(root) / "build" / kit.name
    middle = middle_of(kit, build)
    window_params = build / "window.spice"
    layout = build / "gds" / f"{CELL}.gds"
    for path, command in ((window_params, "bodweigh window"), (layout, "bodweigh build")):
        if not path.is_file():
            raise VaModelError(f"{path} is missing: run {command} {kit.name}")
    return middle, window_params, layout


def measure(kit, root=Path("."), folder=None, jobs=2, named=None):
    """Extracts bw_weight into folder and runs the dc, ac and off-line benches on it at tt, each in its own folder
    under it; named is the folder that the runs will be named by."""
    root = Path(root)
    folder = Path(folder) if folder else folder_of(kit, root)
    middle, window_params, layout = inputs(kit, root)
    layout_digest = _digest(layout)
    netlist = extract(kit, root, folder)
    runs = Runs(folder, netlist, layout_digest, _digest(netlist), named)

    corner = kit.corner(CORNER)
    decks = {"dc": dc_deck(kit, corner, netlist, middle, folder / "dc"),
             "ac": _assemble(kit, corner, AC_DECK.read_text(), [netlist, window_params], AC_DECK, folder / "ac"),
             "off": _assemble(kit, corner, OFF_DECK.read_text(), [netlist, window_params], OFF_DECK, folder / "off")}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        done = [pool.submit(spice.run, kit, folder / name, f"weight_{name}.sp", text, VaModelError)
                for name, text in decks.items()]
        for future in done:
            future.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return runs


def _dc_block(folder, run, voltage):
    try:
        return weightbench.at(weightbench.read_run(folder, run), voltage)
    except weightbench.BenchError as error:
        raise VaModelError(str(error)) from None


def _figures(block, code):
    try:
        return weightbench.figures_at(block, code)
    except weightbench.BenchError as error:
        raise VaModelError(str(error)) from None


def _middle_row(block, path):
    middle = int(abs(block[:, 0]).argmin())
    if abs(block[middle, 0]) > 1e-9 or middle == 0 or middle == len(block) - 1:
        raise VaModelError(f"{path} does not sweep the input through zero")
    return middle


def _output(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise VaModelError(f"{path} is missing, so the run that writes it did not finish") from None
    except OSError as problem:
        raise VaModelError(f"{path} can't be read: {problem.strerror or problem}") from None


def printed(output, name, where):
    """The one finite value that a run printed as name = value."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", output)
    if len(found) != 1:
        raise VaModelError(f"{where} holds {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise VaModelError(f"{where} gives {name} = {found[0]}, which is not a finite number")
    return value


def off_resistance(output, where):
    """(resistance, line, rail) of the leakiest unselected line: the least of rail less node over the line's current,
    over lines 1 to 3 held at either rail."""
    least = None
    for rail in (0, 1):
        level = printed(output, f"rail_{rail}", where)
        for line in OFF_LINES:
            node = printed(output, f"node_{line[-1]}_{rail}", where)
            current = printed(output, f"line_{line}_{rail}", where)
            resistance = (level - node) / current if current else math.inf
            if not resistance > 0 or math.isinf(resistance):
                raise VaModelError(f"{where}: the current of {current:g} A into line IN{line.upper()} at {level:g} V "
                                   f"does not run from the rail toward the node at {node:g} V")
            if least is None or resistance < least[0]:
                least = (resistance, line, level)
    return least


def parameters(kit, runs, build, root=Path(".")):
    """The model's parameters at tt from the runs that measure made, each with the run it came from."""
    middle = middle_of(kit, build)
    supply = kit.corner(CORNER)["vdd"]
    dc = runs.folder / "dc"
    dc_label, ac_label, off_label = (runs.label(name, root) for name in ("dc", "ac", "off"))
    found = []

    for code, name in enumerate(CODES):
        found.append(Parameter(f"weight_{code}", float(name),
                               f"bodweigh/weight.py, the weight of code {code:02b} ({weight.WEIGHTS[name]} output "
                               f"units a side)"))
    for code, (name, run) in enumerate(zip(CODES, RUNS)):
        gain = _figures(_dc_block(dc, run, middle), name)["gain"]
        found.append(Parameter(f"error_{code}", gain / float(name) - 1,
                               f"{dc_label}: weight_{run}.txt, gain at {middle:g} V over the weight, less 1"))

    # line pair 0 at weight 1: the line's voltage at zero signal and its slope with the current into it
    path = dc / "weight_w1.txt"
    block = _dc_block(dc, "w1", middle)
    zero = _middle_row(block, path)
    node_voltage = float(block[zero, 5])
    current = weightbench.SWEEP_GAIN / 2 * (block[zero + 1, 0] - block[zero - 1, 0])
    rise = block[zero + 1, 5] - block[zero - 1, 5]
    if not 0 < node_voltage < supply or not rise > 0:
        raise VaModelError(f"{path}: line IN0P at {middle:g} V reads {node_voltage:g} V, rising by {rise:g} V "
                           f"about zero signal, not inside the supply and rising")
    conductance = float(current / rise)
    found.append(Parameter("node_voltage", node_voltage,
                           f"{dc_label}: weight_w1.txt, IN0P at zero signal and {middle:g} V"))
    found.append(Parameter("node_conductance", conductance,
                           f"{dc_label}: weight_w1.txt, current over voltage of IN0P about zero signal at "
                           f"{middle:g} V"))

    # the input pole at weight 1, less the line's own 100 fF
    where = runs.folder / "ac" / "weight_ac.out"
    bandwidth = printed(_output(where), "bandwidth_w1_hz", where)
    if bandwidth <= 0:
        raise VaModelError(f"{where} gives a bandwidth of {bandwidth:g} Hz, not above zero")
    capacitance = conductance / (2 * math.pi * bandwidth) - LINE_CAPACITANCE
    if capacitance <= 0:
        raise VaModelError(f"{where}: the bandwidth of {bandwidth / 1e6:g} MHz lies above the pole of the 100 fF "
                           f"line alone on {1 / conductance / 1e3:.3g} kOhm, so the input node would have no "
                           f"capacitance")
    found.append(Parameter("node_capacitance", capacitance,
                           f"{ac_label}: bandwidth_w1_hz with the node conductance, less the 100 fF line"))

    where = runs.folder / "off" / "weight_off.out"
    resistance, line, level = off_resistance(_output(where), where)
    found.append(Parameter("off_resistance", resistance,
                           f"{off_label}: the leakiest unselected line, IN{line.upper()} at {level:g} V"))
    found.append(Parameter("tail_current", weight.TAIL_CURRENT, "bodweigh/weight.py, the input tail current I_T1"))
    found.append(Parameter("supply_current", _figures(_dc_block(dc, "w2", middle), "2")["supply_ua"] * 1e-6,
                           f"{dc_label}: weight_w2.txt, the cell's current at zero signal and {middle:g} V"))
    found.append(Parameter("output_voltage", middle,
                           f"build/{kit.name}/window.json, the middle of the output window"))

    # the sunk current of one output at zero signal against the output voltage, a step either side of the middle
    sunk = []
    for voltage in (middle - weightbench.OUTPUT_STEP, middle + weightbench.OUTPUT_STEP):
        block = _dc_block(dc, "w1", voltage)
        row = block[_middle_row(block, path)]
        sunk.append(-(row[2] + row[3]) / 2)
    slope = float((sunk[1] - sunk[0]) / (2 * weightbench.OUTPUT_STEP))
    if not slope >= 0:
        raise VaModelError(f"{path}: the sunk output current falls with the output voltage at {middle:g} V")
    found.append(Parameter("output_conductance", slope,
                           f"{dc_label}: weight_w1.txt, sunk current of one output against the output voltage at "
                           f"{middle:g} V, per unit of weight"))

    for parameter in found:
        if not math.isfinite(parameter.value):
            raise VaModelError(f"the model parameter {parameter.name} from {parameter.source} is not finite")
    return found


def params_text(kit, found):
    lines = [f"* parameters of veriloga/{CELL}.va on {kit.name} at {CORNER}, generated by bodweigh vamodel "
             f"{kit.name} from its own runs on the output of signoff extract signoff/weight_{kit.name}.toml {CELL}; "
             f"the line above each names its source"]
    for parameter in found:
        lines += [f"* {parameter.source}", f".param va_{parameter.name}={parameter.value:.10g}"]
    return "\n".join(lines) + "\n"


def write(kit, root=Path("."), folder=None, jobs=2, named=None):
    """Measures the extracted bw_weight and writes folder/bw_weight.params (folder is build/KIT/va, or a staging
    folder that will take the place of named); returns the runs and the path."""
    root = Path(root)
    runs = measure(kit, root, folder, jobs, named)
    text = params_text(kit, parameters(kit, runs, root / "build" / kit.name, root))
    path = runs.folder / f"{CELL}.params"
    files.writable(path)
    files.write_text(path, text)
    return runs, path


def compile_model(target, source=SOURCE, program="openvaf"):
    """Compiles the Verilog-A source into an OSDI module at target, which a failed compilation leaves as it was."""
    found = shutil.which(program)
    if found is None:
        raise VaModelError(f"{program} is not installed, so {source} can't be compiled")

    def compiled(partial):
        try:
            done = subprocess.run([found, str(source), "-o", str(partial)], capture_output=True, text=True,
                                  errors="replace", timeout=COMPILE_SECONDS)
        except subprocess.TimeoutExpired:
            raise VaModelError(f"{program} did not finish {source} within {COMPILE_SECONDS} s") from None
        if done.returncode != 0 or not partial.is_file():
            said = [line for line in (done.stderr + done.stdout).split("\n") if line.strip()]
            raise VaModelError(f"{program} failed on {source}: {said[-1] if said else f'exit {done.returncode}'}")

    return files.replace(target, compiled)


def deck(kit, corner, netlist, params, window_params, osdi, path=DECK, folder=Path(".")):
    """The comparison bench to run in folder with the kit's models, the corner, the extracted netlist, the window,
    the model's parameters and the OSDI module."""
    lines = Path(path).read_text().split("\n")
    body = [lines[0], spice.lib_line(kit, corner["process"], error=VaModelError), f".temp {corner['temp']}"]
    body += [f".include {_included(name, folder)}" for name in (netlist, window_params, params)]
    replaced = {"vdd": 0, "osdi": 0}
    for line in lines[1:]:
        if line.startswith(".param vdd"):
            line, replaced["vdd"] = f".param vdd={corner['vdd']}", replaced["vdd"] + 1
        elif line.strip().startswith("pre_osdi"):
            line, replaced["osdi"] = f"pre_osdi {_included(osdi, folder)}", replaced["osdi"] + 1
        body.append(line)
    if replaced != {"vdd": 1, "osdi": 1}:
        raise VaModelError(f"{path} must hold one .param vdd line and one pre_osdi line")
    return "\n".join(body)


@dataclass
class Point:
    code: int
    select: int
    netlist_gain: float
    model_gain: float
    netlist_bandwidth: float
    model_bandwidth: float

    @property
    def gain_deviation(self):
        return self.model_gain / self.netlist_gain - 1

    @property
    def bandwidth_deviation(self):
        return self.model_bandwidth / self.netlist_bandwidth - 1

    def failures(self):
        where = f"weight {CODES[self.code]} on line pair {self.select}"
        found = []
        if abs(self.gain_deviation) > GAIN_TOLERANCE:
            found.append(f"the model's gain at {where} is {self.gain_deviation * 100:+.2f} % off the netlist's, "
                         f"past {GAIN_TOLERANCE * 100:g} %")
        if abs(self.bandwidth_deviation) > BANDWIDTH_TOLERANCE:
            found.append(f"the model's bandwidth at {where} is {self.bandwidth_deviation * 100:+.1f} % off the "
                         f"netlist's, past {BANDWIDTH_TOLERANCE * 100:g} %")
        return found

    def line(self):
        return (f"| {CODES[self.code]} | {self.select} | {self.netlist_gain:.5f} | {self.model_gain:.5f} | "
                f"{self.gain_deviation * 100:+.3f} | {self.netlist_bandwidth / 1e6:.3f} | "
                f"{self.model_bandwidth / 1e6:.3f} | {self.bandwidth_deviation * 100:+.2f} |")


HEADER = ["| weight | line pair | netlist gain | model gain | gain off (%) | netlist bandwidth (MHz) | "
          "model bandwidth (MHz) | bandwidth off (%) |", "|---|---|---|---|---|---|---|---|"]


def read_points(output, where):
    """The points that the comparison bench printed; a figure printed other than once, or not a finite number above
    zero, is an error."""
    points = []
    for index, (code, select) in enumerate(POINTS):
        figures = []
        for name in ("netlist_gain", "model_gain", "netlist_bandwidth_hz", "model_bandwidth_hz"):
            found = re.findall(rf"(?m)^{name}_{index}\s*=\s*(\S+)\s*$", output)
            if len(found) != 1:
                raise VaModelError(f"the comparison bench in {where} printed {len(found)} values of {name}_{index}")
            try:
                value = float(found[0])
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value <= 0:
                raise VaModelError(f"the comparison bench in {where} printed {name}_{index} = {found[0]}")
            figures.append(value)
        points.append(Point(code, select, *figures))
    return points


def compare(kit, netlist, params, osdi, folder, root=Path("."), corner=CORNER):
    """Runs the model beside the extracted netlist at a corner (tt unless named) in folder; returns the points."""
    window_params = Path(root) / "build" / kit.name / "window.spice"
    for path, command in ((params, "bodweigh vamodel"), (window_params, "bodweigh window"),
                          (netlist, "bodweigh vamodel")):
        if not Path(path).is_file():
            raise VaModelError(f"{path} is missing: run {command} {kit.name}")
    output = spice.run(kit, folder, "weight_va.sp",
                       deck(kit, kit.corner(corner), netlist, params, window_params, osdi, folder=folder), VaModelError)
    return read_points(output, folder)


def spread(points):
    """(least, greatest) bandwidth and the gain of greatest magnitude, each off the netlist's in %, of a corner's
    points."""
    if not points:
        raise VaModelError("the comparison gave no points")
    bandwidths = [point.bandwidth_deviation * 100 for point in points]
    gain = max((point.gain_deviation * 100 for point in points), key=abs)
    return {"bandwidth_pct": [min(bandwidths), max(bandwidths)], "gain_pct": gain}


def away(kit, netlist, params, osdi, folder, jobs=2, root=Path(".")):
    """{corner: spread} of the model, whose parameters are those of tt, beside the extracted netlist at every other
    corner of the kit, each run in folder/CORNER; the figures show how far the model strays from tt and are held
    to no bound."""
    corners = [corner["name"] for corner in kit.corners if corner["name"] != CORNER]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = pool.map(lambda name: spread(compare(kit, netlist, params, osdi, Path(folder) / name, root, name)),
                         corners)
        return dict(zip(corners, found))
