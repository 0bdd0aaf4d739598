import argparse
import signal
import sys
import threading
from pathlib import Path

from . import kit as kits
from . import cells, files, fit, netlist, predict, sizing
from .circuit import CircuitError
from .layout.canvas import LayoutError

BUILD = Path("build")


def build(arguments):
    kit = kits.load(arguments.kit)
    folder = BUILD / kit.name
    sizes = sizing.size(kit, fit.read(folder, kit))

    # every cell is netlisted and drawn before any file is replaced, so a failed drawing leaves the old set whole
    made = []
    for name, entry in cells.BLOCKS.items():
        block = entry.describe(sizes["blocks"][name])
        made.append((block.cell, netlist.subcircuit(kit, block), entry.draw(kit, block)))
    targets = [folder / "sizing.json"]
    for cell, _, _ in made:
        targets += [folder / "spice" / f"{cell}.spice", folder / "gds" / f"{cell}.gds"]
    files.writable(*targets)
    sizing.write(sizes, folder)
    for cell, text, canvas in made:
        netlist.write(text, folder / "spice" / f"{cell}.spice")
        canvas.write(folder / "gds" / f"{cell}.gds")
        print(f"{kit.name}: {cell} built in {folder}")
    return 0


def fit_command(arguments):
    kit = kits.load(arguments.kit)
    documents = [Path(arguments.doc) / f"fits_{kit.name}.{suffix}" for suffix in ("md", "png")] if arguments.doc else []
    files.writable(BUILD / kit.name / "fit.json", *documents)
    data = fit.fit_kit(kit, BUILD / kit.name, jobs=arguments.jobs)
    count = sum(len(lengths) for corner in data["corners"].values() for lengths in corner["devices"].values())
    print(f"{kit.name}: {count} fits at {len(data['corners'])} corners in {BUILD / kit.name / 'fit.json'}")
    if arguments.doc:
        from . import fitdoc
        fitdoc.write(kit, data, BUILD / kit.name / "fit", Path(arguments.doc))
    return 0


def check_command(arguments):
    kit = kits.load(arguments.kit)
    folder = BUILD / kit.name
    fits = fit.read(folder, kit)
    # every sizing is read before the first row, so a bad one prints nothing
    sizes = {name: sizing.read(folder, name, kit, fits) for name in cells.BLOCKS}
    failed = 0
    print("block   corner        V_1 (V)   V_2 (V)   I_1 (uA)  I_2 (uA)  gain    verdict")
    for name, entry in cells.BLOCKS.items():
        for corner in kit.corners:
            linear, row = entry.check(kit, folder, fits, sizes[name], corner["name"])
            failed += not linear
            print(f"{name:7s} {corner['name']:12s}  {row}")
    return 1 if failed else 0


def predict_command(arguments):
    kit = kits.load(arguments.kit)
    gain = cells.gain(kit, arguments.block, arguments.corner, BUILD / kit.name)
    print(f"predicted_gain = {gain:.6g} {cells.BLOCKS[arguments.block].unit}")
    return 0


class Stopped(Exception):
    pass


# a stop ends the ngspice runs in flight and replaces no output; a signal the caller ignores stays ignored
STOPS = {signal.SIGTERM: 143, signal.SIGHUP: 129, signal.SIGINT: 130}


def _stop(number, frame):
    fit.stop_runs()
    raise Stopped(signal.Signals(number).name)


def _folder(text):
    if not text:
        raise argparse.ArgumentTypeError("--doc names no folder")
    return text


def _jobs(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"--jobs {text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"--jobs {value} must be 1 or more")
    return value


def main(argv=None):
    parser = files.Parser(prog="bodweigh")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="size, netlist and lay out every cell of a kit")
    command.add_argument("kit")
    command.set_defaults(run=build)
    command = commands.add_parser("fit", help="fit beta, V_Th, body and drain terms at every corner of a kit")
    command.add_argument("kit")
    command.add_argument("--jobs", type=_jobs, default=2)
    command.add_argument("--doc", type=_folder, help="also write the fit table and plots into this folder")
    command.set_defaults(run=fit_command)
    command = commands.add_parser("check", help="reference parameters and linearity verdict of every built block")
    command.add_argument("kit")
    command.set_defaults(run=check_command)
    command = commands.add_parser("predict", help="the tool's gain of a block at a corner")
    command.add_argument("kit")
    command.add_argument("block", choices=list(cells.BLOCKS))
    command.add_argument("--corner", required=True)
    command.set_defaults(run=predict_command)
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code
    previous = {}
    if threading.current_thread() is threading.main_thread():
        previous = {number: signal.signal(number, _stop) for number in STOPS
                    if signal.getsignal(number) is not signal.SIG_IGN}
    try:
        return arguments.run(arguments)
    except (kits.KitError, sizing.SizingError, LayoutError, CircuitError, predict.PredictError, fit.FitError) as error:
        print(f"bodweigh: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"bodweigh: {files.os_problem(error)}", file=sys.stderr)
        return 2
    except (Stopped, KeyboardInterrupt) as error:
        fit.stop_runs()
        name = str(error) if isinstance(error, Stopped) else "SIGINT"
        print(f"bodweigh: stopped by {name}; the files it had not finished were left as they were", file=sys.stderr)
        return STOPS[getattr(signal, name)]
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
