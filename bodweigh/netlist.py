from pathlib import Path

from . import files
from .circuit import TERMINALS


def _size(kit, value):
    return f"{value:g}{kit.size_unit}"


def subcircuit(kit, block):
    """A block's subcircuit, one instance a device in the order of its description, never with m=."""
    lines = [f"* {block.cell} for {kit.name}, written by bodweigh netlist from sizing.json",
             f".subckt {block.cell} {' '.join(block.ports)}"]
    for device in block.devices:
        size = block.sizes[device.size]
        nets = " ".join(device.nets[terminal] for terminal in TERMINALS)
        lines.append(f"X{device.name} {nets} {kit.model(device.kind)}"
                     f" w={_size(kit, size['w'])} l={_size(kit, size['l'])}")
    for instance in block.instances:
        lines.append(f"X{instance.name} {' '.join(instance.nets)} {instance.cell}")
    lines += [".ends", ""]
    return "\n".join(lines)


def write(text, path):
    return files.write_text(path, text)


def statements(path, error):
    """The statements of a SPICE file as (line number, text), continuation lines joined and comments left out."""
    path = files.given(path, error, "netlist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path} can't be read: {problem}") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("+"):
            if not found:
                raise error(f"{path} line {number} continues no line")
            found[-1] = (found[-1][0], f"{found[-1][1]} {line[1:].strip()}")
        elif line and not line.startswith("*"):
            found.append((number, line))
    return found


def subcircuits(path, error):
    """{name: (ports, [(line number, words)])} of every subcircuit in a netlist file of instances alone."""
    circuits, current = {}, None
    for number, line in statements(path, error):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and current is None and len(words) >= 2:
            current = (words[1], words[2:], [])
        elif keyword == ".ends" and current is not None:
            circuits[current[0]] = current[1:]
            current = None
        elif keyword.startswith("x") and len(keyword) > 1 and current is not None and len(words) >= 3:
            current[2].append((number, words))
        else:
            raise error(f"{path} line {number} can't be read: {line[:60]}")
    if current is not None:
        raise error(f"{path}: subcircuit {current[0]} has no .ends")
    return circuits
