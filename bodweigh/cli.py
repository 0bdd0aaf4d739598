import argparse
import sys
from pathlib import Path

from . import kit as kits
from . import netlist, predict, sizing
from .layout import mirror as mirror_layout
from .layout.canvas import LayoutError

BUILD = Path("build")


def build(arguments):
    kit = kits.load(arguments.kit)
    folder = BUILD / kit.name
    sizes = sizing.size(kit)
    sizing.write(sizes, folder)
    block = sizes["blocks"]["mirror"]
    netlist.write(netlist.mirror(kit, block), folder / "spice" / f"{block['cell']}.spice")
    canvas = mirror_layout.draw(kit, block)
    canvas.write(folder / "gds" / f"{block['cell']}.gds")
    print(f"{kit.name}: {block['cell']} built in {folder}")
    return 0


def predict_command(arguments):
    kit = kits.load(arguments.kit)
    gain = predict.gain(kit, arguments.block, arguments.corner, BUILD / kit.name)
    print(f"predicted_gain = {gain:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bodweigh")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="size, netlist and lay out every cell of a kit")
    command.add_argument("kit")
    command.set_defaults(run=build)
    command = commands.add_parser("predict", help="the tool's gain of a block at a corner")
    command.add_argument("kit")
    command.add_argument("block")
    command.add_argument("--corner", required=True)
    command.set_defaults(run=predict_command)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (kits.KitError, sizing.SizingError, LayoutError, predict.PredictError) as error:
        print(f"bodweigh: {error}", file=sys.stderr)
        return 2
