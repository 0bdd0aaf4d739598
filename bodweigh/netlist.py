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
