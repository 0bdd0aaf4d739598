import json
import tomllib
from pathlib import Path

BLOCKS = Path(__file__).parent / "blocks.toml"


class SizingError(Exception):
    pass


def mirror(kit):
    blocks = tomllib.loads(BLOCKS.read_text())
    try:
        entry = blocks["mirror"][kit.name]
    except KeyError:
        raise SizingError(f"no mirror sizing for kit {kit.name}") from None
    pattern = entry["pattern"]
    if pattern.count("A") != entry["input_units"] or pattern.count("B") != entry["output_units"]:
        raise SizingError(f"mirror pattern {pattern} does not hold {entry['input_units']} A and {entry['output_units']} B units")
    return {
        "cell": "bw_mirror",
        "unit": {"w": float(entry["unit_w"]), "l": float(entry["unit_l"])},
        "groups": {"A": {"device": "MI", "units": entry["input_units"]}, "B": {"device": "MO", "units": entry["output_units"]}},
        "pattern": pattern,
    }


def unity_ratios(fits, length):
    """K_n/K_p = beta_n/beta_p at equal W and L, for every fitted corner."""
    key = f"{length:g}"
    try:
        return {corner: entry["devices"]["nmos"][key]["curve"]["beta"] / entry["devices"]["pmos"][key]["curve"]["beta"]
                for corner, entry in fits["corners"].items()}
    except KeyError:
        raise SizingError(f"no fit at l={key} for the unity ratio") from None


def invamp(kit, fits):
    blocks = tomllib.loads(BLOCKS.read_text())
    try:
        entry = blocks["invamp"][kit.name]
    except KeyError:
        raise SizingError(f"no amplifier sizing for kit {kit.name}") from None
    ratios = unity_ratios(fits, entry["length"])
    fingers = entry["load_fingers"]
    finger_w = kit.snap_up(entry["driver_w"] * ratios["tt"] / fingers)
    return {
        "cell": "bw_invamp",
        "length": float(entry["length"]),
        "driver": {"w": float(entry["driver_w"]), "units": 1},
        "load": {"w": finger_w, "units": fingers},
        "unity_ratio_tt": ratios["tt"],
        "unity_ratios": ratios,
    }


def size(kit, fits):
    return {"kit": kit.name, "blocks": {"mirror": mirror(kit), "invamp": invamp(kit, fits)}}


def write(sizing, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing, indent=2) + "\n")
    return path


def read(folder, block):
    path = Path(folder) / "sizing.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path} is missing: run bodweigh build first") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path} can't be read: {error}") from None
    try:
        return data["blocks"][block]
    except (KeyError, TypeError):
        raise SizingError(f"{path} holds no {block} sizing") from None
