import tomllib
from pathlib import Path

import klayout.db as db

from bodweigh import kit as kits

CASES = Path(__file__).parent / "cases" / "centroid"

# transistor geometry of the small cells, in um
HALF_DIFF = 0.85
TERMINAL = 0.6
TRACK = 0.5


def load(name):
    """A case: its base cell's rows and nets with the case's moves, drops and ports laid over them."""
    case = tomllib.loads((CASES / name).read_text())
    if "base" in case:
        base = load(case["base"])
        base.update({key: value for key, value in case.items() if key != "base"})
        case = base
    return case


def _tokens(case):
    """(token, x, y) of every transistor, rows from the top, after the case's drops and moves."""
    pitch, rows = case["pitch"], case["rows"]
    row_pitch = case["row_pitch"]
    dropped = {token: 0 for token in case.get("drop", [])}
    moves = {move["token"]: (move.get("dx", 0.0), move.get("dy", 0.0)) for move in case.get("move", [])}
    placed = []
    for r, row in enumerate(rows):
        for column, token in enumerate(row.split()):
            if token == "-":
                continue
            if token in dropped and not dropped[token]:
                dropped[token] = 1
                continue
            dx, dy = moves.get(token, (0.0, 0.0))
            placed.append((token, column * pitch + dx, -r * row_pitch + dy, r))
    return placed


def draw(case, path):
    """Writes the case as a GDS of transistors on the kit's layers, each terminal taken down to a metal 2 track of
    its net under its row, the tracks of a net joined by a metal 3 spine left of the array, and ports labelled on
    the spines. A net named with {n} is the middle net of the n-th stack of its tokens, strapped in metal 1."""
    kit = kits.load(case["kit"])
    layout = db.Layout()
    layout.dbu = kit.dbu
    top = layout.create_cell(case["cell"])
    width, length = case["width"], case["length"]

    def box(name, x0, y0, x1, y1):
        top.shapes(layout.layer(*kit.layers[name])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1),
                                                                    max(y0, y1)))

    def stack(x, y):
        box("contact", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        if kit.local:
            box(kit.stack["local"], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            box(kit.stack["local_cut"], x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box("met1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    # nets of every transistor
    counts, terminals, strapped = {}, [], set()
    for token, x, y, r in _tokens(case):
        n = counts.get(token, 0)
        counts[token] = n + 1
        templates = case["nets"][token]
        gate, left, right = (net.replace("{n}", str(n)) for net in templates)
        strapped |= {net.replace("{n}", str(n)) for net in templates if "{n}" in net}
        box("diff", x - HALF_DIFF, y - width / 2, x + HALF_DIFF, y + width / 2)
        box("poly", x - length / 2, y - width / 2 - 0.2, x + length / 2, y + width / 2 + 0.6)
        head = y + width / 2 + 0.4
        box("poly", x - 0.2, head - 0.2, x + 0.2, head + 0.2)
        for net, (tx, ty) in ((gate, (x, head)), (left, (x - TERMINAL, y)), (right, (x + TERMINAL, y))):
            stack(tx, ty)
            terminals.append((net, tx, ty, r))

    # middle nets strapped, the rest on tracks
    middles = {}
    names = sorted({net for net, *_ in terminals})
    for net, tx, ty, r in terminals:
        if net in strapped:
            middles.setdefault(net, []).append((tx, ty))
    for net, points in middles.items():
        (x0, y0), (x1, y1) = points
        if abs(x0 - x1) > 0.1:
            raise ValueError(f"the two ends of middle net {net} do not stand one above the other")
        box("met1", min(x0, x1) - 0.1, y0, max(x0, x1) + 0.1, y1)
    tracked = [net for net in names if net not in strapped]
    channel_top = width / 2 + 0.2
    spans = {}
    for net, tx, ty, r in terminals:
        if net in strapped:
            continue
        track = -r * case["row_pitch"] - channel_top - TRACK * (tracked.index(net) + 1)
        box("met1", tx - 0.1, ty, tx + 0.1, track)
        box("via1", tx - 0.075, track - 0.075, tx + 0.075, track + 0.075)
        spans.setdefault((net, r), []).append(tx)
    right = max(x for xs in spans.values() for x in xs) + 1.0
    for (net, r), xs in spans.items():
        track = -r * case["row_pitch"] - channel_top - TRACK * (tracked.index(net) + 1)
        spine = -2.0 - TRACK * tracked.index(net)
        box("met2", spine - 0.1, track - 0.1, right, track + 0.1)
        box("via2", spine - 0.1, track - 0.1, spine + 0.1, track + 0.1)
    for net in tracked:
        rows = [r for (name, r) in spans if name == net]
        spine = -2.0 - TRACK * tracked.index(net)
        low = -max(rows) * case["row_pitch"] - channel_top - TRACK * (tracked.index(net) + 1)
        high = -min(rows) * case["row_pitch"] - channel_top - TRACK * (tracked.index(net) + 1)
        box("met3", spine - 0.15, low - 0.15, spine + 0.15, high + 0.15)
        if net in case["ports"]:
            label = layout.layer(*kit.layers["met3_label"])
            top.shapes(label).insert(db.DText(net, db.DTrans(spine, high)))
    layout.write(str(path))
    return path
