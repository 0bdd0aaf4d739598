from . import files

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
    return files.write_text(path, text)


def invamp(kit, sizing):
    """bw_invamp: NMOS driver M1 and diode-connected PMOS load M2, each dummy tied to its own rail."""
    length = _size(kit, sizing["length"])
    driver, load = sizing["driver"], sizing["load"]
    nmos, pmos = kit.model("nmos"), kit.model("pmos")
    driver_size = f"w={_size(kit, driver['w'])} l={length}"
    load_size = f"w={_size(kit, load['w'])} l={length}"
    lines = [f"* {sizing['cell']} for {kit.name}, written by bodweigh netlist from sizing.json",
             f".subckt {sizing['cell']} VIN VOUT VDD VSS"]
    lines += [f"XM1_{index} VOUT VIN VSS VSS {nmos} {driver_size}" for index in range(1, driver["units"] + 1)]
    lines += [f"XM2_{index} VOUT VOUT VDD VDD {pmos} {load_size}" for index in range(1, load["units"] + 1)]
    lines += [f"XDUMMYN{index} VSS VSS VSS VSS {nmos} {driver_size}" for index in (1, 2)]
    lines += [f"XDUMMYP{index} VDD VDD VDD VDD {pmos} {load_size}" for index in (1, 2)]
    lines += [".ends", ""]
    return "\n".join(lines)
