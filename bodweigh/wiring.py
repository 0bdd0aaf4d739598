import re
from pathlib import Path

# the largest difference between the wiring of INP and INN, over the smaller of the two
BALANCE = 0.10
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpn]?)F?$", re.IGNORECASE)


class WiringError(Exception):
    pass


def capacitances(path, nets):
    """The capacitance on each net of an extracted netlist, in F: every capacitor line that touches it, to ground
    or to another net. A missing file, a capacitor line that can't be read or a net with none is an error."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise WiringError(f"{path} can't be read: {problem.strerror or problem}") from None
    wanted = {net.lower(): net for net in nets}
    found = dict.fromkeys(nets, 0.0)
    for number, line in enumerate(lines, 1):
        if not line[:1].upper() == "C":
            continue
        words = line.split()
        value = VALUE.match(words[3]) if len(words) == 4 else None
        if value is None:
            raise WiringError(f"{path} line {number} is no capacitor of two nodes and a value: {line.strip()}")
        farads = float(value.group(1)) * SCALES[value.group(2).lower()]
        for node in words[1:3]:
            if node.lower() in wanted:
                found[wanted[node.lower()]] += farads
    empty = [net for net, value in found.items() if value <= 0]
    if empty:
        raise WiringError(f"{path} has no capacitance on {', '.join(empty)}")
    return found


def imbalance(first, second):
    """How far two wiring capacitances differ, over the smaller one."""
    return abs(first - second) / min(first, second)


def balance_problem(path, found):
    """Why the wiring of INP and INN in found ({net: F}) breaks the balance, or '' where it holds."""
    difference = imbalance(found["INP"], found["INN"])
    if difference <= BALANCE:
        return ""
    return (f"{path}: INP carries {found['INP'] * 1e15:.2f} fF and INN {found['INN'] * 1e15:.2f} fF,"
            f" {difference:.1%} apart, more than {BALANCE:.0%}")


def check_inputs(path):
    """The wiring of INP and INN in fF and their imbalance; an error where they differ by more than BALANCE."""
    found = capacitances(path, ("INP", "INN"))
    problem = balance_problem(path, found)
    if problem:
        raise WiringError(problem)
    return found["INP"] * 1e15, found["INN"] * 1e15, imbalance(found["INP"], found["INN"])
