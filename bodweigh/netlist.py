from pathlib import Path

DRAINS = {"A": "IIN", "B": "IOUT"}


def _size(kit, value):
    return f"{value:g}{kit.size_unit}"


def mirror(kit, sizing):
    """bw_mirror as a subcircuit. Each unit is its own instance, and every dummy is tied to VSS."""
    model = kit.model("nmos")
    unit = sizing["unit"]
    size = f"w={_size(kit, unit['w'])} l={_size(kit, unit['l'])}"
    lines = [f"* {sizing['cell']} for {kit.name}, written by bodweigh netlist from sizing.json",
             f".subckt {sizing['cell']} IIN IOUT VSS"]
    for group in sorted(sizing["groups"]):
        entry = sizing["groups"][group]
        for index in range(1, entry["units"] + 1):
            lines.append(f"X{entry['device']}{index} {DRAINS[group]} IIN VSS VSS {model} {size}")
    for index in (1, 2):
        lines.append(f"XDUMMY{index} VSS VSS VSS VSS {model} {size}")
    lines += [".ends", ""]
    return "\n".join(lines)


def write(text, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
