import argparse
import sys
from pathlib import Path

from . import kit as kits
from . import fit, netlist, predict, reference, sizing
from .layout import invamp as invamp_layout
from .layout import mirror as mirror_layout
from .layout.canvas import LayoutError

BUILD = Path("build")


def build(arguments):
    kit = kits.load(arguments.kit)
    folder = BUILD / kit.name
    sizes = sizing.size(kit, fit.read(folder, kit))
    sizing.write(sizes, folder)
    for name, writer, drawer in (("mirror", netlist.mirror, mirror_layout.draw), ("invamp", netlist.invamp, invamp_layout.draw)):
        block = sizes["blocks"][name]
        netlist.write(writer(kit, block), folder / "spice" / f"{block['cell']}.spice")
        drawer(kit, block).write(folder / "gds" / f"{block['cell']}.gds")
        print(f"{kit.name}: {block['cell']} built in {folder}")
    return 0


def fit_command(arguments):
    kit = kits.load(arguments.kit)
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
    sizes = sizing.read(folder, "mirror")
    fits = fit.read(folder, kit)
    failed = 0
    print("block   corner        V_1 (V)   V_2 (V)   I_1 (uA)  I_2 (uA)  gain    verdict")
    for corner in kit.corners:
        device, _, beta_1, beta_2 = predict.mirror_betas(sizes, fits, corner["name"], "hand")
        first = reference.single_transistor(beta_1, device["vth"])
        second = reference.single_transistor(beta_2, device["vth"])
        result = reference.current_mode(first, second)
        failed += not result["linear"]
        print(f"mirror  {corner['name']:12s}  {result['V_1']:.4f}    {result['V_2']:.4f}    {result['I_1'] * 1e6:8.3f}  "
              f"{result['I_2'] * 1e6:8.3f}  {result['gain']:.3f}   {'linear' if result['linear'] else 'nonlinear'}")

    # the voltage-mode amplifier is linear wherever both devices are saturated, so its range is reported
    amplifier = sizing.read(folder, "invamp")
    print("block   corner        V_1 (V)   V_2 (V)   I_1 (uA)  I_2 (uA)  verdict")
    for corner in kit.corners:
        driver, load, beta_1, beta_2, _ = predict.invamp_betas(amplifier, fits, corner["name"], "hand")
        first = reference.single_transistor(beta_1, driver["vth"])
        second = reference.single_transistor(beta_2, load["vth"])
        try:
            low, high = predict.invamp_range(kit, corner["name"], folder)
            verdict = f"linear for VIN of {low:.3f} to {high:.3f} V"
        except predict.PredictError as error:
            failed += 1
            verdict = f"no saturated range ({error})"
        print(f"invamp  {corner['name']:12s}  {first['V']:.4f}    {second['V']:.4f}    {first['I'] * 1e6:8.3f}  {second['I'] * 1e6:8.3f}  {verdict}")
    return 1 if failed else 0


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
    command = commands.add_parser("fit", help="fit beta, V_Th, body and drain terms at every corner of a kit")
    command.add_argument("kit")
    command.add_argument("--jobs", type=int, default=2)
    command.add_argument("--doc", help="also write the fit table and plots into this folder")
    command.set_defaults(run=fit_command)
    command = commands.add_parser("check", help="reference parameters and linearity verdict of every built block")
    command.add_argument("kit")
    command.set_defaults(run=check_command)
    command = commands.add_parser("predict", help="the tool's gain of a block at a corner")
    command.add_argument("kit")
    command.add_argument("block")
    command.add_argument("--corner", required=True)
    command.set_defaults(run=predict_command)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (kits.KitError, sizing.SizingError, LayoutError, predict.PredictError, fit.FitError) as error:
        print(f"bodweigh: {error}", file=sys.stderr)
        return 2
