import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import cells, files, netlist, sizing

# a hung deck ends the run as an error. The deck reports no progress that a count could bound, so the guard is in
# seconds, far beyond the 3 to 4 s that a cell of SG13G2 takes on two cores
TIMEOUT = 300
# a hung reader of a report ends the run as an error, in seconds for the same reason, against 0.8 s on two cores
READ_TIMEOUT = 120
# klayout -b -v answers in 0.3 s and prints nothing until it is done, so its guard is in seconds too
VERSION_TIMEOUT = 60
# the deck's README asks for this KLayout or newer
LEAST_KLAYOUT = (0, 30, 2)
# the deck's closing line in its log, after compare and flag_missing_ports
MATCHED = "Congratulations! Netlists match."
DIFFERED = "ERROR : Netlists don't match"
SHOWN = 3


class LvsError(Exception):
    """The deck can't be run to its end, or its report can't be read."""


@dataclass
class Result:
    cell: str
    matched: bool
    layout: dict
    schematic: dict
    unmatched: list
    instances: int
    dummies: int
    seconds: float

    def line(self):
        def counted(side):
            return f"{side['devices']} devices and {side['nets']} nets"

        line = (f"{self.cell}: {'match' if self.matched else 'mismatch'}, layout {counted(self.layout)}, "
                f"schematic {counted(self.schematic)}")
        if not self.matched:
            more = len(self.unmatched) - SHOWN
            line += f", unmatched {', '.join(self.unmatched[:SHOWN])}" + (f" and {more} more" if more > 0 else "")
        return line

    def record(self, folder):
        return {"verdict": "match" if self.matched else "mismatch", "layout": self.layout,
                "schematic": self.schematic, "netlist_devices": self.instances, "dummies_left_out": self.dummies,
                "unmatched": self.unmatched, "seconds": round(self.seconds, 1),
                "report": str(folder / self.cell / f"{self.cell}.lvsdb")}


def deck(kit):
    """The kit's deck, or None where its table names none."""
    if kit.lvs_deck is None:
        return None
    path = Path(os.path.expandvars(kit.lvs_deck))
    if "$" in str(path) or not path.is_file():
        raise LvsError(f"kit {kit.name}: LVS deck {path} does not exist")
    return path


def version(text):
    found = re.search(r"KLayout (\d+)\.(\d+)(?:\.(\d+))?", text)
    if not found:
        raise LvsError(f"klayout -b -v printed {text.strip()[:60]!r}, not a version")
    number = tuple(int(part or 0) for part in found.groups())
    if number < LEAST_KLAYOUT:
        least = ".".join(str(part) for part in LEAST_KLAYOUT)
        raise LvsError(f"KLayout {'.'.join(str(part) for part in number)} is older than {least}, "
                       f"which the kit's LVS deck needs")
    return ".".join(str(part) for part in number)


def klayout():
    if shutil.which("klayout") is None:
        raise LvsError("klayout is not on PATH")
    try:
        done = subprocess.run(["klayout", "-b", "-v"], capture_output=True, text=True, timeout=VERSION_TIMEOUT,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LvsError(f"klayout -b -v did not answer in {VERSION_TIMEOUT} s") from None
    return version(done.stdout + done.stderr)


def drawn(kit, folder):
    """The cells that the kit's build draws, from sizing.json and the table of blocks."""
    sizes = sizing.read_all(folder, kit)
    blocks = [(entry, entry.describe(sizes["blocks"])) for entry in cells.BLOCKS.values() if entry.draw]
    return [block.cell for entry, block in blocks if block is not None]


def schematic(kit, folder, cell, remedy=None):
    """The deck's form of a cell's netlist, with the netlists of the cells it instantiates, and the counts of its
    device instances and of the dummies left out."""
    models = {kit.model(kind).lower() for kind in kit.devices}
    circuits = {}
    wanted = [cell]
    lines = []
    instances = dummies = 0
    while wanted:
        name = wanted.pop(0)
        if name in circuits:
            continue
        path = files.given(Path(folder) / f"{name}.spice", LvsError, "netlist", remedy)
        circuits.update(netlist.subcircuits(path, LvsError))
        if name not in circuits:
            raise LvsError(f"{path} holds no subcircuit {name}")
        pins, body = circuits[name]
        lines.append(f".subckt {name} {' '.join(pins)}")
        for number, words in body:
            parameters = next((index for index, word in enumerate(words) if "=" in word), len(words))
            model, nets = words[parameters - 1], words[1:parameters - 1]
            if model.lower() not in models:
                if parameters < len(words):
                    raise LvsError(f"{path} line {number}: an instance of {model} takes no parameters")
                wanted.append(model)
                lines.append(" ".join(words))
                continue
            if len(nets) != 4:
                raise LvsError(f"{path} line {number}: {model} needs 4 nets, not {len(nets)}")
            instances += 1
            # the deck purges layout devices with every terminal on one net, so the schematic drops them too
            if len(set(nets)) == 1:
                dummies += 1
                continue
            # the deck's reader takes devices only as M elements, and X lines as subcircuit calls
            lines.append(" ".join([f"M{words[0][1:]}"] + words[1:]))
        lines.append(".ends")
    heading = f"* {cell} for {kit.name}, written by bodweigh lvs for the kit's KLayout LVS deck"
    return "\n".join([heading] + lines) + "\n", instances, dummies


def _run(command, folder, timeout):
    with open(folder / "klayout.out", "w") as output:
        try:
            process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise LvsError("klayout is not on PATH") from None
        try:
            return process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            raise LvsError(f"the deck did not finish in {timeout:g} s in {folder}") from None
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()


def _said(path):
    """The deck's last error line in its output, or its last line."""
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    errors = [line for line in lines if "ERROR" in line]
    return (errors or lines or ["no output"])[-1][:200]


def verdict(log):
    """True or False from the deck's closing line in its log."""
    if not log.is_file():
        raise LvsError(f"{log} is missing: the deck wrote no log")
    text = log.read_text(errors="replace")
    if MATCHED in text and DIFFERED not in text:
        return True
    if DIFFERED in text and MATCHED not in text:
        return False
    raise LvsError(f"{log} holds no verdict of the deck")


def summary(report, cell):
    """Counts and unmatched items of a report, read in this process."""
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as problem:
        raise LvsError(f"{report} can't be read: {str(problem).splitlines()[0]}") from None
    xref = lvs.xref()
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    if lvs.netlist() is None or lvs.reference is None or xref is None:
        raise LvsError(f"{report} holds no layout netlist, schematic or cross reference")
    pairs = list(xref.each_circuit_pair())
    top = [pair for pair in pairs
           if any(circuit is not None and circuit.name.lower() == cell.lower()
                  for circuit in (pair.first(), pair.second()))]
    # a layout with nothing the deck extracts, such as another kit's, leaves both netlists empty
    if len(top) != 1:
        sides = {}
        for side, netlist in (("layout", lvs.netlist()), ("schematic", lvs.reference)):
            name = next((circuit.name for circuit in netlist.each_circuit() if circuit.name.lower() == cell.lower()),
                        None)
            sides[side] = _counted(netlist, name) if name else _counted(None)
        return dict(sides, unmatched=[], compared=False)
    top = top[0]
    if top.first() is None or top.second() is None:
        side = "layout" if top.second() is None else "schematic"
        return {"layout": _counted(None), "schematic": _counted(None), "unmatched": [f"{cell} only in the {side}"]}

    unmatched = []
    for pair in pairs:
        if pair.first() is None or pair.second() is None:
            unmatched.append(_named("circuit", pair))
            continue
        for kind, items in (("device", xref.each_device_pair), ("net", xref.each_net_pair),
                            ("port", xref.each_pin_pair), ("instance", xref.each_subcircuit_pair)):
            for item in items(pair):
                # a top port is named on both sides, as flag_missing_ports asks
                named = kind != "port" or pair is not top or (
                    item.first() is not None and item.second() is not None
                    and item.first().expanded_name().lower() == item.second().expanded_name().lower())
                if item.first() is None or item.second() is None or item.status() not in good or not named:
                    unmatched.append(_named(kind, item))
    return {"layout": _counted(lvs.netlist(), top.first().name),
            "schematic": _counted(lvs.reference, top.second().name), "unmatched": unmatched}


def _named(kind, item):
    layout, schematic = (None if part is None else getattr(part, "expanded_name", lambda: part.name)()
                         for part in (item.first(), item.second()))
    if layout is None:
        return f"{kind} {schematic} only in the schematic"
    if schematic is None:
        return f"{kind} {layout} only in the layout"
    return f"{kind} {layout}" if layout.lower() == schematic.lower() else f"{kind} {layout} / {schematic}"


def _counted(netlist, name=None):
    # counted on a flattened copy; each_net on a circuit reached through the cross reference aborts the
    # interpreter at its exit with the klayout 0.30.14 module
    if netlist is None:
        return {"devices": 0, "nets": 0, "ports": 0}
    flat = netlist.dup()
    flat.flatten()
    circuit = flat.circuit_by_name(name)
    if circuit is None:
        raise LvsError(f"the report's netlist holds no circuit {name}")
    return {"devices": sum(1 for _ in circuit.each_device()), "nets": sum(1 for _ in circuit.each_net()),
            "ports": circuit.pin_count()}


def read(report, log, cell, gds=None):
    """The counts and unmatched items of a report, with the deck's own verdict."""
    report = Path(report).resolve()
    if not report.is_file():
        raise LvsError(f"{report} is missing: the deck wrote no report")
    # KLayout's reader can corrupt its heap on a truncated report, so each report is read in a process of its own
    try:
        done = subprocess.run([sys.executable, "-m", "bodweigh.klvs", str(report), cell], capture_output=True,
                              text=True, timeout=READ_TIMEOUT, stdin=subprocess.DEVNULL,
                              cwd=Path(__file__).resolve().parents[1])
    except subprocess.TimeoutExpired:
        raise LvsError(f"{report} was not read in {READ_TIMEOUT} s") from None
    if done.returncode < 0:
        raise LvsError(f"{report} can't be read: the reader ended on {signal.Signals(-done.returncode).name}")
    if done.returncode != 0:
        lines = done.stderr.strip().splitlines() or [f"the reader ended with exit {done.returncode}"]
        raise LvsError(lines[-1].removeprefix("bodweigh: "))
    try:
        data = json.loads(done.stdout)
        if not (isinstance(data["unmatched"], list) and all(isinstance(data[side]["devices"], int)
                                                            for side in ("layout", "schematic"))):
            raise TypeError
    except (ValueError, KeyError, TypeError):
        raise LvsError(f"{report} can't be read: the reader printed no summary") from None
    matched = verdict(Path(log))
    if not data.pop("compared", True):
        if matched:
            raise LvsError(f"{report} holds no comparison of {cell}, though the deck's log reads a match")
        data["unmatched"] = [f"the deck extracted no {cell} from {gds or 'the layout'}"]
    if matched and data["unmatched"]:
        matched = False
    if not matched and not data["unmatched"]:
        data["unmatched"] = ["none in the cross reference, though the deck's log reads a mismatch"]
    return matched, data


def compare(kit, gds, spice, folder, cell, timeout=TIMEOUT, remedy=None):
    """Runs the kit's deck on one GDS against the cell's netlist in spice, in folder, and reads its report."""
    path = deck(kit)
    if path is None:
        raise LvsError(f"kit {kit.name}: its table names no KLayout LVS deck")
    given, folder = Path(gds), Path(folder).resolve()
    files.read_top(given, LvsError, cell, remedy)
    gds = given.resolve()
    text, instances, dummies = schematic(kit, spice, cell, remedy)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(text)
    report, log = folder / f"{cell}.lvsdb", folder / f"{cell}.log"
    command = ["klayout", "-b", "-r", str(path), "-rd", f"input={gds}", "-rd", f"topcell={cell}",
               "-rd", f"schematic={netlist}", "-rd", f"report={report}", "-rd", f"log={log}",
               "-rd", f"target_netlist={folder / f'{cell}_extracted.cir'}", "-rd", "run_mode=flat"]
    start = time.monotonic()
    code = _run(command, folder, timeout)
    seconds = time.monotonic() - start
    if code != 0:
        raise LvsError(f"the deck ended with exit {code} on {cell}: {_said(folder / 'klayout.out')}")
    matched, data = read(report, log, cell, given)
    return Result(cell, matched, data["layout"], data["schematic"], data["unmatched"], instances, dummies, seconds)


def check(kit, folder, names, runs, timeout=TIMEOUT):
    """Every cell's GDS under folder/gds against its netlist under folder/spice, one run at a time, each in a folder
    of its own under runs."""
    folder = Path(folder)
    deck(kit)
    klayout()
    if not names:
        raise LvsError(f"kit {kit.name}: the build draws no cell")
    remedy = files.rebuild(kit)
    for cell in names:
        files.read_top(folder / "gds" / f"{cell}.gds", LvsError, cell, remedy)
        schematic(kit, folder / "spice", cell, remedy)
    return [compare(kit, folder / "gds" / f"{cell}.gds", folder / "spice", Path(runs) / cell, cell, timeout, remedy)
            for cell in names]


def write(kit, results, folder):
    folder = Path(folder)
    data = {"kit": kit.name, "deck": str(deck(kit)), "klayout": klayout(),
            "cells": {result.cell: result.record(folder / "lvs") for result in results}}
    return files.write_text(folder / "lvs.json", json.dumps(data, indent=2) + "\n")


if __name__ == "__main__":
    try:
        print(json.dumps(summary(sys.argv[1], sys.argv[2])))
    except LvsError as error:
        print(f"bodweigh: {error}", file=sys.stderr)
        sys.exit(2)
