import dataclasses
import hashlib
import json
import math
import os
import shlex
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bench_deck import HANG_SECONDS, refusal_problems
from bodweigh import cli, crossings, spice, weightbench
from bodweigh import kit as kits

CASES = Path(__file__).parent / "cases" / "crossings"
ROW = {"max": 3}
FLOOR = {"min": 0.2}


def test_a_figure_just_past_a_limit_is_a_miss():
    assert crossings.judge(3.0, ROW)
    assert not crossings.judge(3.0001, ROW)
    assert crossings.judge(0.2, FLOOR)
    assert not crossings.judge(0.1999, FLOOR)


def test_a_figure_that_is_no_number_or_a_limit_without_a_bound_fails():
    with pytest.raises(crossings.CrossingError, match="can't be judged|not a figure"):
        crossings.judge(math.nan, ROW)
    with pytest.raises(crossings.CrossingError, match="neither max nor min"):
        crossings.judge(1.0, {"name": "gain_error"})


def test_worst_picks_the_greatest_or_least_in_either_order():
    assert crossings.worst({"a": 1.0, "b": 2.0}) == (2.0, "b")
    assert crossings.worst({"b": 2.0, "a": 1.0}) == (2.0, "b")
    assert crossings.worst({"a": 0.3, "b": 0.2}, floor=True) == (0.2, "b")
    assert crossings.worst({"b": 0.2, "a": 0.3}, floor=True) == (0.2, "b")
    assert crossings.worst_gain({"w1": {"low": 1.0, "high": 2.5}, "w2": {"low": 2.0, "high": 0.1}}) == (2.5, "w1", "high")
    assert crossings.worst_gain({"w2": {"high": 0.1, "low": 2.0}, "w1": {"high": 2.5, "low": 1.0}}) == (2.5, "w1", "high")
    with pytest.raises(crossings.CrossingError, match="no figure"):
        crossings.worst({})


def _sweep_file(path, header, blocks):
    lines = [header]
    for rows in blocks:
        lines += ["  ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def _known_run(folder, vdd, ends, gains, lines, driver_gain):
    """A dc run whose gain at each run and end, line voltage at +0.5 I_T1 and driver gain are given."""
    sweep = np.linspace(-1.25, 1.25, 11)
    for run, (code, _) in weightbench.RUNS.items():
        blocks, driver = [], []
        for end, output in zip(crossings.ENDS, ends):
            output_current = gains[run][end] * float(code) * weightbench.SWEEP_GAIN * sweep
            line = lines[run][end] - 0.01 * (1.25 - sweep)
            blocks.append(np.column_stack([sweep, np.full(11, output), -output_current / 2 - 2e-6,
                                           output_current / 2 - 2e-6, np.full(11, -11e-6), line]))
            difference = driver_gain * weightbench.SWEEP_GAIN * sweep
            driver.append(np.column_stack([sweep, np.full(11, output), 2.5e-6 + difference / 2,
                                           2.5e-6 - difference / 2]))
        _sweep_file(folder / f"weight_{run}.txt", "v-sweep v(vo) i(vmp) i(vmn) i(vdd) v(in0p)", blocks)
        _sweep_file(folder / f"driver_{run}.txt", "v-sweep v(vo) i(vl0p) i(vl0n)", driver)


def test_dc_figures_of_a_known_run(tmp_path):
    ends = (0.725, 1.025)
    gains = {run: {"low": 1.0, "high": 1.01} for run in weightbench.RUNS}
    gains["w0.25"]["low"] = 1.0301
    lines = {run: {"low": 0.85, "high": 0.86} for run in weightbench.RUNS}
    lines["s2"]["high"] = 1.08 - 0.1999
    _known_run(tmp_path, 1.08, ends, gains, lines, 0.98)

    values = crossings.dc_figures(tmp_path, 1.08, ends, driver=True)
    assert values["gain_error_pct"]["w0.25"]["low"] == pytest.approx(3.01, abs=1e-6)
    assert values["gain_error_pct"]["w2"]["high"] == pytest.approx(1.0, abs=1e-6)
    assert values["line_headroom_v"] == pytest.approx(0.1999, abs=1e-9)
    assert values["supply_ua"] == pytest.approx(15.0, abs=1e-6)
    assert values["driver_error_pct"]["s3"]["high"] == pytest.approx(2.0, abs=1e-6)
    assert not crossings.judge(values["gain_error_pct"]["w0.25"]["low"], ROW)
    assert not crossings.judge(values["line_headroom_v"], FLOOR)


def test_dc_figures_of_a_real_run_are_finite():
    values = crossings.dc_figures(CASES / "dc", 1.08, (0.725, 1.025), driver=True)
    table = values["gain_error_pct"]
    assert set(table) == set(weightbench.RUNS)
    assert all(math.isfinite(value) for ends in table.values() for value in ends.values())
    assert 0.1 < values["line_headroom_v"] < 0.4


def test_a_missing_or_garbled_dc_run_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="wrote no"):
        crossings.dc_figures(tmp_path, 1.08, (0.725, 1.025))

    shutil.copytree(CASES / "dc", tmp_path / "short")
    path = tmp_path / "short" / "weight_w1.txt"
    path.write_text("\n".join(path.read_text().split("\n")[:15]) + "\n")
    with pytest.raises(crossings.CrossingError, match="whole two-way sweep"):
        crossings.dc_figures(tmp_path / "short", 1.08, (0.725, 1.025))

    shutil.copytree(CASES / "dc", tmp_path / "garbled")
    path = tmp_path / "garbled" / "driver_s2.txt"
    path.write_text(path.read_text().replace("e-06", "e-06 x", 1))
    with pytest.raises(crossings.CrossingError, match="can't be read|columns"):
        crossings.dc_figures(tmp_path / "garbled", 1.08, (0.725, 1.025), driver=True)

    with pytest.raises(crossings.CrossingError, match="no output voltage of 0.75"):
        crossings.dc_figures(CASES / "dc", 1.08, (0.75, 1.025))


def test_printed_figures_and_their_failures(tmp_path):
    shutil.copy(CASES / "mux.out", tmp_path / "mux.out")
    values = crossings.printed_figures("mux", tmp_path)
    assert values == {"off_leakage_na": pytest.approx(5.73578e-4), "on_resistance_kohm": pytest.approx(4.2100583)}
    for case, said in (("mux_missing.out", "0 values of on_resistance_kohm"), ("mux_garbled.out", "not a finite")):
        shutil.copy(CASES / case, tmp_path / "mux.out")
        with pytest.raises(crossings.CrossingError, match=said):
            crossings.printed_figures("mux", tmp_path)
    (tmp_path / "mux.out").write_text((CASES / "mux.out").read_text() * 2)
    with pytest.raises(crossings.CrossingError, match="2 values"):
        crossings.printed_figures("mux", tmp_path)
    with pytest.raises(crossings.CrossingError, match="wrote no"):
        crossings.printed_figures("ac", tmp_path)


def test_hand_headroom_of_a_square_law_device():
    fits = json.loads((CASES / "fit_square.json").read_text())
    curve = fits["corners"]["ss_cold_low"]["devices"]["nmos"]["1"]["curve"]
    unit = {"w": 2.0, "l": 1.0}
    group_beta = curve["beta"] * 8
    tail = curve["vth"] + math.sqrt(2 * 5e-6 / group_beta)
    threshold = curve["vth"] + curve["gamma"] * (math.sqrt(curve["phi"] + tail) - math.sqrt(curve["phi"]))
    node = tail + threshold + math.sqrt(2 * 3.75e-6 / group_beta)
    hand = crossings.hand_headroom(fits, "ss_cold_low", unit, unit, 1.5, 4e3)
    assert hand["tail_v"] == pytest.approx(tail, abs=1e-5)
    assert hand["mux_drop_v"] == pytest.approx(0.015)
    assert hand["headroom_v"] == pytest.approx(1.5 - node - 0.015, abs=1e-5)
    with pytest.raises(crossings.CrossingError, match="can't be worked at ff_hot_low"):
        crossings.hand_headroom(fits, "ff_hot_low", unit, unit, 1.5, 4e3)


def test_a_hand_figure_off_by_a_factor_of_two_either_way_is_caught():
    assert crossings.hand_check({"headroom_v": 0.21}, 0.2)["within"]
    assert not crossings.hand_check({"headroom_v": 0.1}, 0.2)["within"]
    assert not crossings.hand_check({"headroom_v": 0.4}, 0.2)["within"]
    with pytest.raises(crossings.CrossingError, match="can't be compared"):
        crossings.hand_check({"headroom_v": 0.2}, -0.1)


def test_wiring_is_scaled_and_a_garbled_capacitor_fails():
    text = (CASES / "netlist.spice").read_text()
    scaled = crossings.scaled(text, 1.1)
    assert "Cw0 A VSS 2.2e-15" in scaled and "Cw1 A B 1.65e-16" in scaled
    assert "X0 A B VSS VSS nfet w=1 l=1" in scaled
    with pytest.raises(crossings.CrossingError, match="not 'name node node value'"):
        crossings.scaled(text.replace("2e-15", "2e-15 m=2"), 1.1)
    with pytest.raises(crossings.CrossingError, match="no wiring capacitance"):
        crossings.scaled("X0 A B VSS VSS nfet\n", 1.1)


def test_the_kits_give_their_own_spread_of_wiring_capacitance():
    sky130, sg13g2 = kits.load("sky130"), kits.load("sg13g2")
    assert crossings.wiring_factor(sky130, "high", "high")[0] == pytest.approx(1.214)
    assert crossings.wiring_factor(sky130, "low", "low")[0] == pytest.approx(0.786)
    assert crossings.wiring_factor(sg13g2, "wcs", "wcs")[0] == pytest.approx(1.1)
    assert crossings.wiring_factor(sg13g2, "bcs", "bcs")[0] == pytest.approx(0.9)
    assert crossings.wiring_factor(sg13g2, "typ", "typ") == (1.0, "typical")
    with pytest.raises(crossings.CrossingError, match="no section cap_odd"):
        crossings.wiring_factor(sg13g2, "odd", "odd")


def test_every_locked_corner_is_turned_and_the_temperature_crossings_kept():
    kit = kits.load("sky130")
    found = crossings.crossings(kit, crossings.locked_corners("sky130"))
    names = [crossing["name"] for crossing in found]
    assert names[:2] == ["ss_cold_low", "ff_hot_low"]
    assert "ss_hot_low_rc_low" in names and "ff_cold_high_rc_high" in names
    assert {"tt_rc_low", "tt_rc_high", "sf_rc_low", "sf_rc_high", "fs_rc_low", "fs_rc_high"} <= set(names)
    assert len(names) == 10
    with pytest.raises(crossings.CrossingError, match="does not turn"):
        crossings.crossings(kit, [{"name": "ss_hot_low", "process": "ss", "vdd": 1.62, "temp": 85, "res": "wcs",
                                   "cap": "wcs"}])
    nokit = dataclasses.replace(kit, name="nokit")
    with pytest.raises(crossings.CrossingError, match="kit nokit"):
        crossings.crossings(nokit, [])


def test_the_passive_corner_reaches_the_model_lines():
    kit = kits.load("sky130")
    typical = {"process": "ss", "res": "typ", "cap": "typ"}
    assert len(crossings.model_lines(kit, typical)) == 1
    lines = "\n".join(crossings.model_lines(kit, dict(typical, res="low", cap="low")))
    assert "res_low__cap_low" in lines and "parameters_cap_low" in lines and "res_typical" not in lines
    lines = crossings.model_lines(kits.load("sg13g2"), dict(typical, res="bcs", cap="bcs"))
    assert lines[1].endswith("cornerRES.lib res_bcs") and lines[2].endswith("cornerCAP.lib cap_bcs")


def _one():
    return json.loads((CASES / "one_crossing.json").read_text())


def test_a_complete_study_has_no_problem_and_a_missing_or_garbled_one_is_named():
    assert crossings.data_problem(_one(), "sg13g2", ["ss_cold_low"]) == ""
    assert "has no crossing ff_hot_low" in crossings.data_problem(_one(), "sg13g2", ["ss_cold_low", "ff_hot_low"])
    assert "not 'sky130'" in crossings.data_problem(_one(), "sky130", ["ss_cold_low"])
    data = _one()
    del data["crossings"]["ss_cold_low"]["figures"]["bandwidth_w1_mhz"]
    assert "no bandwidth at weight 1 at crossing ss_cold_low" in crossings.data_problem(data, "sg13g2", ["ss_cold_low"])
    data = _one()
    data["crossings"]["ss_cold_low"]["figures"]["gain_error_pct"]["s3"]["low"] = "1.2"
    assert "run s3" in crossings.data_problem(data, "sg13g2", ["ss_cold_low"])
    data = _one()
    del data["hand"]["bench_v"]
    assert "no hand headroom" in crossings.data_problem(data, "sg13g2", ["ss_cold_low"])


def test_misses_are_listed_with_the_ideal_figure_beside_them():
    data = _one()
    entry = data["crossings"]["ss_cold_low"]
    table = entry["figures"]["gain_error_pct"]
    for run in table:
        for end in table[run]:
            table[run][end] = 1.0
    entry["figures"]["off_leakage_na"] = 0.5
    entry["figures"]["on_resistance_kohm"] = 1.5
    assert crossings.misses(data) == []
    table["w0.25"]["low"] = 3.0001
    table["s1"]["high"] = 3.2
    found = crossings.misses(data)
    assert [(miss["figure"], miss["run"], miss["end"]) for miss in found] == [("gain_error_pct", "s1", "high")]
    assert found[0]["ideal"] == entry["ideal"]["gain_error_pct"]["s1"]["high"]
    entry["figures"]["line_headroom_v"] = 0.1999
    assert "line_headroom_v" in [miss["figure"] for miss in crossings.misses(data)]
    targets = crossings.misses(data, against="target")
    assert ("gain_error_pct", "s1") in [(miss["figure"], miss.get("run")) for miss in targets]


def test_the_document_lists_every_miss_plainly():
    data = _one()
    data["crossings"]["ss_cold_low"]["figures"]["gain_error_pct"]["w0.5"]["high"] = 3.5
    text = crossings.document([data])
    assert text.startswith("<!-- generated by python -m bodweigh.crossings doc")
    assert "- SG13G2 ss_cold_low: gain error" in text and "against at most 3 %" in text
    assert "| ss_cold_low |" in text and "hand over bench" in text
    assert any(row.startswith("bodweigh:crossings:sg13g2_ss_cold_low_gain_error") for row in
               crossings.pending_rows([data]))


def test_a_missing_or_garbled_study_fails_with_a_sentence(tmp_path):
    with pytest.raises(crossings.CrossingError, match="crossings.json is missing: run bodweigh crossings sg13g2"):
        crossings.load("sg13g2", build=tmp_path)
    (tmp_path / "sg13g2").mkdir()
    (tmp_path / "sg13g2" / "crossings.json").write_text('{"kit": "sg13g2", ')
    with pytest.raises(crossings.CrossingError, match="can't be read"):
        crossings.load("sg13g2", build=tmp_path)
    (tmp_path / "sg13g2" / "crossings.json").write_text(json.dumps(_one()))
    with pytest.raises(crossings.CrossingError, match="has no crossing ff_hot_low"):
        crossings.load("sg13g2", build=tmp_path)


DOC = Path(__file__).parents[1] / "doc"


def test_the_committed_report_is_its_generators_and_every_miss_stands_in_pending():
    datas = [crossings.load(kit, path=DOC / "crossings" / f"{kit}.json") for kit in crossings.KITS]
    assert crossings.document(datas) + "\n" == (DOC / "crossings.md").read_text()
    pending = (Path(__file__).parents[1] / "signoff" / "pending").read_text().split("\n")
    listed = {line.split()[0] for line in pending if line.startswith("bodweigh:crossings:")}
    assert listed == {row.split()[0] for row in crossings.pending_rows(datas)}


def test_a_miss_of_its_own_in_the_pending_rows_for_each_crossing():
    data = _one()
    entry = data["crossings"]["ss_cold_low"]
    entry["figures"]["on_resistance_kohm"] = 2.0001
    entry["figures"]["off_leakage_na"] = 0.5
    keys = [row.split()[0] for row in crossings.pending_rows([data])]
    assert "bodweigh:crossings:sg13g2_ss_cold_low_on_resistance" in keys
    assert "bodweigh:crossings:sg13g2_ss_cold_low_off_leakage" not in keys


def _agreeing(data):
    """Every point of the study with the PMOS gain error equal to the ideal one plus the driver's own."""
    for entry in data["crossings"].values():
        for run, ends in entry["figures"]["gain_error_pct"].items():
            for end in ends:
                entry["ideal"]["gain_error_pct"][run][end] = 1.0
                entry["figures"]["driver_error_pct"][run][end] = 0.5
                ends[end] = 1.5
    return data


def test_the_pmos_run_agrees_with_the_ideal_run_and_the_drivers_own_error():
    for kit in crossings.KITS:
        data = crossings.load(kit, path=DOC / "crossings" / f"{kit}.json")
        assert crossings.driver_agreement(data)[0] <= crossings.DRIVER_AGREEMENT
    data = _agreeing(_one())
    assert crossings.driver_agreement(data)[0] == pytest.approx(0)
    # a driver error that partly cancels the cell's own agrees as well
    data["crossings"]["ss_cold_low"]["figures"]["gain_error_pct"]["w1"]["low"] = 0.5
    assert crossings.driver_agreement(data)[0] == pytest.approx(0)
    # a driver error read twice too large, at a point after or before the others
    for run, end in (("s3", "high"), ("w0.25", "low")):
        data = _agreeing(_one())
        data["crossings"]["ss_cold_low"]["figures"]["driver_error_pct"][run][end] = 1.01
        difference, name, found_run, found_end = crossings.driver_agreement(data)
        assert difference > crossings.DRIVER_AGREEMENT and (found_run, found_end) == (run, end)


def test_a_missing_or_garbled_driver_error_fails():
    data = _agreeing(_one())
    del data["crossings"]["ss_cold_low"]["figures"]["driver_error_pct"]["s2"]["low"]
    with pytest.raises(crossings.CrossingError, match="run s2 at the low end"):
        crossings.driver_agreement(data)
    data = _agreeing(_one())
    data["crossings"]["ss_cold_low"]["ideal"]["gain_error_pct"]["s2"]["low"] = "1.0"
    with pytest.raises(crossings.CrossingError, match="no number"):
        crossings.driver_agreement(data)


# stops, failures and bad targets

ROOT = Path(__file__).parents[1]
OUTPUT_CASES = tomllib.loads((CASES / "outputs.toml").read_text())["case"]
# listed misses: cases that still fail, by name, with the reason; none at present
MISSES = {}


def _snapshot(folder):
    found = {}
    for path in sorted(Path(folder).rglob("*")):
        name = str(path.relative_to(folder))
        found[name] = hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else "folder"
    return found


def _study(kit):
    """The committed study of a kit as the build holds it, without the copy's note."""
    data = json.loads((DOC / "crossings" / f"{kit}.json").read_text())
    del data["generated"]
    return data


def _earlier_study(build):
    """An earlier SG13G2 study in build/sg13g2: netlists, a work folder, a run and a crossings.json naming them."""
    folder = build / "crossings"
    (folder / "extract").mkdir(parents=True)
    (folder / "extract" / "note.txt").write_text("earlier extraction\n")
    run = folder / "runs" / "ss_cold_low" / "dc"
    run.mkdir(parents=True)
    (run / "crossing_dc.sp").write_text("* earlier deck\n.end\n")
    data = _study("sg13g2")
    for cell in crossings.CELLS:
        path = folder / f"{cell}.spice"
        path.write_text(f"* earlier {cell}\n.subckt {cell} A B\n.ends\n")
        data["extracted"][cell] = {"path": f"build/sg13g2/crossings/{cell}.spice",
                                   "sha256": hashlib.sha256(path.read_bytes()).hexdigest()}
    (build / "crossings.json").write_text(json.dumps(data, indent=2) + "\n")


def _named_files_stand(root):
    data = json.loads((root / "build" / "sg13g2" / "crossings.json").read_text())
    for entry in data["extracted"].values():
        path = root / entry["path"]
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != entry["sha256"]:
            return False
    return True


def _copy_checkout(root):
    """A copy of the checkout with the package, the configurations, the benches and the built SG13G2 folder."""
    for part in ("bodweigh", "signoff", "benches", "lef"):
        shutil.copytree(ROOT / part, root / part, ignore=shutil.ignore_patterns("__pycache__"))
    source, build = ROOT / "build" / "sg13g2", root / "build" / "sg13g2"
    if not (source / "window.json").is_file():
        pytest.fail(f"{source / 'window.json'} is missing: run make first")
    build.mkdir(parents=True)
    for part in ("fit.json", "match.json", "sizing.json", "window.json", "window.spice"):
        shutil.copy(source / part, build / part)
    for part in ("spice", "gds"):
        shutil.copytree(source / part, build / part)
    _earlier_study(build)


def _begun(root, at):
    staged = root / "build" / "sg13g2" / ".crossings.partial"
    if at == "extraction":
        return (staged / ".extract.partial" / "extract" / "cells").is_dir()
    return any(staged.glob("runs/*/*/*.sp"))


def _in(process, root):
    try:
        return os.readlink(f"/proc/{process}/cwd").startswith(str(root))
    except OSError:
        return False


def _run_checkout(case, root):
    environment = dict(os.environ, PYTHONPATH=str(root))
    command = [sys.executable, "-m", "bodweigh", *shlex.split(case["run"])]
    # a shell's background job starts with SIGINT ignored; the case wants it as a terminal would send it
    running = subprocess.Popen(command, cwd=root, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    if "stop" in case:
        for _ in range(1200):
            if _begun(root, case["at"]) or running.poll() is not None:
                break
            time.sleep(0.05)
        if not _begun(root, case["at"]):
            running.kill()
            pytest.fail(f"bodweigh crossings never began its {case['at']}: {running.communicate()[1]!r}")
        running.send_signal(getattr(signal, case["stop"]))
    output, errors = running.communicate(timeout=HANG_SECONDS)
    left = [entry for entry in os.listdir("/proc")
            if entry.isdigit() and int(entry) != os.getpid() and _in(entry, root)]
    assert not left, f"processes still run in the checkout: {left}"
    return running.returncode, output, errors


def _read_only(folder):
    """Makes folder refuse new files; root writes into a folder of mode 555, so there it is made immutable too."""
    folder.chmod(0o555)
    if os.access(folder, os.W_OK):
        done = subprocess.run(["chattr", "+i", str(folder)], capture_output=True, text=True)
        assert done.returncode == 0 and not os.access(folder, os.W_OK), \
            f"{folder} can't be made read-only: {done.stderr.strip()}"


def _writable_again(folder):
    if folder.exists():
        subprocess.run(["chattr", "-i", str(folder)], capture_output=True)
        folder.chmod(0o755)


def _plant_study(case, root, monkeypatch):
    if not case.get("fresh"):
        for kit in crossings.KITS:
            (root / "build" / kit).mkdir(parents=True)
            (root / "build" / kit / "crossings.json").write_text(json.dumps(_study(kit), indent=2) + "\n")
    if case.get("committed"):
        (root / "committed").mkdir()
        for kit in crossings.KITS:
            shutil.copy(DOC / "crossings" / f"{kit}.json", root / "committed" / f"{kit}.json")
        monkeypatch.setattr(crossings, "COMMITTED", root / "committed")
    if "file" in case:
        (root / case["file"]).write_text("a plain file\n")
    if "folder" in case:
        (root / case["folder"]).mkdir(parents=True)
    if "read_only" in case:
        folder = root / case["read_only"]
        (folder / "crossings").mkdir(parents=True)
        (folder / "crossings.md").write_text("earlier report\n")
        for kit in crossings.KITS:
            (folder / "crossings" / f"{kit}.json").write_text("{}\n")
        _read_only(folder)
    if "remove" in case:
        (root / case["remove"]).unlink()
    if "garble" in case:
        path = root / case["garble"]
        path.write_text(path.read_text()[:200])
    if "other_kit" in case:
        shutil.copy(DOC / "crossings" / "sg13g2.json", root / case["other_kit"])


@pytest.mark.parametrize("case", OUTPUT_CASES, ids=[case["name"] for case in OUTPUT_CASES])
def test_a_stop_failure_or_bad_target_keeps_every_earlier_output(case, tmp_path, monkeypatch, capsys):
    try:
        if case["where"] == "checkout":
            _copy_checkout(tmp_path)
            if "truncate" in case:
                path = tmp_path / case["truncate"]
                path.write_bytes(path.read_bytes()[:case["keep_bytes"]])
            if "edit" in case:
                path = tmp_path / case["edit"]
                old, new = case["replace"]
                assert path.read_text().count(old) == 1, f"{case['edit']} does not hold {old!r} once"
                path.write_text(path.read_text().replace(old, new))
            before = _snapshot(tmp_path / "build")
            status, output, errors = _run_checkout(case, tmp_path)
            after = _snapshot(tmp_path / "build")
        else:
            _plant_study(case, tmp_path, monkeypatch)
            monkeypatch.chdir(tmp_path)
            before = _snapshot(tmp_path)
            status = crossings.main(shlex.split(case["run"]))
            output, errors = capsys.readouterr()
            after = _snapshot(tmp_path)
    finally:
        if "read_only" in case:
            _writable_again(tmp_path / case["read_only"])

    failures = []
    if status != case["exit"]:
        failures.append(f"exit {status}, not {case['exit']}")
    if "says" in case:
        failures += refusal_problems(output, errors, case["says"])
    if case.get("rows"):
        pending = (ROOT / "signoff" / "pending").read_text().split("\n")
        listed = [line for line in pending if line.startswith("bodweigh:crossings:")]
        if output.strip().split("\n") != listed:
            failures.append(f"the rows printed are not those of signoff/pending: {output!r}")
    if after != before:
        changed = sorted(set(after.items()) ^ set(before.items()))
        failures.append(f"earlier files changed: {changed[:4]}")
    if case["where"] == "checkout" and not _named_files_stand(tmp_path):
        failures.append("crossings.json names a netlist that is gone or changed")
    if failures and case["name"] in MISSES:
        pytest.xfail(f"listed miss: {MISSES[case['name']]}")
    assert not failures, "; ".join(failures)


def test_the_document_from_the_build_is_the_committed_one(tmp_path, monkeypatch, capsys):
    _plant_study({}, tmp_path, monkeypatch)
    monkeypatch.chdir(tmp_path)
    assert crossings.main(["doc", "--out", "report"]) == 0
    assert "report/crossings.md: the crossings of both kits" in capsys.readouterr().out
    assert (tmp_path / "report" / "crossings.md").read_text() == (DOC / "crossings.md").read_text()
    for kit in crossings.KITS:
        assert (tmp_path / "report" / "crossings" / f"{kit}.json").read_text() == \
            (DOC / "crossings" / f"{kit}.json").read_text()


def test_a_deck_names_its_netlists_from_its_own_folder(tmp_path):
    kit = kits.load("sg13g2")
    crossing = {"process": "ss", "vdd": 1.08, "temp": -40, "res": "typ", "cap": "typ"}
    netlist = tmp_path / "staged" / "bw_wcell.spice"
    text = crossings.deck(kit, crossing, "mux.sp", [netlist, tmp_path / "staged" / "bw_mux4.spice"],
                          tmp_path / "window.spice", base=tmp_path / "staged" / "runs" / "tt" / "mux")
    assert ".include ../../../bw_wcell.spice" in text and ".include ../../../bw_mux4.spice" in text
    assert f".include {(tmp_path / 'window.spice').resolve()}" in text


def test_signoffs_fail_line_names_the_failure_in_either_place():
    wrote = "wrote o/bw_mux4.spice"
    failed = "FAIL  bw_weight: build/sg13g2/gds/bw_weight.gds is not a readable layout"
    assert spice._failure(f"{failed}\n{wrote}\n", 1) == " ".join(failed.split())
    assert spice._failure(f"{wrote}\n{failed}\n", 1) == " ".join(failed.split())
    assert spice._failure(f"{wrote}\n", 1) == wrote
    assert spice._failure("", 3) == "exit 3"


# a leader that starts a child in a process group of its own, as signoff starts magic, and ignores SIGTERM
SESSION_LEADER = """
import signal, subprocess, sys, time
signal.signal(signal.SIGTERM, signal.SIG_IGN)
child = subprocess.Popen(["sleep", "600"], process_group=0)
print(child.pid, flush=True)
time.sleep(600)
"""


def test_an_ended_extraction_leaves_no_process_of_its_session(monkeypatch):
    leader = subprocess.Popen([sys.executable, "-c", SESSION_LEADER], stdout=subprocess.PIPE, text=True,
                              start_new_session=True)
    child = int(leader.stdout.readline())
    assert sorted(spice._session(leader.pid)) == sorted([leader.pid, child])
    # the leader ignores SIGTERM, so it is killed once this has passed
    monkeypatch.setattr(spice, "EXTRACT_STOP_SECONDS", 0.1)
    spice._end_session(leader)
    assert leader.returncode is not None
    assert spice._session(leader.pid) == []
    assert not Path(f"/proc/{child}").exists() or "Z" in Path(f"/proc/{child}/stat").read_text().rsplit(")", 1)[1][:3]


def test_a_session_that_no_process_leads_is_empty():
    # one past the kernel's largest process id
    assert spice._session(2 ** 22 + 1) == []


def test_a_stop_inside_a_hold_is_taken_as_it_ends():
    taken = []
    previous = signal.signal(signal.SIGHUP, lambda number, frame: taken.append(number))
    try:
        with spice.stops_held():
            os.kill(os.getpid(), signal.SIGHUP)
            inside = list(taken)
        assert inside == [] and taken == [signal.SIGHUP]
    finally:
        signal.signal(signal.SIGHUP, previous)


def test_a_build_outside_the_checkout_is_refused(tmp_path):
    with pytest.raises(crossings.CrossingError, match="run bodweigh crossings from the checkout's root"):
        crossings.measure(kits.load("sg13g2"), tmp_path / "build" / "sg13g2")


def test_a_file_in_place_of_the_crossings_folder_is_refused(tmp_path, monkeypatch, capsys):
    (tmp_path / "build" / "sg13g2").mkdir(parents=True)
    (tmp_path / "build" / "sg13g2" / "crossings").write_text("a plain file\n")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["crossings", "sg13g2"]) == 2
    said = capsys.readouterr().err.strip().split("\n")
    assert len(said) == 1 and "build/sg13g2/crossings is not a folder" in said[0], said
