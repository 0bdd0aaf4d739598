import os
import shlex
import shutil
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

import pytest

from bench_deck import HANG_SECONDS, ROOT
from bodweigh import cli, files, fit, fitdoc, sizing
from bodweigh import kit as kits

CASES = tomllib.loads((ROOT / "tests" / "cases" / "repairs_fit" / "cases.toml").read_text())["case"]


def _built(name):
    folder = ROOT / "build" / name
    for needed in [folder / "fit.json"] + [folder / "fit" / corner["name"] / "sweep0.txt" for corner in kits.load(name).corners]:
        if not needed.is_file():
            pytest.fail(f"{needed} is missing: run make first")
    return folder


def _snapshot(folder):
    return {str(path.relative_to(folder)): (path.read_bytes(), path.stat().st_mtime_ns)
            for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture()
def checkout(tmp_path, monkeypatch):
    """A copy of build/sky130 with its ngspice runs, with commands run from its root."""
    source = _built("sky130")
    target = tmp_path / "build" / "sky130"
    target.mkdir(parents=True)
    shutil.copy2(source / "fit.json", target / "fit.json")
    shutil.copytree(source / "fit", target / "fit")
    (tmp_path / "doc").mkdir()
    monkeypatch.chdir(tmp_path)
    return tmp_path


def _no_fit(*arguments, **options):
    raise AssertionError("the fit started before its targets were checked")


# setup of the doc targets
def _read_only(root, monkeypatch):
    folder = root / "doc"
    folder.chmod(0o555)
    if os.geteuid() == 0:
        # root writes through the mode bits, so the folder is refused where writable asks the system
        allowed = os.access
        monkeypatch.setattr(files.os, "access",
                            lambda path, mode, **options: False if os.path.abspath(path) == str(folder)
                            else allowed(path, mode, **options))


def _under_a_file(root, monkeypatch):
    (root / "notes").write_text("a plain file where the doc's parent folder would be\n")


DOCS = {"read_only": _read_only, "under_a_file": _under_a_file}


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case_is_named_and_changes_nothing(case, checkout, monkeypatch, capsys):
    if "doc" in case:
        DOCS[case["doc"]](checkout, monkeypatch)
    before = _snapshot(checkout)
    try:
        if "from" in case:
            environment = dict(os.environ, PYTHONPATH=str(ROOT))
            done = subprocess.run([sys.executable, "-m", "bodweigh", *shlex.split(case["run"])],
                                  cwd=checkout / case["from"], env=environment, capture_output=True, text=True,
                                  timeout=HANG_SECONDS)
            status, output, errors = done.returncode, done.stdout, done.stderr
        else:
            monkeypatch.setattr(fit, "measure_kit", _no_fit)
            status = cli.main(shlex.split(case["run"]))
            output, errors = capsys.readouterr()
    finally:
        (checkout / "doc").chmod(0o755)

    assert status == 2, errors
    assert errors.strip().split("\n") == [f"bodweigh: {case['says']}"]
    assert output == ""
    assert _snapshot(checkout) == before


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_refit_of_the_same_runs_is_byte_identical(name, tmp_path, monkeypatch):
    """The same ngspice runs fitted once in the kit's order on one worker, and once with every corner at once, each
    corner finishing after the one listed after it."""
    kit = kits.load(name)
    runs = tmp_path / "runs"
    shutil.copytree(_built(name) / "fit", runs / "fit")
    forward = fit.measure_kit(kit, runs, jobs=1, saved=True)
    fit.write(forward, tmp_path / "forward")

    names = [corner["name"] for corner in kit.corners]
    finished = {corner: threading.Event() for corner in names}
    order = []
    plain = fit.fit_sweeps

    def reversed_order(kit, corner, sweeps):
        place = names.index(corner["name"])
        if place + 1 < len(names) and not finished[names[place + 1]].wait(60):
            raise AssertionError(f"{names[place + 1]} never finished")
        try:
            return plain(kit, corner, sweeps)
        finally:
            order.append(corner["name"])
            finished[corner["name"]].set()

    monkeypatch.setattr(fit, "fit_sweeps", reversed_order)
    backward = fit.measure_kit(kit, runs, jobs=len(names), saved=True)
    fit.write(backward, tmp_path / "backward")

    assert order == names[::-1]
    assert (tmp_path / "forward" / "fit.json").read_bytes() == (tmp_path / "backward" / "fit.json").read_bytes()


def _refit_saved(monkeypatch):
    """fit_command's fit on the saved sweeps, copied into the step's fresh run folder, with ngspice not run."""
    plain = fit.measure_kit

    def saved(kit, folder, jobs, runs):
        shutil.copytree(Path(folder) / "fit", runs, dirs_exist_ok=True)
        return plain(kit, folder, jobs, saved=True, runs=runs)
    monkeypatch.setattr(fit, "measure_kit", saved)


def test_fit_with_its_document_on_the_same_runs(checkout, monkeypatch):
    """A fit with --doc on unchanged runs writes fit.json back byte for byte, and its document beside it."""
    kit = kits.load("sky130")
    _refit_saved(monkeypatch)
    before = (checkout / "build" / "sky130" / "fit.json").read_bytes()

    assert cli.main(["fit", "sky130", "--doc", "doc"]) == 0
    assert (checkout / "build" / "sky130" / "fit.json").read_bytes() == before
    table, plot = fitdoc.targets(kit, checkout / "doc")
    assert table.read_text().startswith("# Device fits on sky130\n")
    assert plot.read_bytes().startswith(b"\x89PNG")


def test_failed_document_leaves_the_fit(checkout, monkeypatch, capsys):
    _refit_saved(monkeypatch)

    def refused(kit, fits):
        raise sizing.SizingError("no unity-gain load in this fit")

    monkeypatch.setattr(sizing, "invamp", refused)
    before = _snapshot(checkout)

    assert cli.main(["fit", "sky130", "--doc", "doc"]) == 2
    assert capsys.readouterr().err == "bodweigh: no unity-gain load in this fit\n"
    assert _snapshot(checkout) == before


# the write check
def test_writable_takes_a_folder_that_is_there_or_will_be(tmp_path):
    files.writable(tmp_path / "fit.json", tmp_path / "doc" / "fits_sky130.md")


def test_writable_refuses_a_folder_it_may_not_write(tmp_path, monkeypatch):
    folder = tmp_path / "doc"
    folder.mkdir()
    monkeypatch.setattr(files.os, "access", lambda path, mode, **options: os.path.abspath(path) != str(folder))
    with pytest.raises(PermissionError) as raised:
        files.writable(tmp_path / "fit.json", folder / "fits_sky130.md")
    assert files.os_problem(raised.value) == f"{folder / 'fits_sky130.md'} can't be written or read: {folder} is not writable"

    # a folder still to be made is judged by the nearest one that is there
    with pytest.raises(PermissionError, match="is not writable"):
        files.writable(folder / "plots" / "fits_sky130.png")


# the missing file's remedy
def test_relative_missing_file_names_the_root(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(fit.FitError) as raised:
        fit.read("build/sky130", kits.load("sky130"))
    assert str(raised.value) == "build/sky130/fit.json is missing: run bodweigh fit sky130 from the checkout's root"


def test_absolute_missing_file_names_no_root(tmp_path):
    with pytest.raises(fit.FitError) as raised:
        fit.read(tmp_path, kits.load("sky130"))
    assert str(raised.value) == f"{tmp_path / 'fit.json'} is missing: run bodweigh fit sky130"


# the saved runs
def test_saved_run_without_its_deck(checkout):
    kit = kits.load("sky130")
    (checkout / "build" / "sky130" / "fit" / "ss_hot_low" / "fit.sp").unlink()
    with pytest.raises(fit.FitError, match=r"ss_hot_low/fit\.sp is missing: the sweeps of sky130 ss_hot_low were never run"):
        fit.measure_kit(kit, checkout / "build" / "sky130", saved=True)


def test_saved_run_of_another_corner(checkout):
    kit = kits.load("sky130")
    runs = checkout / "build" / "sky130" / "fit"
    shutil.copy(runs / "tt" / "fit.sp", runs / "fs" / "fit.sp")
    with pytest.raises(fit.FitError, match=r"fs/fit\.sp is not the deck of sky130 fs"):
        fit.measure_kit(kit, checkout / "build" / "sky130", saved=True)


def test_saved_run_with_a_garbled_sweep(checkout):
    kit = kits.load("sky130")
    (checkout / "build" / "sky130" / "fit" / "sf" / "sweep1.txt").write_text("v-sweep v(d)\n0.0 garbled\n")
    with pytest.raises(fit.FitError, match=r"sf/sweep1\.txt can't be read"):
        fit.measure_kit(kit, checkout / "build" / "sky130", saved=True)
