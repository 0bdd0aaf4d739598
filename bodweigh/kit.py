import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import files

KIT_FOLDER = Path(__file__).parent / "kits"

REQUIRED_RULES = (
    "diff_width", "diff_space", "poly_width", "poly_space", "poly_diff_extension", "poly_endcap",
    "implant_width", "implant_diff_enclosure", "contact_size", "contact_space", "diff_contact_enclosure",
    "tap_contact_enclosure", "poly_contact_enclosure", "poly_contact_enclosure_end", "contact_gate_space",
    "poly_contact_diff_space", "poly_contact_pdiff_space", "met1_width", "met1_space", "met1_area", "via1_size", "via1_space",
    "met1_via1_enclosure", "met1_via1_enclosure_end", "met2_width", "met2_space", "met2_via1_enclosure",
    "met2_via1_enclosure_end", "met2_area", "latchup_tap_distance", "implant_gate_enclosure", "nwell_width",
    "nwell_diff_enclosure", "nwell_tap_enclosure", "nwell_ndiff_space", "nwell_ptap_space", "via2_size", "via2_space",
    "met2_via2_enclosure", "met2_via2_enclosure_end", "met3_width", "met3_space", "met3_via2_enclosure",
    "met3_via2_enclosure_end", "met3_area",
)
DIRECT_RULES = ("met1_contact_enclosure", "met1_contact_enclosure_end")
LOCAL_RULES = (
    "local_width", "local_space", "local_contact_enclosure_end", "local_area", "local_cut_size",
    "local_cut_space", "met1_local_cut_enclosure", "met1_local_cut_enclosure_end",
)
REQUIRED_LAYERS = ("diff", "tap", "poly", "contact", "met1", "via1", "met2", "met1_label", "met1_pin", "met2_label", "met2_pin")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    dbu: float
    grid: float
    vdd: float
    size_unit: str
    devices: dict
    layers: dict
    stack: dict
    rules: dict
    taps: dict
    models: dict
    corners: list
    fit: dict
    source: Path
    # a KLayout LVS deck, on the kits that have one
    lvs_deck: str = None

    def rule(self, role):
        try:
            return self.rules[role][1]
        except KeyError:
            raise KitError(f"kit {self.name}: no rule for {role}") from None

    def rule_name(self, role):
        return self.rules[role][0]

    def layer(self, name):
        try:
            return tuple(self.layers[name])
        except KeyError:
            raise KitError(f"kit {self.name}: no layer {name}") from None

    @property
    def local(self):
        return self.stack.get("local")

    def snap_up(self, value):
        return math.ceil(round(value / self.grid, 6)) * self.grid

    def snap_down(self, value):
        return math.floor(round(value / self.grid, 6)) * self.grid

    def model(self, device):
        return self.devices[device]["model"]

    def corner(self, name):
        for corner in self.corners:
            if corner["name"] == name:
                return corner
        known = ", ".join(corner["name"] for corner in self.corners)
        raise KitError(f"kit {self.name}: unknown corner {name!r} (known: {known})")


SIZE_UNITS = ("", "u")
# layout figures in um, finite; the grid holds every coordinate
GRID_RANGE = (0.001, 0.1)


def _missing(path, key, value):
    if value is None:
        raise KitError(f"kit file {path}: {key} is missing")


def _positive(path, key, value, high=math.inf):
    _missing(path, key, value)
    if not files.finite(value) or not 0 < value <= high:
        shown = "" if high == math.inf else f" and at most {high:g}"
        raise KitError(f"kit file {path}: {key} is {value!r}, not a number above 0{shown}")
    return float(value)


def _text(path, key, value, empty=False):
    _missing(path, key, value)
    if not isinstance(value, str) or not (value or empty):
        raise KitError(f"kit file {path}: {key} is {value!r}, not {'a' if empty else 'a non-empty'} string")
    return value


def _table(path, key, value):
    _missing(path, key, value)
    if not isinstance(value, dict):
        raise KitError(f"kit file {path}: {key} is {value!r}, not a table")
    return value


def load(name, folder=None):
    folder = KIT_FOLDER if folder is None else folder
    path = Path(folder) / f"{name}.toml"
    if path.exists() and not path.is_file():
        raise KitError(f"kit file {path} is not a file")
    if not path.is_file():
        known = ", ".join(sorted(file.stem for file in Path(folder).glob("*.toml") if file.is_file())) or "none"
        raise KitError(f"unknown kit {name!r} (known: {known})")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"kit file {path} can't be read: {error}") from None

    for key in ("name", "signoff_kit", "dbu", "grid", "vdd", "size_unit", "devices", "layers", "stack", "rules", "taps", "models", "corners", "fit"):
        if key not in data:
            raise KitError(f"kit file {path} has no {key}")
    if data["name"] != name:
        raise KitError(f"kit file {path} names itself {data['name']!r}")
    _text(path, "signoff_kit", data["signoff_kit"])
    dbu = _positive(path, "dbu", data["dbu"], GRID_RANGE[0])
    grid = _positive(path, "grid", data["grid"], GRID_RANGE[1])
    if abs(grid / dbu - round(grid / dbu)) > 1e-9:
        raise KitError(f"kit file {path}: grid {grid:g} is not a whole number of dbu {dbu:g}")
    _positive(path, "vdd", data["vdd"], 5.0)
    if data["size_unit"] not in SIZE_UNITS:
        raise KitError(f"kit file {path}: size_unit is {data['size_unit']!r}, not one of {SIZE_UNITS}")
    for key in ("devices", "layers", "stack", "rules", "taps", "models", "fit"):
        _table(path, key, data[key])

    rules = data["rules"]
    needed = REQUIRED_RULES + (LOCAL_RULES if data["stack"].get("local") else DIRECT_RULES)
    for role in needed:
        if role not in rules:
            raise KitError(f"kit file {path} has no rule {role}")
    for role, entry in rules.items():
        if not (isinstance(entry, list) and len(entry) == 2 and isinstance(entry[0], str)
                and files.finite(entry[1]) and entry[1] >= 0):
            raise KitError(f"kit file {path}: rule {role} must be [rule name, value of 0 or more], not {entry!r}")
        if role.endswith(("_size", "_width", "_space", "_area", "_distance")) and entry[1] <= 0:
            raise KitError(f"kit file {path}: rule {role} must be above 0, not {entry[1]!r}")

    stack = data["stack"]
    local_layers = ()
    if stack.get("local"):
        local_layers = (_text(path, "stack.local", stack["local"]),
                        _text(path, "stack.local_cut", stack.get("local_cut")))
    for layer in REQUIRED_LAYERS + local_layers:
        if layer not in data["layers"]:
            raise KitError(f"kit file {path}: layer {layer} is missing")
    for layer, entry in data["layers"].items():
        if not (isinstance(entry, list) and len(entry) == 2
                and all(isinstance(number, int) and not isinstance(number, bool) and 0 <= number < 65536
                        for number in entry)):
            raise KitError(f"kit file {path}: layer {layer} must be [layer, datatype] of 0 to 65535, not {entry!r}")

    for device in ("nmos", "pmos"):
        entry = _table(path, f"devices.{device}", data["devices"].get(device))
        _text(path, f"devices.{device}.model", entry.get("model"))
        implant = _text(path, f"devices.{device}.implant", entry.get("implant"), empty=True)
        if implant and implant not in data["layers"]:
            raise KitError(f"kit file {path}: devices.{device}.implant names no layer {implant!r}")
    for tap in ("substrate", "well"):
        implant = _text(path, f"taps.{tap}", data["taps"].get(tap), empty=True)
        if implant and implant not in data["layers"]:
            raise KitError(f"kit file {path}: taps.{tap} names no layer {implant!r}")

    models = data["models"]
    _text(path, "models.library", models.get("library"))
    for key in ("section", "mismatch_section"):
        section = _text(path, f"models.{key}", models.get(key))
        try:
            section.format(process="tt")
        except (KeyError, IndexError, ValueError):
            raise KitError(f"kit file {path}: models.{key} {section!r} may name no field but {{process}}") from None
    init = models.get("init", [])
    if not (isinstance(init, list) and all(isinstance(line, str) for line in init)):
        raise KitError(f"kit file {path}: models.init is {init!r}, not a list of strings")

    if not isinstance(data["corners"], list) or not data["corners"]:
        raise KitError(f"kit file {path}: corners must be a list of [[corners]] tables")
    names = set()
    for corner in data["corners"]:
        if not isinstance(corner, dict) or not all(key in corner for key in ("name", "process", "vdd", "temp")):
            label = corner.get("name", "?") if isinstance(corner, dict) else "?"
            raise KitError(f"kit file {path}: corner {label} needs name, process, vdd and temp")
        label = _text(path, "corner name", corner["name"])
        if label in names:
            raise KitError(f"kit file {path}: corner {label} is given twice")
        names.add(label)
        _text(path, f"corner {label} process", corner["process"])
        _positive(path, f"corner {label} vdd", corner["vdd"], 5.0)
        if not files.finite(corner["temp"]) or not -60 <= corner["temp"] <= 200:
            raise KitError(f"kit file {path}: corner {label} temp is {corner['temp']!r}, not -60 to 200 C")
    if "tt" not in names:
        raise KitError(f"kit file {path} has no corner tt")

    fit = data["fit"]
    _positive(path, "fit.width", fit.get("width"), 100.0)
    lengths = fit.get("lengths")
    if not (isinstance(lengths, list) and lengths and all(files.finite(length) and 0 < length <= 100 for length in lengths)
            and len(set(lengths)) == len(lengths)):
        raise KitError(f"kit file {path}: fit.lengths is {lengths!r}, not a list of distinct lengths above 0 um")

    deck = _text(path, "lvs_deck", data["lvs_deck"]) if "lvs_deck" in data else None

    return Kit(data["name"], data["signoff_kit"], dbu, grid, float(data["vdd"]),
               str(data["size_unit"]), data["devices"], data["layers"], data["stack"], rules,
               data["taps"], data["models"], data["corners"], data["fit"], path, deck)
