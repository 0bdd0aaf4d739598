import json
import os
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from bench_deck import HANG_SECONDS, ROOT
from bodweigh import kit as kits

# the faults planted in the layout or the description, and the cells each must change
DRAWN = ("bw_mirror", "bw_invamp", "bw_wcell", "bw_mux4", "bw_weight")
FAULTS = {
    "open_leg": DRAWN,
    "poly_space": DRAWN,
    "tail_x2": ("bw_wcell", "bw_weight"),
    "aabb": ("bw_wcell", "bw_weight"),
}
INPUTS = ("sizing.json", "fit.json", "match.json")
KITS = ("sky130", "sg13g2")


def _copy(root):
    shutil.copytree(ROOT / "bodweigh", root / "bodweigh", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", root)
    for kit in KITS:
        (root / "build" / kit).mkdir(parents=True)
        for name in INPUTS:
            shutil.copy(ROOT / "build" / kit / name, root / "build" / kit)
    return root


def _build(root):
    """The GDS folder of the SKY130 build; SG13G2 is built beside it."""
    environment = dict(os.environ, PYTHONPATH=str(root))
    for kit in KITS:
        done = subprocess.run([sys.executable, "-m", "bodweigh", "build", kit], cwd=root, env=environment,
                              capture_output=True, text=True, timeout=HANG_SECONDS)
        assert done.returncode == 0, f"the build failed in {root}:\n{done.stdout}{done.stderr}"
    return root / "build" / "sky130" / "gds"


def _shapes(path):
    """Every layer of the top cell, flattened and merged."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {(info.layer, info.datatype): db.Region(top.begin_shapes_rec(index)).merged()
            for index, info in zip(layout.layer_indexes(), layout.layer_infos())}


def _differs(first, second):
    first, second = _shapes(first), _shapes(second)
    return any(not (first.get(layer, db.Region()) ^ second.get(layer, db.Region())).is_empty()
               for layer in set(first) | set(second))


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return _build(_copy(tmp_path_factory.mktemp("clean")))


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """The GDS folder of a copy with the named fault applied, built once a module."""
    built = {}

    def build(name):
        if name not in built:
            root = _copy(tmp_path_factory.mktemp(name))
            patch = ROOT / "tests" / "faults" / f"{name}.patch"
            done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=root,
                                  capture_output=True, text=True)
            if done.returncode:
                pytest.fail(f"{patch.name} does not apply to the work tree:\n{done.stdout}{done.stderr}")
            built[name] = _build(root)
        return built[name]
    return build


@pytest.mark.parametrize("name", FAULTS)
def test_fault_builds_and_changes_its_cells(name, clean, patched):
    for kit in KITS:
        gds, reference = patched(name).parent.parent / kit / "gds", clean.parent.parent / kit / "gds"
        for written in sorted(reference.glob("*.gds")):
            assert (gds / written.name).is_file(), f"{name}: {kit} {written.name} was not written"
        same = [cell for cell in FAULTS[name] if not _differs(reference / f"{cell}.gds", gds / f"{cell}.gds")]
        assert not same, f"{name} leaves the {kit} layout of {', '.join(same)} as it was"


def _pair_row_spacings(kit, path, width, length):
    """Gate-to-gate spacings of a row of pair units in the drawn cell, from its poly and diffusion alone."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly, diff = (db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer(name)))) for name in ("poly", "diff"))
    rows = {}
    for gate in (poly & diff).each():
        box = gate.bbox()
        if (box.width(), box.height()) == (round(length / layout.dbu), round(width / layout.dbu)):
            rows.setdefault(box.center().y, []).append(box.center().x)
    row = sorted(max(rows.values(), key=len))
    return [(second - first) * layout.dbu for first, second in zip(row, row[1:])]


def _centroid(root, kit):
    """Exit status, output and {group: dx} of the centroid check run in a built copy."""
    done = subprocess.run([sys.executable, "-m", "bodweigh", "centroid", kit], cwd=root, capture_output=True,
                          text=True, timeout=HANG_SECONDS, env=dict(os.environ, PYTHONPATH=str(root)))
    printed = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if line.startswith("  M") and len(words) >= 6:
            printed.setdefault(" ".join(words[:-5]), float(words[-2]))
    return done.returncode, done.stdout + done.stderr, printed


def test_aabb_is_caught_at_the_hand_calculated_distance(clean, patched):
    """In the patched SKY130 row the runs between the dummies hold 8, 8, 4, 2 and 2 units, with the finger pitch p
    inside a run and the wider spacing b between runs. The MA and MB run then starts 2b + 7p from the left dummy and
    ends 4b + 5p from the right one, so its centre lies p - b from the array's centre. MA takes slots 0, 1, 4 and 5
    of the run and MB slots 2, 3, 6 and 7, one pitch either side of the run's centre, so MA lies b to the left of
    the array's centre and MB 2p - b to the right."""
    kit = kits.load("sky130")
    pair = json.loads((ROOT / "build" / "sky130" / "sizing.json").read_text())["blocks"]["wcell"]["pair"]
    spacings = _pair_row_spacings(kit, clean / "bw_wcell.gds", pair["w"], pair["l"])
    pitch, run_space = min(spacings), max(spacings)
    assert len(spacings) == 25 and spacings.count(run_space) == 6
    status, output, printed = _centroid(patched("aabb").parent.parent.parent, "sky130")
    assert status == 1, output
    grid = kit.grid
    assert abs(printed["MA"] - -run_space) <= grid, printed
    assert abs(printed["MB"] - (2 * pitch - run_space)) <= grid, printed


@pytest.mark.parametrize("kit", KITS)
def test_aabb_is_named_as_its_signoff_fault_says(kit, patched):
    faults = tomllib.loads((ROOT / "signoff" / f"weight_{kit}.toml").read_text())["fault"]
    says = next(fault["says"] for fault in faults if fault["name"] == "aabb")
    status, output, printed = _centroid(patched("aabb").parent.parent.parent, kit)
    assert status == 1, output
    assert f"bw_weight: {says}" in output and f"bw_wcell: {says}" in output, output
