import os
from pathlib import Path


def write_text(path, text):
    """Write path whole or not at all: a temporary file beside it is renamed over it once complete."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.part")
    partial.write_text(text)
    os.replace(partial, path)
    return path
