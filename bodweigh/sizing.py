import hashlib
import json
import os
import tomllib
from pathlib import Path

from . import files

BLOCKS = Path(__file__).parent / "blocks.toml"


class SizingError(Exception):
    pass


# widest unit and most units of a group that the drawing takes
MAX_WIDTH = 100.0
MAX_UNITS = 64


def _number(kit, where, key, value, least, rule):
    """A size in um on the kit's grid, from least up to MAX_WIDTH; anything else is an error naming where and key."""
    if not files.finite(value):
        raise SizingError(f"{where} {key} is {value!r}, not a finite number")
    if not least <= value <= MAX_WIDTH:
        raise SizingError(f"{where} {key} is {value:g}, but must be at least {least:g} um ({rule})"
                          f" and at most {MAX_WIDTH:g} um")
    if abs(value / kit.grid - round(value / kit.grid)) > 1e-6:
        raise SizingError(f"{where} {key} is {value:g}, which is off the kit's {kit.grid:g} um grid")
    return float(value)


def _count(where, key, value):
    if not (isinstance(value, int) and not isinstance(value, bool) and 1 <= value <= MAX_UNITS):
        raise SizingError(f"{where} {key} is {value!r}, not a whole number of 1 to {MAX_UNITS}")
    return value


def _width(kit, where, key, value):
    return _number(kit, where, key, value, kit.rule("diff_width"), kit.rule_name("diff_width"))


def _length(kit, where, key, value):
    """A unit length, which must be one that the fits hold, since every prediction reads them."""
    length = _number(kit, where, key, value, kit.rule("poly_width"), kit.rule_name("poly_width"))
    if length not in kit.fit["lengths"]:
        fitted = ", ".join(f"{item:g}" for item in kit.fit["lengths"])
        raise SizingError(f"{where} {key} is {length:g}, not a fitted length ({fitted} um)")
    return length


def _entry(block, kit):
    try:
        blocks = tomllib.loads(BLOCKS.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{BLOCKS} can't be read: {error}") from None
    kits = blocks.get(block)
    if kits is not None and not isinstance(kits, dict):
        raise SizingError(f"{BLOCKS} [{block}] is {kits!r}, not a table")
    entry = kits.get(kit.name) if isinstance(kits, dict) else None
    if not isinstance(entry, dict):
        raise SizingError(f"{BLOCKS} has no [{block}.{kit.name}] table")
    return entry, f"{BLOCKS} [{block}.{kit.name}]"


def _field(entry, where, key):
    if key not in entry:
        raise SizingError(f"{where} has no {key}")
    return entry[key]


def mirror(kit):
    entry, where = _entry("mirror", kit)
    unit_w = _width(kit, where, "unit_w", _field(entry, where, "unit_w"))
    unit_l = _length(kit, where, "unit_l", _field(entry, where, "unit_l"))
    inputs = _count(where, "input_units", _field(entry, where, "input_units"))
    outputs = _count(where, "output_units", _field(entry, where, "output_units"))
    pattern = _field(entry, where, "pattern")
    if not isinstance(pattern, str) or set(pattern) - {"A", "B"}:
        raise SizingError(f"{where} pattern is {pattern!r}, not a string of A and B")
    if pattern.count("A") != inputs or pattern.count("B") != outputs:
        raise SizingError(f"{where} pattern {pattern} does not hold {inputs} A and {outputs} B units")
    return {
        "cell": "bw_mirror",
        "unit": {"w": unit_w, "l": unit_l},
        "groups": {"A": {"device": "MI", "units": inputs}, "B": {"device": "MO", "units": outputs}},
        "pattern": pattern,
    }


def _load_for_unity(kit, fits, corner, driver_w, length, fingers):
    """Load finger width, on the grid, at which the predicted gain at corner is -1, with drain and body terms."""
    from . import predict

    def gain(finger_w):
        sizes = {"length": length, "driver": {"w": driver_w, "units": 1}, "load": {"w": finger_w, "units": fingers}}
        return predict.invamp_slope(sizes, fits, corner)

    # the gain's magnitude falls as the load widens; the search spans a factor of 2 about the bare beta ratio
    devices = fits["corners"][corner]["devices"]
    bare = devices["nmos"][f"{length:g}"]["curve"]["beta"] / devices["pmos"][f"{length:g}"]["curve"]["beta"]
    low, high = max(kit.rule("diff_width"), bare * driver_w / fingers / 2), bare * driver_w / fingers * 2
    try:
        if gain(low) > -1 or gain(high) < -1:
            raise SizingError(f"no load of {fingers} fingers gives a gain of -1 at {corner}")
        for _ in range(30):
            middle = (low + high) / 2
            if gain(middle) < -1:
                low = middle
            else:
                high = middle
    except predict.PredictError as error:
        raise SizingError(f"unity gain at {corner}: {error}") from None
    return (low + high) / 2


def invamp(kit, fits):
    entry, where = _entry("invamp", kit)
    driver_w = _width(kit, where, "driver_w", _field(entry, where, "driver_w"))
    length = _length(kit, where, "length", _field(entry, where, "length"))
    fingers = _count(where, "load_fingers", _field(entry, where, "load_fingers"))
    ratios = {corner: round(_load_for_unity(kit, fits, corner, driver_w, length, fingers) * fingers / driver_w, 4)
              for corner in fits["corners"]}
    finger_w = round(round(ratios["tt"] * driver_w / fingers / kit.grid) * kit.grid, 6)
    if finger_w < kit.rule("diff_width"):
        raise SizingError(f"{where} load_fingers is {fingers}, which leaves each finger {finger_w:g} um wide, under "
                          f"{kit.rule('diff_width'):g} um ({kit.rule_name('diff_width')})")
    return {
        "cell": "bw_invamp",
        "length": length,
        "driver": {"w": driver_w, "units": 1},
        "load": {"w": finger_w, "units": fingers},
        "unity_ratio_tt": ratios["tt"],
        "unity_ratios": ratios,
    }


def _short(kit, where, key, value):
    """A switch or gate length, which needs no fit: any drawn length from the kit's least."""
    return _number(kit, where, key, value, kit.rule("poly_width"), kit.rule_name("poly_width"))


def fixed_parts(kit):
    """The steering switch and the decoder gates, which blocks.toml gives and the sizer does not search."""
    entry, where = _entry("wcell", kit)
    logic = {"nmos_w": _width(kit, where, "logic_nmos_w", _field(entry, where, "logic_nmos_w")),
             "pmos_w": _width(kit, where, "logic_pmos_w", _field(entry, where, "logic_pmos_w")),
             "l": _short(kit, where, "logic_l", _field(entry, where, "logic_l"))}
    switch = {"w": _width(kit, where, "switch_w", _field(entry, where, "switch_w")),
              "l": _short(kit, where, "switch_l", _field(entry, where, "switch_l"))}
    return switch, logic


def weight_blocks(cell, switch, logic):
    """bw_wcell from the sizer with its fixed parts, bw_mux4 around the sizer's gate, and bw_weight of the two."""
    wcell = dict(cell, switch=switch, logic=logic)
    mux = {"cell": "bw_mux4", "gate": dict(cell["mux_gate"]), "logic": logic}
    return {"wcell": wcell, "mux4": mux, "weight": {"cell": "bw_weight"}}


def _file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def digest(blocks):
    return hashlib.sha256(json.dumps(blocks, sort_keys=True).encode()).hexdigest()


def size(kit, blocks, sources):
    """sizing.json: every block's sizes, the files they came from and a digest of the blocks."""
    return {"kit": kit.name, "sources": sources, "blocks": blocks, "digest": digest(blocks)}


def write(sizing, folder):
    return files.write_text(Path(folder) / "sizing.json", json.dumps(sizing, indent=2) + "\n")


def _mirror_sizes(kit, entry, where):
    unit = _field(entry, where, "unit")
    groups = _field(entry, where, "groups")
    if not isinstance(unit, dict) or not isinstance(groups, dict):
        raise SizingError(f"{where} unit and groups must be tables")
    _width(kit, where, "unit.w", unit.get("w"))
    _length(kit, where, "unit.l", unit.get("l"))
    for group in ("A", "B"):
        found = groups.get(group)
        if not isinstance(found, dict):
            raise SizingError(f"{where} has no group {group}")
        _count(where, f"groups.{group}.units", found.get("units"))
    pattern = _field(entry, where, "pattern")
    if (not isinstance(pattern, str) or set(pattern) - {"A", "B"} or pattern.count("A") != groups["A"]["units"]
            or pattern.count("B") != groups["B"]["units"]):
        raise SizingError(f"{where} pattern {pattern!r} does not hold the units of groups A and B")


def _invamp_sizes(kit, entry, where):
    _length(kit, where, "length", _field(entry, where, "length"))
    for part in ("driver", "load"):
        found = _field(entry, where, part)
        if not isinstance(found, dict):
            raise SizingError(f"{where} {part} is not a table")
        _width(kit, where, f"{part}.w", found.get("w"))
        _count(where, f"{part}.units", found.get("units"))


def _wcell_sizes(kit, entry, where):
    for part in ("pair", "tail"):
        unit = _field(entry, where, part)
        if not isinstance(unit, dict):
            raise SizingError(f"{where} {part} is not a table")
        devices = {part: unit}
        if "bottom" in unit:
            devices = {f"{part}.{key}": unit.get(key) for key in ("bottom", "top")}
        for name, device in devices.items():
            if not isinstance(device, dict):
                raise SizingError(f"{where} {name} is not a table")
            _width(kit, where, f"{name}.w", device.get("w"))
            _length(kit, where, f"{name}.l", device.get("l"))
    for part in ("switch", "logic"):
        if not isinstance(_field(entry, where, part), dict):
            raise SizingError(f"{where} {part} is not a table")
    _width(kit, where, "switch.w", entry["switch"].get("w"))


def _mux4_sizes(kit, entry, where):
    gate = _field(entry, where, "gate")
    if not isinstance(gate, dict):
        raise SizingError(f"{where} gate is not a table")
    for key in ("w_n", "w_p"):
        _width(kit, where, f"gate.{key}", gate.get(key))


def _weight_sizes(kit, entry, where):
    """bw_weight takes the sizes of the blocks it instantiates, which are checked in their own entries."""


# the sizes that the netlist, the drawing and the prediction read of each block, checked against the kit
SIZE_CHECKS = {"mirror": _mirror_sizes, "invamp": _invamp_sizes, "wcell": _wcell_sizes, "mux4": _mux4_sizes,
               "weight": _weight_sizes}


def _check(kit, block, entry, where):
    if not isinstance(entry, dict):
        raise SizingError(f"{where} is not a table")
    if block not in SIZE_CHECKS:
        raise SizingError(f"{where} is no block that the tool knows")
    SIZE_CHECKS[block](kit, entry, where)
    return entry


def sources(*paths):
    """The path and digest of each file that a sizing comes from."""
    found = {}
    for path in paths:
        try:
            value = _file_digest(path)
        except OSError as error:
            raise SizingError(files.os_problem(error)) from None
        # a file inside the checkout is named from its root, so that a copy of the checkout reads its own
        inside = os.path.relpath(path)
        found[Path(path).name] = {"path": str(path) if inside.startswith("..") else inside, "sha256": value}
    return found


def read_all(folder, kit):
    """The whole sizing.json, which must still come from the files it names and be as the sizer wrote it."""
    path = Path(folder) / "sizing.json"
    data = files.read_json(path, SizingError, f"run bodweigh size {kit.name}")
    if not isinstance(data, dict):
        raise SizingError(f"{path} holds a {type(data).__name__}, not an object")
    if data.get("kit") != kit.name:
        raise SizingError(f"{path} was sized for kit {data.get('kit')!r}, not {kit.name!r}")
    blocks, named = data.get("blocks"), data.get("sources")
    if not isinstance(blocks, dict) or not isinstance(named, dict) or not named:
        raise SizingError(f"{path} holds no blocks or names no sources: run bodweigh size {kit.name} again")
    for block in blocks:
        _check(kit, block, blocks[block], f"{path} {block}")
    if data.get("digest") != digest(blocks):
        raise SizingError(f"{path} was edited after bodweigh size wrote it: run bodweigh size {kit.name} again")
    for name, source in named.items():
        if not (isinstance(source, dict) and isinstance(source.get("path"), str)):
            raise SizingError(f"{path} names its source {name} without a path")
        try:
            now = _file_digest(source["path"])
        except OSError as error:
            raise SizingError(f"{path} was sized from {source['path']}, which can't be read now: "
                              f"{files.os_problem(error)}") from None
        if now != source.get("sha256"):
            raise SizingError(f"{path} was sized from another {source['path']}: run bodweigh size {kit.name} again")
    return data


def read(folder, block, kit):
    """One block's sizes from sizing.json."""
    blocks = read_all(folder, kit)["blocks"]
    if block not in blocks:
        raise SizingError(f"{Path(folder) / 'sizing.json'} holds no {block} sizing")
    return blocks[block]
