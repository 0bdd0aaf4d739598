import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT_FOLDER = Path(__file__).parent / "kits"

REQUIRED_RULES = (
    "diff_width", "diff_space", "poly_width", "poly_space", "poly_diff_extension", "poly_endcap",
    "implant_width", "implant_diff_enclosure", "contact_size", "contact_space", "diff_contact_enclosure",
    "tap_contact_enclosure", "poly_contact_enclosure", "poly_contact_enclosure_end", "contact_gate_space",
    "poly_contact_diff_space", "poly_contact_pdiff_space", "met1_width", "met1_space", "met1_area", "via1_size", "via1_space",
    "met1_via1_enclosure", "met1_via1_enclosure_end", "met2_width", "met2_space", "met2_via1_enclosure",
    "met2_via1_enclosure_end", "met2_area", "latchup_tap_distance", "implant_gate_enclosure", "nwell_width",
    "nwell_diff_enclosure", "nwell_tap_enclosure", "nwell_ndiff_space", "nwell_ptap_space",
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


def load(name, folder=KIT_FOLDER):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        known = ", ".join(sorted(file.stem for file in Path(folder).glob("*.toml"))) or "none"
        raise KitError(f"unknown kit {name!r} (known: {known})")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"kit file {path} can't be read: {error}") from None

    for key in ("name", "signoff_kit", "dbu", "grid", "vdd", "size_unit", "devices", "layers", "stack", "rules", "taps", "models", "corners", "fit"):
        if key not in data:
            raise KitError(f"kit file {path} has no {key}")
    if data["name"] != name:
        raise KitError(f"kit file {path} names itself {data['name']!r}")

    rules = data["rules"]
    needed = REQUIRED_RULES + (LOCAL_RULES if data["stack"].get("local") else DIRECT_RULES)
    for role in needed:
        entry = rules.get(role)
        if entry is None:
            raise KitError(f"kit file {path} has no rule {role}")
        if not (isinstance(entry, list) and len(entry) == 2 and isinstance(entry[0], str)
                and isinstance(entry[1], (int, float)) and entry[1] >= 0):
            raise KitError(f"kit file {path}: rule {role} must be [rule name, value of 0 or more], not {entry!r}")
    for layer in REQUIRED_LAYERS + ((data["stack"]["local"], data["stack"]["local_cut"]) if data["stack"].get("local") else ()):
        entry = data["layers"].get(layer)
        if not (isinstance(entry, list) and len(entry) == 2 and all(isinstance(number, int) for number in entry)):
            raise KitError(f"kit file {path}: layer {layer} must be [layer, datatype], not {entry!r}")
    for device in ("nmos",):
        if "model" not in data["devices"].get(device, {}):
            raise KitError(f"kit file {path} has no model for {device}")

    for corner in data["corners"]:
        if not all(key in corner for key in ("name", "process", "vdd", "temp")):
            raise KitError(f"kit file {path}: corner {corner.get('name', '?')} needs name, process, vdd and temp")

    return Kit(data["name"], data["signoff_kit"], float(data["dbu"]), float(data["grid"]), float(data["vdd"]),
               str(data["size_unit"]), data["devices"], data["layers"], data["stack"], rules,
               data["taps"], data["models"], data["corners"], data["fit"], path)
