import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import kit as kits
from . import predict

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
    return abs(measured - predicted) / abs(predicted) * 100


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bodweigh.figures",
                                     description="print dc.model_error_pct from a bench run's log")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--block", required=True)
    parser.add_argument("--log", default=None, help="default: $SIGNOFF_DIR/run.log")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.corner:
            raise FigureError("no corner given and SIGNOFF_CORNER is not set")
        log = Path(arguments.log) if arguments.log else Path(os.environ.get("SIGNOFF_DIR", "")) / "run.log"
        if not log.is_file():
            raise FigureError(f"{log} is missing")
        measured = printed_value(log.read_text(errors="replace"), "gain")
        kit = kits.load(arguments.kit)
        predicted = predict.gain(kit, arguments.block, arguments.corner, Path("build") / kit.name)
        error = model_error_pct(measured, predicted)
    except (FigureError, kits.KitError, predict.PredictError) as error:
        print(f"bodweigh.figures: {error}", file=sys.stderr)
        return 2
    print(f"predicted_gain = {predicted:.6g}")
    print(f"model_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
