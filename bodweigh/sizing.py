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


def size(kit):
    return {"kit": kit.name, "blocks": {"mirror": mirror(kit)}}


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
