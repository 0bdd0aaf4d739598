import math
import os
import re
import sys
from pathlib import Path

from . import kit as kits
from . import cells, elin, files, predict, window

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def printed_value(text, name):
    """The one value that ngspice printed as 'name = number'; a missing, repeated or garbled value is an error."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise FigureError(f"no {name} in the run's output")
    if len(set(found)) > 1:
        raise FigureError(f"{name} printed {len(found)} times with different values")
    if not re.fullmatch(NUMBER, found[0]):
        raise FigureError(f"{name} = {found[0]} is not a number")
    value = float(found[0])
    if not math.isfinite(value):
        raise FigureError(f"{name} = {found[0]} is not finite")
    return value


def model_error_pct(measured, predicted):
    """Magnitude of measured less predicted gain, in % of the predicted gain."""
    if not (math.isfinite(measured) and math.isfinite(predicted)) or predicted == 0:
        raise FigureError(f"no model error from measured {measured} and predicted {predicted}")
    error = abs(measured - predicted) / abs(predicted) * 100
    if not math.isfinite(error):
        raise FigureError(f"the model error of measured {measured:g} against predicted {predicted:g} is not finite")
    return error


def range_slope(sweep, values, low, high):
    """Least-squares slope of values against sweep over low <= sweep <= high; an empty or reversed range is an error."""
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise FigureError(f"the range {low:g} to {high:g} is empty or reversed")
    chosen = [(x, y) for x, y in zip(sweep, values) if low - 1e-9 <= x <= high + 1e-9]
    if len(chosen) < 5:
        raise FigureError(f"only {len(chosen)} points of the sweep lie in {low:g} to {high:g}")
    if not all(math.isfinite(y) for _, y in chosen):
        raise FigureError("the sweep holds values that are not finite")
    return elin.slope([x for x, _ in chosen], [y for _, y in chosen])


def read_columns(path):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text(errors="replace").strip().split("\n")
    except FileNotFoundError:
        raise FigureError(f"{path} is missing") from None
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise FigureError(f"{path}: the line {line!r} is not two numbers")
        rows.append((float(words[0]), float(words[1])))
    if len(rows) < 2:
        raise FigureError(f"{path} holds no sweep")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise FigureError(f"{path} holds values that are not finite")
    return [row[0] for row in rows], [row[1] for row in rows]


def measured_gain(kit, block, folder, corner, run_folder):
    bench = cells.entry(block).bench
    if bench == "printed":
        log = run_folder / "run.log"
        if not log.is_file():
            raise FigureError(f"{log} is missing")
        text = log.read_text(errors="replace")
        errors = [line for line in text.split("\n") if line.lower().startswith("error")]
        if errors:
            raise FigureError(f"{log} reports an ngspice error: {errors[0].strip()}")
        return printed_value(text, "gain"), {}
    low, high = predict.invamp_range(kit, corner, folder)
    sweep, values = read_columns(run_folder / "invamp_dc.txt")
    return range_slope(sweep, values, low, high), {"vin_low": low, "vin_high": high}


def _given(value, option, variable):
    """An option's value, or the environment's where the option is left out; empty either way is an error."""
    if value is None:
        value = os.environ.get(variable)
        if not value:
            raise FigureError(f"no {option} given and {variable} is not set")
    if not value:
        raise FigureError(f"{option} is empty")
    return value


def weight_figures(kit, corner, folder, run_folder, window):
    """The dc figures of the weight bench at both ends of the output window, each the worst over what it spans."""
    from . import weightbench

    try:
        tables = weightbench.read_all(run_folder)
        ends = [{run: weightbench.at(table, edge) for run, table in tables.items()} for edge in window]
    except weightbench.BenchError as error:
        raise FigureError(str(error)) from None
    vdd = kit.corner(corner)["vdd"]
    values = {"gain_error_pct": max(end[run]["gain_error_pct"] for end in ends for run in end),
              "nonlinearity_w1_pct": max(end["w1"]["nonlinearity_pct"] for end in ends),
              "supply_w2_ua": max(end["w2"]["supply_ua"] for end in ends),
              "line_headroom_v": min(vdd - end[run]["line_v"] for end in ends for run in end)}
    errors = []
    for edge, end in zip(window, ends):
        for run, (code, line) in weightbench.RUNS.items():
            if line == 0:
                predicted = predict.weight_gain(kit, corner, folder, code, output=edge)
                errors.append(model_error_pct(end[run]["gain"], predicted))
                values[f"gain_w{code}_{'low' if edge == window[0] else 'high'}"] = end[run]["gain"]
    values["model_error_pct"] = max(errors)
    return values


def main(argv=None):
    parser = files.Parser(prog="python3 -m bodweigh.figures",
                          description="print the dc figures of a bench run")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--block", required=True)
    parser.add_argument("--run", default=None, help="the run's folder, default: $SIGNOFF_DIR")
    parser.add_argument("--corner", default=None, help="default: $SIGNOFF_CORNER")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code
    try:
        corner = _given(arguments.corner, "--corner", "SIGNOFF_CORNER")
        run_name = _given(arguments.run, "--run", "SIGNOFF_DIR")
        run_folder = Path(run_name)
        kit = kits.load(arguments.kit)
        folder = Path("build") / kit.name
        kit.corner(corner)
        if arguments.block == "weight":
            values = weight_figures(kit, corner, folder, run_folder, window.read(folder, kit)["window"])
            for name, value in values.items():
                print(f"{name} = {value:.6g}")
            return 0
        measured, extra = measured_gain(kit, arguments.block, folder, corner, run_folder)
        predicted = cells.gain(kit, arguments.block, corner, folder)
        error = model_error_pct(measured, predicted)
    except (FigureError, kits.KitError, predict.PredictError, window.WindowError) as error:
        print(f"bodweigh.figures: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"bodweigh.figures: {files.os_problem(error)}", file=sys.stderr)
        return 2
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")
    if cells.entry(arguments.block).bench != "printed":
        print(f"gain = {measured:.6g}")
    print(f"predicted_gain = {predicted:.6g}")
    print(f"model_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
