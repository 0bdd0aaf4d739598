import hashlib
import json
import os
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from bench_deck import HANG_SECONDS, ROOT
from bodweigh import cli, klvs
from bodweigh import kit as kits

BUILD = ROOT / "build" / "sg13g2"
CASES = ROOT / "tests" / "cases" / "klvs"


@pytest.fixture(scope="module")
def kit():
    return kits.load("sg13g2")


@pytest.fixture(scope="module")
def mirror(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror") / "bw_mirror"
    return klvs.compare(kit, BUILD / "gds" / "bw_mirror.gds", BUILD / "spice", folder, "bw_mirror"), folder


def _netlist(tmp_path, edit):
    folder = tmp_path / "spice"
    folder.mkdir()
    lines = (BUILD / "spice" / "bw_mirror.spice").read_text().splitlines()
    (folder / "bw_mirror.spice").write_text("\n".join(edit(lines)) + "\n")
    return folder


def _without_an_output_unit(lines):
    last = max(index for index, line in enumerate(lines) if line.startswith("XMO"))
    return lines[:last] + lines[last + 1:]


def _drain_and_gate_swapped(lines):
    first = next(index for index, line in enumerate(lines) if line.startswith("XMO"))
    words = lines[first].split()
    words[1], words[2] = words[2], words[1]
    return lines[:first] + [" ".join(words)] + lines[first + 1:]


def test_the_built_mirror_matches(mirror):
    result, folder = mirror
    assert result.matched, result.line()
    assert result.layout == result.schematic
    assert result.layout["ports"] == 3
    assert result.dummies == 2
    assert result.line().startswith("bw_mirror: match, layout ")
    assert (folder / "bw_mirror_extracted.cir").is_file()


@pytest.mark.parametrize("edit", [_without_an_output_unit, _drain_and_gate_swapped])
def test_an_edited_schematic_mismatches(kit, edit, tmp_path):
    spice = _netlist(tmp_path, edit)
    result = klvs.compare(kit, BUILD / "gds" / "bw_mirror.gds", spice, tmp_path / "run", "bw_mirror")
    assert not result.matched
    assert result.unmatched[0].startswith("device ")
    assert "bw_mirror: mismatch" in result.line()


def test_a_port_without_its_label_mismatches(kit, tmp_path):
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / "bw_mirror.gds"))
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == "IOUT":
                top.shapes(index).erase(shape)
    layout.write(str(tmp_path / "bw_mirror.gds"))
    result = klvs.compare(kit, tmp_path / "bw_mirror.gds", BUILD / "spice", tmp_path / "run", "bw_mirror")
    assert not result.matched
    assert result.unmatched == ["port IOUT only in the schematic"]


def test_a_missing_gds_fails_before_any_run(kit, tmp_path):
    shutil.copytree(BUILD / "spice", tmp_path / "spice")
    (tmp_path / "gds").mkdir()
    shutil.copy(BUILD / "gds" / "bw_mirror.gds", tmp_path / "gds")
    with pytest.raises(klvs.LvsError, match=r"bw_invamp\.gds is missing: run bodweigh build sg13g2 or make first"):
        klvs.check(kit, tmp_path, ["bw_mirror", "bw_invamp"], tmp_path / "lvs")
    assert not (tmp_path / "lvs").exists()


def _two_tops(path):
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / "bw_mirror.gds"))
    layout.create_cell("bw_empty")
    layout.write(str(path))
    return path


@pytest.mark.parametrize("damage, says", [
    (lambda path: path.mkdir(), r"bw_mirror\.gds is a folder, not a GDS file"),
    (lambda path: None, r"bw_mirror\.gds does not exist"),
    (_two_tops, r"bw_mirror\.gds holds 2 top cells, not one \(bw_empty, bw_mirror\)|"
                r"bw_mirror\.gds holds 2 top cells, not one \(bw_mirror, bw_empty\)"),
])
def test_a_gds_that_is_no_single_cell_file_is_named(kit, damage, says, tmp_path):
    gds = tmp_path / "elsewhere" / "bw_mirror.gds"
    gds.parent.mkdir()
    damage(gds)
    with pytest.raises(klvs.LvsError, match=says):
        klvs.compare(kit, gds, BUILD / "spice", tmp_path / "run", "bw_mirror")
    assert not (tmp_path / "run").exists()


def test_a_netlist_path_that_is_a_folder_is_named(kit, tmp_path):
    (tmp_path / "bw_mirror.spice").mkdir()
    with pytest.raises(klvs.LvsError, match=r"bw_mirror\.spice is a folder, not a netlist file"):
        klvs.schematic(kit, tmp_path, "bw_mirror")


def test_a_gds_of_the_other_kit_is_a_mismatch_that_names_it(kit, tmp_path):
    gds = ROOT / "build" / "sky130" / "gds" / "bw_mirror.gds"
    result = klvs.compare(kit, gds, BUILD / "spice", tmp_path / "run", "bw_mirror")
    assert not result.matched
    assert result.unmatched == [f"the deck extracted no bw_mirror from {gds}"]
    assert f"bw_mirror: mismatch, layout 0 devices and 0 nets" in result.line()


@pytest.mark.parametrize("content", ["empty", "garbled", "truncated"])
def test_an_unreadable_report_fails(mirror, content, tmp_path):
    _, folder = mirror
    report = tmp_path / "bw_mirror.lvsdb"
    text = (folder / "bw_mirror.lvsdb").read_bytes()
    report.write_bytes({"empty": b"", "garbled": (CASES / "garbled.lvsdb").read_bytes(),
                        "truncated": text[:len(text) // 2]}[content])
    with pytest.raises(klvs.LvsError, match=str(report)):
        klvs.read(report, folder / "bw_mirror.log", "bw_mirror")


def test_a_missing_report_or_verdict_fails(mirror, tmp_path):
    _, folder = mirror
    with pytest.raises(klvs.LvsError, match="is missing"):
        klvs.read(tmp_path / "bw_mirror.lvsdb", folder / "bw_mirror.log", "bw_mirror")
    log = tmp_path / "bw_mirror.log"
    log.write_text("LVS Total Run time 1.0 seconds\n")
    with pytest.raises(klvs.LvsError, match="holds no verdict"):
        klvs.read(folder / "bw_mirror.lvsdb", log, "bw_mirror")
    with pytest.raises(klvs.LvsError, match="holds no comparison of bw_invamp"):
        klvs.read(folder / "bw_mirror.lvsdb", folder / "bw_mirror.log", "bw_invamp")


def test_the_deck_verdict_is_not_overruled_by_a_clean_cross_reference(mirror, tmp_path):
    _, folder = mirror
    log = tmp_path / "bw_mirror.log"
    log.write_text(f"{klvs.DIFFERED}\n")
    matched, data = klvs.read(folder / "bw_mirror.lvsdb", log, "bw_mirror")
    assert not matched
    assert data["unmatched"] == ["none in the cross reference, though the deck's log reads a mismatch"]


def test_a_run_past_its_time_fails(kit, tmp_path, monkeypatch):
    # the stand-in klayout sleeps until it is killed, so the guard and not the machine's speed ends the run
    monkeypatch.setenv("PATH", f"{CASES / 'hung'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(klvs.LvsError, match="did not finish in 0.5 s"):
        klvs.compare(kit, BUILD / "gds" / "bw_mirror.gds", BUILD / "spice", tmp_path / "run", "bw_mirror",
                     timeout=0.5)


def test_a_hung_reader_or_version_query_fails(mirror, tmp_path, monkeypatch):
    _, folder = mirror
    monkeypatch.setattr(klvs.sys, "executable", str(CASES / "hung" / "klayout"))
    monkeypatch.setattr(klvs, "READ_TIMEOUT", 0.5)
    with pytest.raises(klvs.LvsError, match=r"bw_mirror\.lvsdb was not read in 0.5 s"):
        klvs.read(folder / "bw_mirror.lvsdb", folder / "bw_mirror.log", "bw_mirror")
    monkeypatch.setenv("PATH", f"{CASES / 'hung'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(klvs, "VERSION_TIMEOUT", 0.5)
    with pytest.raises(klvs.LvsError, match="klayout -b -v did not answer in 0.5 s"):
        klvs.klayout()


def test_a_deck_that_does_not_exist_fails(kit, tmp_path, monkeypatch, capsys):
    nodeck = replace(kit, lvs_deck=str(tmp_path / "sg13g2.lvs"))
    with pytest.raises(klvs.LvsError, match="does not exist"):
        klvs.compare(nodeck, BUILD / "gds" / "bw_mirror.gds", BUILD / "spice", tmp_path / "run", "bw_mirror")
    monkeypatch.setattr(cli.kits, "load", lambda name: nodeck)
    assert cli.main(["lvs", "sg13g2"]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.count("\n") == 1 and "sg13g2.lvs does not exist" in output.err
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(klvs.LvsError, match="does not exist"):
        klvs.deck(kit)


def test_a_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(klvs.LvsError, match="not on PATH"):
        klvs.klayout()


@pytest.mark.parametrize("printed, read", [("KLayout 0.30.1", None), ("KLayout 0.30.2", "0.30.2"),
                                           ("KLayout 0.31", "0.31.0"), ("KLayout 0.29.12", None),
                                           ("klayout: command failed", None)])
def test_the_klayout_version_is_held_to_the_deck_readme(printed, read):
    if read:
        assert klvs.version(printed) == read
    else:
        with pytest.raises(klvs.LvsError):
            klvs.version(printed)


def test_a_kit_without_a_deck_is_not_run(capsys):
    assert cli.main(["lvs", "sky130"]) == 0
    assert capsys.readouterr().out == "sky130: the kit table names no KLayout LVS deck, so none is run\n"
    assert cli.main(["lvs", "nokit"]) == 2


def test_the_deck_key_must_be_text(tmp_path):
    text = (kits.KIT_FOLDER / "sg13g2.toml").read_text()
    assert 'lvs_deck = "' in text
    (tmp_path / "sg13g2.toml").write_text(text.replace('lvs_deck = "', 'lvs_deck = 3 # "', 1))
    with pytest.raises(kits.KitError, match="lvs_deck is 3"):
        kits.load("sg13g2", tmp_path)


def test_the_schematic_takes_the_cells_it_instantiates(kit):
    text, devices, dummies = klvs.schematic(kit, CASES / "pair", "bw_pair")
    assert (devices, dummies) == (2, 1)
    assert ".subckt bw_half IN SI VSS" in text
    assert "MMA IN IN SI VSS sg13_lv_nmos w=1u l=1u" in text
    assert "XRIGHT INN SI VSS bw_half" in text
    assert "DUMMY" not in text


@pytest.mark.parametrize("case, says", [("unknown_line", "line 3 can't be read"), ("three_nets", "needs 4 nets, not 3"),
                                        ("no_ends", "has no .ends"), ("other_cell", "holds no subcircuit bw_mirror")])
def test_an_unreadable_netlist_fails(kit, case, says, tmp_path):
    shutil.copy(CASES / f"{case}.spice", tmp_path / "bw_mirror.spice")
    with pytest.raises(klvs.LvsError, match=says):
        klvs.schematic(kit, tmp_path, "bw_mirror")


@pytest.mark.parametrize("reader, says", [("kill -ABRT $$", "ended on SIGABRT"), ("echo done", "printed no summary"),
                                           ("echo {}", "printed no summary")])
def test_a_reader_that_crashes_or_prints_nothing_fails(mirror, reader, says, tmp_path, monkeypatch):
    _, folder = mirror
    script = tmp_path / "python"
    script.write_text(f"#!/bin/sh\n{reader}\n")
    script.chmod(0o755)
    monkeypatch.setattr(klvs.sys, "executable", str(script))
    with pytest.raises(klvs.LvsError, match=says):
        klvs.read(folder / "bw_mirror.lvsdb", folder / "bw_mirror.log", "bw_mirror")


def _checkout(root):
    """A copy of the SG13G2 build with its earlier LVS runs, whose sizing names the package's sources in place."""
    target = root / "build" / "sg13g2"
    target.mkdir(parents=True)
    for part in ("fit.json", "match.json", "lvs.json"):
        shutil.copy(BUILD / part, target / part)
    for part in ("spice", "gds", "lvs"):
        shutil.copytree(BUILD / part, target / part)
    data = json.loads((BUILD / "sizing.json").read_text())
    for entry in data["sources"].values():
        if not Path(entry["path"]).is_absolute():
            entry["path"] = str(ROOT / entry["path"])
    (target / "sizing.json").write_text(json.dumps(data))
    return target


def _snapshot(folder):
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


def _named_reports(folder):
    """The reports that lvs.json names, a relative path taken from the checkout's root."""
    data = json.loads((folder / "lvs.json").read_text())
    return [folder.parent.parent / entry["report"] for entry in data["cells"].values()]


def test_a_failed_run_keeps_the_last_good_runs(tmp_path, monkeypatch, capsys):
    folder = _checkout(tmp_path)
    before = _snapshot(folder)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setenv("PATH", f"{CASES / 'failing'}{os.pathsep}{os.environ['PATH']}")
    assert cli.main(["lvs", "sg13g2"]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.count("\n") == 1 and "the deck ended with exit 3 on bw_mirror" in output.err, output.err
    assert _snapshot(folder) == before
    assert not (folder / ".lvs.partial").exists()


def test_a_good_run_replaces_the_runs_that_lvs_json_names(tmp_path, monkeypatch, capsys):
    folder = _checkout(tmp_path)
    (folder / "lvs" / "bw_mirror" / "klayout.out").write_text("an earlier run\n")
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(klvs, "drawn", lambda kit, folder: ["bw_mirror"])
    assert cli.main(["lvs", "sg13g2"]) == 0
    assert capsys.readouterr().out.startswith("bw_mirror: match")
    reports = _named_reports(folder)
    assert reports == [folder / "lvs" / "bw_mirror" / "bw_mirror.lvsdb"] and reports[0].is_file()
    assert sorted(path.name for path in folder.glob("*lvs*")) == ["lvs", "lvs.json"]
    assert (folder / "lvs" / "bw_mirror" / "klayout.out").read_text() != "an earlier run\n"


def _in(process, root):
    try:
        return os.readlink(f"/proc/{process}/cwd").startswith(str(root))
    except OSError:
        return False


def test_a_stopped_run_leaves_every_earlier_file(tmp_path):
    folder = _checkout(tmp_path)
    before = _snapshot(folder)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    # a shell's background job starts with SIGINT ignored; the test wants it as a terminal would send it
    running = subprocess.Popen([sys.executable, "-m", "bodweigh", "lvs", "sg13g2"], cwd=tmp_path, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    started = folder / ".lvs.partial" / "bw_mirror" / "klayout.out"
    for _ in range(1200):
        if started.is_file() or running.poll() is not None:
            break
        time.sleep(0.05)
    assert started.is_file(), "the check never started a deck"
    running.send_signal(signal.SIGINT)
    output, errors = running.communicate(timeout=HANG_SECONDS)
    assert running.returncode == 130, output + errors
    assert output == ""
    assert errors.count("\n") == 1 and "stopped by SIGINT" in errors, errors
    assert _snapshot(folder) == before
    assert not (folder / ".lvs.partial").exists()
    assert all(path.is_file() for path in _named_reports(folder))
    left = [entry for entry in os.listdir("/proc") if entry.isdigit() and _in(entry, tmp_path)]
    assert not left, f"processes still run in the copy: {left}"
