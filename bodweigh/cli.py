import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit as kits
from . import (cells, centroid, files, fit, gates, klvs, lef, match, netlist, predict, sizer, sizing, spice, symbols,
               vamodel, weight, weightbench, window)
from .circuit import CircuitError
from .layout.board import LayoutError
from .layout.footprint import Footprint

BUILD = Path("build")


def build(arguments):
    kit = kits.load(arguments.kit)
    folder = BUILD / kit.name
    sizes = sizing.read_all(folder, kit)

    # every cell is netlisted and drawn before any file is replaced, so a failed drawing leaves the old set whole
    made = []
    for entry in cells.BLOCKS.values():
        block = entry.describe(sizes["blocks"])
        if block is None:
            continue
        made.append((block.cell, netlist.subcircuit(kit, block), entry.draw(kit, block) if entry.draw else None))
    targets = []
    for cell, _, canvas in made:
        targets += [folder / "spice" / f"{cell}.spice"] + ([folder / "gds" / f"{cell}.gds"] if canvas else [])
    files.writable(*targets)
    for cell, text, canvas in made:
        netlist.write(text, folder / "spice" / f"{cell}.spice")
        if canvas:
            canvas.write(folder / "gds" / f"{cell}.gds")
        print(f"{kit.name}: {cell} {'built' if canvas else 'netlisted'} in {folder}")
    return 0


def symbols_command(arguments):
    written = symbols.write(Path(arguments.out), BUILD)
    print(f"{', '.join(path.stem for path in written)}: xschem symbols in {arguments.out}, the same on "
          f"{' and '.join(symbols.KITS)}")
    return 0


def centroid_command(arguments):
    kit = kits.load(arguments.kit)
    if arguments.gds:
        targets = [(Path(arguments.gds), None)]
        remedy = None
    else:
        folder = BUILD / kit.name
        sizes = sizing.read_all(folder, kit)
        blocks = {block.cell: block for block in (entry.describe(sizes["blocks"]) for entry in cells.BLOCKS.values())
                  if block is not None}
        targets = [(folder / "gds" / f"{cell}.gds", centroid.expected(blocks[cell].flattened()))
                   for cell in centroid.CELLS]
        remedy = files.rebuild(kit)

    # every GDS is judged before the first line, so one that can't be read prints only its error
    verdicts = [centroid.judge(kit, path, wanted, remedy) for path, wanted in targets]
    for verdict in verdicts:
        print("\n".join(verdict.lines()))
    failed = [verdict.cell for verdict in verdicts if not verdict.passed]
    if failed:
        print(f"{kit.name}: the matched groups of {', '.join(failed)} do not share their array's centre")
        return 1
    print(f"{kit.name}: every matched group of {', '.join(verdict.cell for verdict in verdicts)} lies on its "
          f"array's centre")
    return 0


def lvs_command(arguments):
    kit = kits.load(arguments.kit)
    if kit.lvs_deck is None:
        print(f"{kit.name}: the kit table names no KLayout LVS deck, so none is run")
        return 0
    folder = BUILD / kit.name
    files.writable(folder / "lvs.json")
    names = klvs.drawn(kit, folder)

    # every cell is run before the first line, so a run that can't finish prints only its error, and the runs of
    # the last good check stay in place until lvs.json names the new ones
    with spice.kept(folder / "lvs") as runs:
        results = klvs.check(kit, folder, names, runs)
        klvs.write(kit, results, folder)
    for result in results:
        print(result.line())
    failed = [result.cell for result in results if not result.matched]
    if failed:
        print(f"{kit.name}: {', '.join(failed)} do not match their netlists under the kit's LVS deck")
        return 1
    print(f"{kit.name}: {', '.join(result.cell for result in results)} match their netlists under the kit's LVS deck")
    return 0


def lef_command(arguments):
    kit = kits.load(arguments.kit)
    folder = BUILD / kit.name
    written = lef.write(kit, folder, klvs.drawn(kit, folder))
    print(f"{kit.name}: LEF views of {', '.join(path.stem for path in written)} in {folder / 'lef'}")
    return 0


def match_command(arguments):
    kit = kits.load(arguments.kit)
    documents = []
    if arguments.doc:
        documents = [Path(arguments.doc) / f"match_{kit.name}.{suffix}" for suffix in ("md", "png")]
    files.writable(BUILD / kit.name / "match.json", *documents)
    spice.start()
    with spice.kept(BUILD / kit.name / "match") as runs:
        data = match.measure_kit(kit, runs, jobs=arguments.jobs)
        match.write(data, BUILD / kit.name)
    print(f"{kit.name}: mismatch slopes of {', '.join(data['devices'])} in {BUILD / kit.name / 'match.json'}")
    if arguments.doc:
        from . import matchdoc
        matchdoc.write(kit, data, Path(arguments.doc))
    return 0


def size_command(arguments):
    kit = kits.load(arguments.kit)
    folder = BUILD / kit.name
    fits = fit.read(folder, kit)
    matching = match.read(folder, kit)
    targets, search = sizer.read_targets(kit, arguments.targets)
    files.writable(folder / "sizing.json")
    blocks = {"mirror": sizing.mirror(kit), "invamp": sizing.invamp(kit, fits)}
    switch, logic = sizing.fixed_parts(kit)
    sources = sizing.sources(folder / "fit.json", folder / "match.json", sizing.BLOCKS, arguments.targets)
    # the last bench run's window is read back, but is no source of the sizing, since it follows from it; one that
    # fails its check is left out, so that size never waits on window. Only the target's width above its low end
    # is held, since the window is as wide as the cell allows
    bench_window = None
    if (folder / "window.json").exists():
        try:
            low = window.read(folder, kit)["window"][0]
            bench_window = [low, round(low + targets["window_width_v"], 4)]
        except window.WindowError as error:
            print(f"{kit.name}: the earlier window is not used, since {error}")
    spice.start()
    with spice.kept(folder / "size") as runs:
        tables = sizer.Corners(kit, search, sizer.pair_candidates(search), runs, jobs=arguments.jobs)
        footprint = Footprint(kit, switch, logic, sizer.pair_candidates(search), sizer.tail_candidates(search),
                              tables.gates)
        wcell = sizer.size_cell(kit, fits, matching, targets, search, tables, footprint, runs,
                                jobs=arguments.jobs, bench_window=bench_window)
        data = sizing.size(kit, dict(blocks, **sizing.weight_blocks(wcell, switch, logic)), sources)
        sizing.write(data, folder)
    predicted = wcell["predicted"]
    print(f"{kit.name}: bw_wcell sized in {folder / 'sizing.json'}, bw_weight {predicted['area_um2']:.0f} um2 by "
          f"the footprint model ({predicted['drawn_area_um2']:.0f} um2 drawn) and "
          f"{predicted['gain_sigma_pct']:.2f} % gain sigma")
    return 0


def fit_command(arguments):
    from . import fitdoc

    kit = kits.load(arguments.kit)
    folder = BUILD / kit.name
    documents = fitdoc.targets(kit, arguments.doc) if arguments.doc else []
    files.writable(folder / "fit.json", *documents)
    with spice.kept(folder / "fit") as runs:
        data = fit.measure_kit(kit, folder, jobs=arguments.jobs, runs=runs)

        # the document is drawn before fit.json is replaced, so one that fails leaves the earlier fit and sizing in step
        page = fitdoc.render(kit, data, runs) if arguments.doc else None
        fit.write(data, folder)
    count = sum(len(lengths) for corner in data["corners"].values() for lengths in corner["devices"].values())
    print(f"{kit.name}: {count} fits at {len(data['corners'])} corners in {folder / 'fit.json'}")
    if page:
        fitdoc.save(kit, page, Path(arguments.doc))
    return 0


def window_command(arguments):
    kit = kits.load(arguments.kit)
    folder = BUILD / kit.name
    sizing.read_all(folder, kit)
    files.writable(folder / "window.json", folder / "window.spice")
    spice.start()
    with spice.kept(folder / "window") as runs:
        data = window.measure(kit, folder, runs, jobs=arguments.jobs)
        window.write(data, folder)
        window.write_params(data, folder)
    low, high = data["window"]
    print(f"{kit.name}: output window {low:g} to {high:g} V in {folder / 'window.json'}")
    return 0


def settle_command(arguments):
    kit = kits.load(arguments.kit)
    folder = BUILD / kit.name
    window.read(folder, kit, current=True)
    if arguments.extracted:
        weightbench.extracted_netlist(arguments.extracted, folder / "spice" / "bw_weight.spice")
    files.writable(folder / "settle.json")
    spice.start()

    with spice.kept(folder / "settle") as runs:
        def one(corner):
            return corner["name"], weightbench.settling(kit, corner, folder, runs / corner["name"])

        def extracted(corner):
            return corner["name"], weightbench.settling(kit, corner, folder, runs / f"{corner['name']}_extracted",
                                                        arguments.extracted)

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            data = {"kit": kit.name, "corners": dict(pool.map(one, kit.corners))}
            if arguments.extracted:
                data["extracted"] = str(arguments.extracted)
                data["extracted_corners"] = dict(pool.map(extracted, kit.corners))
        files.write_text(folder / "settle.json", json.dumps(data, indent=2) + "\n")
    print(f"{kit.name}: settling after a code change at {len(data['corners'])} corners in {folder / 'settle.json'}")
    return 0


def check_command(arguments):
    kit = kits.load(arguments.kit)
    folder = BUILD / kit.name
    fits = fit.read(folder, kit)
    # every sizing is read before the first row, so a bad one prints nothing
    checked = {name: entry for name, entry in cells.BLOCKS.items() if entry.check}
    sizes = {name: sizing.read(folder, name, kit) for name in checked}
    failed = 0
    print("block   corner        V_1 (V)   V_2 (V)   I_1 (uA)  I_2 (uA)  gain    verdict")
    for name, entry in checked.items():
        for corner in kit.corners:
            linear, row = entry.check(kit, folder, fits, sizes[name], corner["name"])
            failed += not linear
            print(f"{name:7s} {corner['name']:12s}  {row}")
    return 1 if failed else 0


def predict_command(arguments):
    kit = kits.load(arguments.kit)
    if arguments.weight is not None and arguments.block != "weight":
        raise predict.PredictError(f"--weight sets the code of the weight block, not of {arguments.block}")
    gain = cells.gain(kit, arguments.block, arguments.corner, BUILD / kit.name, arguments.weight)
    print(f"predicted_gain = {gain:.6g} {cells.BLOCKS[arguments.block].unit}")
    return 0


def vamodel_command(arguments):
    kit = kits.load(arguments.kit)
    folder = vamodel.folder_of(kit)
    path = folder / "bw_weight.params"
    files.writable(path, folder / "bw_weight.osdi")
    vamodel.inputs(kit)
    spice.start()

    # the model is compiled ahead of the extraction, so a compiler that fails costs no runs
    with spice.kept(folder) as staging:
        osdi = vamodel.compile_model(staging / "bw_weight.osdi") if arguments.compare else None
        runs, _ = vamodel.write(kit, folder=staging, jobs=arguments.jobs, named=folder)
        if arguments.compare:
            points = vamodel.compare(kit, runs.netlist, staging / path.name, osdi, staging / "compare")
            strays = vamodel.away(kit, runs.netlist, staging / path.name, osdi, staging / "away", arguments.jobs)
            files.write_text(staging / vamodel.AWAY, json.dumps(strays, indent=2) + "\n")
    print(f"{kit.name}: parameters of veriloga/bw_weight.va in {path}")
    if not arguments.compare:
        return 0

    print("\n".join(vamodel.HEADER + [point.line() for point in points]))
    for corner, figures in strays.items():
        least, greatest = figures["bandwidth_pct"]
        print(f"{kit.name}: at {corner}, held to no bound, the model's bandwidth is {least:+.1f} to {greatest:+.1f} % "
              f"and its gain up to {figures['gain_pct']:+.3f} % off the netlist's")
    failed = [failure for point in points for failure in point.failures()]
    if failed:
        print("\n".join(failed))
        return 1
    print(f"{kit.name}: the model holds the extracted bw_weight within {vamodel.GAIN_TOLERANCE * 100:g} % of gain and "
          f"{vamodel.BANDWIDTH_TOLERANCE * 100:g} % of bandwidth at {len(points)} points")
    return 0


def crossings_command(arguments):
    from . import crossings

    kit = kits.load(arguments.kit)
    folder = BUILD / kit.name
    files.writable(folder / "crossings.json")
    if (folder / "crossings").exists() and not (folder / "crossings").is_dir():
        print(f"bodweigh: {folder / 'crossings'} is not a folder, so it can't take the extracted netlists and runs",
              file=sys.stderr)
        return 2
    try:
        data = crossings.measure(kit, folder, jobs=arguments.jobs)
    except crossings.CrossingError as error:
        print(f"bodweigh: {error}", file=sys.stderr)
        return 2
    print(f"{kit.name}: {len(data['crossings'])} crossings of the extracted bw_weight in {folder / 'crossings.json'}")
    return 0


def _named(option):
    def given(text):
        if not text:
            raise argparse.ArgumentTypeError(f"{option} names no file or folder")
        return text
    return given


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
    command = commands.add_parser("build", help="netlist and lay out every cell of a kit from its sizing.json")
    command.add_argument("kit")
    command.set_defaults(run=build)
    command = commands.add_parser("centroid", help="the gate centroids of the matched groups on the built GDS")
    command.add_argument("kit")
    command.add_argument("--gds", type=_named("--gds"), help="judge this GDS alone, against no description")
    command.set_defaults(run=centroid_command)
    command = commands.add_parser("fit", help="fit beta, V_Th, body and drain terms at every corner of a kit")
    command.add_argument("kit")
    command.add_argument("--jobs", type=_jobs, default=2)
    command.add_argument("--doc", type=_named("--doc"), help="also write the fit table and plots into this folder")
    command.set_defaults(run=fit_command)
    command = commands.add_parser("lvs", help="the kit's KLayout LVS deck on every drawn cell against its netlist")
    command.add_argument("kit")
    command.set_defaults(run=lvs_command)
    command = commands.add_parser("lef", help="the LEF view of every drawn cell from its GDS and netlist")
    command.add_argument("kit")
    command.set_defaults(run=lef_command)
    command = commands.add_parser("match", help="fit the mismatch slopes A_VT and A_beta of the kit's devices")
    command.add_argument("kit")
    command.add_argument("--jobs", type=_jobs, default=2)
    command.add_argument("--doc", type=_named("--doc"), help="also write the slope table and plot into this folder")
    command.set_defaults(run=match_command)
    command = commands.add_parser("size", help="least-area units of bw_wcell that meet the design targets")
    command.add_argument("kit")
    command.add_argument("--jobs", type=_jobs, default=2)
    command.add_argument("--targets", type=_named("--targets"), default=str(sizer.TARGETS),
                         help="the design-target file")
    command.set_defaults(run=size_command)
    command = commands.add_parser("symbols", help="xschem symbols of the cells, with the ports that both kits' sizing.json give")
    command.add_argument("--out", type=_named("--out"), default=str(symbols.FOLDER), help="the folder of the symbols")
    command.set_defaults(run=symbols_command)
    command = commands.add_parser("window", help="the output window of bw_wcell from its dc bench at every corner")
    command.add_argument("kit")
    command.add_argument("--jobs", type=_jobs, default=2)
    command.set_defaults(run=window_command)
    command = commands.add_parser("settle", help="settling of bw_weight after a code change at every corner")
    command.add_argument("kit")
    command.add_argument("--jobs", type=_jobs, default=2)
    command.add_argument("--extracted", type=Path, default=None,
                         help="an extracted netlist of bw_weight to run at every corner as well")
    command.set_defaults(run=settle_command)
    command = commands.add_parser("crossings", help="the weight benches on the extracted bw_weight at the crossings")
    command.add_argument("kit")
    command.add_argument("--jobs", type=_jobs, default=2)
    command.set_defaults(run=crossings_command)
    command = commands.add_parser("check", help="reference parameters and linearity verdict of every built block")
    command.add_argument("kit")
    command.set_defaults(run=check_command)
    command = commands.add_parser("predict", help="the tool's gain of a block at a corner")
    command.add_argument("kit")
    command.add_argument("block", choices=[name for name, entry in cells.BLOCKS.items() if entry.gain])
    command.add_argument("--corner", required=True)
    command.add_argument("--weight", choices=list(weight.WEIGHTS), help="the weight code of the weighting cell")
    command.set_defaults(run=predict_command)
    command = commands.add_parser("vamodel", help="parameters of the Verilog-A model of bw_weight from own runs at tt")
    command.add_argument("kit")
    command.add_argument("--jobs", type=_jobs, default=2)
    command.add_argument("--compare", action="store_true",
                         help="also run the model beside the extracted bw_weight at tt")
    command.set_defaults(run=vamodel_command)
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code
    try:
        with spice.stops_raised():
            return arguments.run(arguments)
    except (kits.KitError, sizing.SizingError, LayoutError, CircuitError, predict.PredictError, fit.FitError,
            match.MatchError, sizer.SizerError, gates.GateError, weight.ModelError, spice.SpiceError,
            weightbench.BenchError, window.WindowError, centroid.CentroidError, klvs.LvsError,
            symbols.SymbolError, vamodel.VaModelError) as error:
        print(f"bodweigh: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"bodweigh: {files.os_problem(error)}", file=sys.stderr)
        return 2
    except (spice.Stopped, KeyboardInterrupt) as error:
        name, status = spice.stop_status(error)
        print(f"bodweigh: stopped by {name}; the files it had not finished were left as they were", file=sys.stderr)
        return status
