import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from bench_deck import ROOT

# the faults planted in the layout or the description, and the cells each must change
FAULTS = {
    "engine_open_leg": ("bw_wcell", "bw_mux4", "bw_weight"),
    "engine_poly_space": ("bw_wcell", "bw_mux4", "bw_weight"),
    "tail_x2": ("bw_wcell", "bw_weight"),
    "open_leg": ("bw_mirror", "bw_invamp"),
    "poly_space": ("bw_mirror", "bw_invamp"),
}
INPUTS = ("sizing.json", "fit.json", "match.json")


def _copy(root):
    shutil.copytree(ROOT / "bodweigh", root / "bodweigh", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", root)
    (root / "build" / "sky130").mkdir(parents=True)
    for name in INPUTS:
        shutil.copy(ROOT / "build" / "sky130" / name, root / "build" / "sky130")
    return root


def _build(root):
    environment = dict(os.environ, PYTHONPATH=str(root))
    done = subprocess.run([sys.executable, "-m", "bodweigh", "build", "sky130"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=120)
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


@pytest.mark.parametrize("name", FAULTS)
def test_fault_builds_and_changes_its_cells(name, clean, tmp_path):
    root = _copy(tmp_path)
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=root,
                          capture_output=True, text=True)
    if done.returncode:
        pytest.fail(f"{patch.name} does not apply to the work tree:\n{done.stdout}{done.stderr}")

    gds = _build(root)
    for written in sorted(clean.glob("*.gds")):
        assert (gds / written.name).is_file(), f"{name}: {written.name} was not written"
    same = [cell for cell in FAULTS[name] if not _differs(clean / f"{cell}.gds", gds / f"{cell}.gds")]
    assert not same, f"{name} leaves the layout of {', '.join(same)} as it was"
