import argparse
import json
import math
import os
import sys
from pathlib import Path


class Parser(argparse.ArgumentParser):
    """Usage errors end in one line and exit 2, as every other bad input does."""

    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def os_problem(error):
    """One line for an OSError: the file and what is wrong."""
    return f"{error.filename or 'a file'} can't be written or read: {error.strerror or error}"


def read_json(path, error, remedy):
    """The data of a JSON file; a missing, unreadable or garbled file raises error with one line that names it. remedy is
    the command that makes the file, and a relative path adds where to run it."""
    path = Path(path)
    if not path.exists():
        # the commands name build/ from the working folder, so one run from a subfolder looks in the wrong place
        where = "" if path.is_absolute() else " from the checkout's root"
        raise error(f"{path} is missing: {remedy}{where}")
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError, RecursionError) as problem:
        said = str(problem).splitlines()[0] if str(problem) else type(problem).__name__
        raise error(f"{path} can't be read: {said}") from None


def given(path, error, kind, remedy=None):
    """The path of an input file; a folder, a missing path or anything but a plain file raises error with one line
    that names it. remedy is the step that makes the file, for a path under the build."""
    path = Path(path)
    if path.is_dir():
        raise error(f"{path} is a folder, not a {kind} file")
    if not path.exists():
        raise error(f"{path} is missing: {remedy}" if remedy else f"{path} does not exist")
    if not path.is_file():
        raise error(f"{path} is not a plain file")
    return path


def rebuild(kit):
    """The remedy of a missing file of the kit's build."""
    return f"run bodweigh build {kit.name} or make first"


def read_layout(path, error, remedy=None):
    """The klayout.db.Layout of a GDS; a folder, a missing or an unreadable file raises error with one line that
    names it."""
    import klayout.db as db

    path = given(path, error, "GDS", remedy)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path} can't be read as GDS: {str(problem).splitlines()[0]}") from None
    return layout


def read_top(path, error, cell=None, remedy=None):
    """(layout, top cell) of a GDS with exactly one top cell, which must be cell where it is given."""
    layout = read_layout(path, error, remedy)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops)
        raise error(f"{path} holds {len(tops)} top cells, not one" + (f" ({names})" if names else ""))
    if cell is not None and tops[0].name != cell:
        raise error(f"{path} holds the top cell {tops[0].name}, not {cell}")
    return layout, tops[0]


def writable(*paths):
    """Refuses, before anything is written, a target that exists and is not a plain file, or whose folder can't take
    a new file."""
    for path in paths:
        path = Path(path)
        if path.is_dir():
            raise IsADirectoryError(21, "it is a folder, not a file", str(path))
        if path.exists() and not path.is_file():
            raise IsADirectoryError(21, "it is not a plain file", str(path))
        parent = path.parent
        while not parent.exists():
            parent = parent.parent
        if not parent.is_dir():
            raise NotADirectoryError(20, "a folder above it is a file", str(path))
        # replace writes beside the target and renames, so the folder's permission counts, not the file's
        if not os.access(parent, os.W_OK | os.X_OK):
            raise PermissionError(13, f"{parent} is not writable", str(path))


def folder_problem(folder, names, argument):
    """Why folder, given as argument, can't take the files names inside it, or an empty string."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        return f"{argument} {folder} is not a folder"
    try:
        writable(*(folder / name for name in names))
    except OSError as error:
        return f"{argument} {folder} can't take {error.filename}: {error.strerror}"
    return ""


def replace(path, write):
    """Write path whole or not at all: write(partial) fills a temporary file beside it, which then replaces it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.stem}.part{path.suffix}")
    try:
        write(partial)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


def write_text(path, text):
    return replace(path, lambda partial: partial.write_text(text))


def write_bytes(path, data):
    return replace(path, lambda partial: partial.write_bytes(data))


def finite(value):
    """A plain int or float that is finite; a bool, a string or an int past float's range is not."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    try:
        return math.isfinite(float(value))
    except OverflowError:
        return False


def save_figure(figure, path):
    """Writes a matplotlib figure whole, as replace does, and closes it either way."""
    return write_bytes(path, figure_png(figure))


def figure_png(figure):
    """A matplotlib figure as PNG bytes, drawn as save_figure draws it; the figure is closed either way."""
    import io

    import matplotlib.pyplot as plt

    try:
        figure.tight_layout()
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=80)
    finally:
        plt.close(figure)
    return buffer.getvalue()
