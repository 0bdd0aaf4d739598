import hashlib
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib

import numpy as np
import pytest

from bench_deck import HANG_SECONDS, ROOT
from bodweigh import cli, spice, weightbench
from bodweigh import kit as kits

CASES = ROOT / "tests" / "cases" / "settle"
BAD_EXTRACTED = tomllib.loads((CASES / "bad_extracted.toml").read_text())["case"]
# listed misses: cases that still fail, by name, with the reason; none at present
MISSES = {}
STOP_MESSAGE = "the files it had not finished were left as they were"


def _waveform(path, up, down, final_up, final_down, times=None):
    """A settling waveform as the bench writes it: up and down are the output inside each edge's window."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    count = len(up) + len(down)
    times = np.arange(count) * 1e-10 if times is None else np.asarray(times, float)
    rows = np.column_stack([times, np.concatenate([up, down]),
                            np.concatenate([np.ones(len(up)), np.zeros(len(down))]),
                            np.concatenate([np.zeros(len(up)), np.ones(len(down))]),
                            np.concatenate([np.full(len(up), final_up), np.full(len(down), final_down)])])
    lines = ["time output time up time down time final"]
    lines += [" ".join(f"{value:.7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def _edge(start, final, peak, count=200):
    """An edge from start that passes final by peak (a fraction of the step) and settles back onto it."""
    shape = np.linspace(0, 1, count)
    rise = np.minimum(shape / 0.1, 1)
    ring = peak * np.sin(np.pi * np.clip((shape - 0.1) / 0.3, 0, 1)) * (shape > 0.1)
    return start + (final - start) * (rise + ring)


# peak excursion of a made-up waveform

@pytest.mark.parametrize("peak_up, peak_down", [(0.12, 0.04), (0.04, 0.12)])
def test_peaks_follow_their_edges(tmp_path, peak_up, peak_down):
    low, high = 1.25e-6, 2.5e-6
    path = _waveform(tmp_path / "wave.txt", _edge(low, high, peak_up), _edge(high, low, peak_down), high, low)
    found = weightbench.peaks(path)
    assert found["up"] == pytest.approx(peak_up * 100, abs=0.01)
    assert found["down"] == pytest.approx(peak_down * 100, abs=0.01)


def test_peaks_of_a_falling_output_keep_their_sign(tmp_path):
    """An output that falls at the up edge overshoots below its final value."""
    low, high = -1.25e-6, -2.5e-6
    path = _waveform(tmp_path / "wave.txt", _edge(low, high, 0.08), _edge(high, low, 0.03), high, low)
    found = weightbench.peaks(path)
    assert found["up"] == pytest.approx(8.0, abs=0.01) and found["down"] == pytest.approx(3.0, abs=0.01)


def test_an_output_that_stays_short_has_no_peak(tmp_path):
    """An output that approaches its final value from one side has no excursion past it, however far off it starts."""
    low, high = 1.25e-6, 2.5e-6
    shape = np.linspace(0, 1, 200)
    up = high - (high - low) * np.exp(-shape * 8)
    down = low + (high - low) * np.exp(-shape * 8)
    found = weightbench.peaks(_waveform(tmp_path / "wave.txt", up, down, high, low))
    assert found == {"up": 0.0, "down": 0.0}


def test_a_dip_before_the_edge_completes_is_no_peak(tmp_path):
    """The output swings against the step first (charge from the switches), which lies short of the final value."""
    low, high = 1.25e-6, 2.5e-6
    up = np.concatenate([np.full(20, low - 0.3 * (high - low)), np.full(180, high)])
    down = np.concatenate([np.full(20, high + 0.3 * (high - low)), np.full(180, low)])
    assert weightbench.peaks(_waveform(tmp_path / "wave.txt", up, down, high, low)) == {"up": 0.0, "down": 0.0}


@pytest.mark.parametrize("past", [1e-4, -1e-4])
def test_a_peak_just_either_side_of_the_final_value(tmp_path, past):
    low, high = 1.25e-6, 2.5e-6
    up = np.concatenate([np.full(20, high + past * (high - low)), np.full(180, high)])
    found = weightbench.peaks(_waveform(tmp_path / "wave.txt", up, np.full(200, low), high, low))
    assert found["up"] == pytest.approx(max(past, 0) * 100, abs=1e-5) and found["down"] == 0.0


@pytest.mark.parametrize("spike_edge", ["up", "down"])
def test_a_spike_at_the_edge_sets_the_peak_but_not_the_later_one(tmp_path, spike_edge):
    """A spike of 1.5 times the step in the first 2 ns of one window, and an overshoot of 10 % at 10 ns."""
    low, high = 1.25e-6, 2.5e-6
    step = high - low
    up, down = np.full(200, high), np.full(200, low)
    for values, sign in ((up, 1), (down, -1)):
        values[100] += sign * 0.10 * step
    spiked = up if spike_edge == "up" else down
    spiked[:20] += (1 if spike_edge == "up" else -1) * 1.5 * step
    path = _waveform(tmp_path / "wave.txt", up, down, high, low)
    found = weightbench.peaks(path)
    later = weightbench.peaks(path, after=weightbench.LATER_SECONDS)
    assert found[spike_edge] == pytest.approx(150.0) and later[spike_edge] == pytest.approx(10.0)
    other = "down" if spike_edge == "up" else "up"
    assert found[other] == pytest.approx(10.0) and later[other] == pytest.approx(10.0)
    # an overshoot just inside the later part counts, one just before it does not
    up[49], up[50] = high + 0.2 * step, high + 0.3 * step
    assert weightbench.peaks(_waveform(tmp_path / "edge.txt", up, down, high, low),
                             after=weightbench.LATER_SECONDS)["up"] == pytest.approx(30.0)


def test_a_window_shorter_than_the_later_start_fails(tmp_path):
    low, high = 1.25e-6, 2.5e-6
    path = _waveform(tmp_path / "wave.txt", np.full(20, high), np.full(200, low), high, low)
    with pytest.raises(weightbench.BenchError, match="holds no time 5 ns into the up edge's window"):
        weightbench.peaks(path, after=weightbench.LATER_SECONDS)


def _good_rows(tmp_path):
    low, high = 1.25e-6, 2.5e-6
    return _waveform(tmp_path / "wave.txt", _edge(low, high, 0.1), _edge(high, low, 0.05), high, low)


def _edited(path, change):
    lines = path.read_text().split("\n")
    rows = [line.split() for line in lines[1:] if line]
    change(rows)
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    return path


@pytest.mark.parametrize("change, said", [
    (lambda path: path.unlink(), "ngspice wrote no"),
    (lambda path: path.write_text("time output time up time down time final\n"), "columns, not 5"),
    (lambda path: path.write_text(path.read_text().replace("e-06", "e-0x", 1)), "can't be read"),
    (lambda path: _edited(path, lambda rows: rows[5].pop()), "can't be read"),
    (lambda path: _edited(path, lambda rows: rows.__setitem__(7, rows[7][:1] + ["nan"] + rows[7][2:])),
     "values that are not finite"),
    (lambda path: _edited(path, lambda rows: rows[9].__setitem__(0, rows[8][0])), "time rises from row to row"),
    (lambda path: _edited(path, lambda rows: rows[3].__setitem__(2, "5.0000000e-01")), "does not mark the up edge"),
    (lambda path: _edited(path, lambda rows: [row.__setitem__(3, "0") for row in rows]), "does not mark the down"),
    (lambda path: _edited(path, lambda rows: rows[3].__setitem__(3, "1")), "marks rows inside both edges"),
    (lambda path: _edited(path, lambda rows: rows[250].__setitem__(4, "1.0e-06")), "more than one final value"),
    (lambda path: _edited(path, lambda rows: [row.__setitem__(4, "2.5e-06") for row in rows]), "holds no step"),
], ids=["missing", "header_only", "garbled_number", "short_row", "nan", "time_repeats", "window_not_0_or_1",
        "no_down_window", "windows_overlap", "final_value_moves", "no_step"])
def test_a_bad_waveform_fails(tmp_path, change, said):
    path = _good_rows(tmp_path)
    change(path)
    with pytest.raises(weightbench.BenchError) as raised:
        weightbench.peaks(path)
    assert said in str(raised.value) and str(path) in str(raised.value) and "\n" not in str(raised.value)


def test_a_deck_without_its_print_line_fails():
    text = weightbench.SETTLING.read_text()
    assert weightbench.with_waveform(text).count("wrdata weight_tran.txt") == 1
    with pytest.raises(weightbench.BenchError, match="does not hold the line 'print settle_up_ns"):
        weightbench.with_waveform(text.replace(weightbench.PRINT_LINE, "print settle_up_ns"))


# peak excursion of the bench against ngspice's own arithmetic

# ngspice takes the peaks from the same vectors in the same run; the bench's step rises (weight_ratio near 2 with
# both final values positive), so each edge's excursion has one sign
NGSPICE_PEAKS = ("let peak_up_ngspice = vecmax(up * (output - high)) / (high - low) * 100",
                 "let peak_down_ngspice = vecmax(down * (low - output)) / (high - low) * 100",
                 "print peak_up_ngspice peak_down_ngspice")


def test_peaks_of_a_run_match_ngspice(tmp_path, monkeypatch):
    kit = kits.load("sky130")
    build = ROOT / "build" / "sky130"
    monkeypatch.setattr(weightbench, "WAVEFORM_LINES", weightbench.WAVEFORM_LINES + NGSPICE_PEAKS)
    spice.start()
    values = weightbench.settling(kit, kit.corner("tt"), build, tmp_path / "tt")
    output = (tmp_path / "tt" / "weight_tran.out").read_text()
    for edge in weightbench.EDGES:
        (printed,) = re.findall(rf"(?m)^peak_{edge}_ngspice\s*=\s*(\S+)", output)
        print(f"sky130 tt {edge}: peak_pct {values['peak_pct'][edge]}, ngspice {printed}")
        assert values["peak_pct"][edge] == pytest.approx(float(printed), abs=0.01)
    assert values["peak_pct"]["up"] > 0 and values["peak_pct"]["down"] > 0


# bad --extracted netlists

def _checkout(root):
    """A copy of the SKY130 build that settle reads, with an earlier settle.json and run folder planted."""
    source, target = ROOT / "build" / "sky130", root / "build" / "sky130"
    target.mkdir(parents=True)
    for name in ("fit.json", "match.json", "sizing.json", "window.json", "window.spice"):
        if not (source / name).is_file():
            pytest.fail(f"{source / name} is missing: run make first")
        shutil.copy2(source / name, target / name)
    shutil.copytree(source / "spice", target / "spice")

    # the package's own sources are named from the checkout's root, which this copy is not
    data = json.loads((target / "sizing.json").read_text())
    for entry in data["sources"].values():
        if entry["path"].startswith("bodweigh/"):
            entry["path"] = str(ROOT / entry["path"])
    (target / "sizing.json").write_text(json.dumps(data))
    (target / "settle.json").write_text('{"kit": "sky130", "earlier": true}\n')
    (target / "settle" / "tt").mkdir(parents=True)
    (target / "settle" / "tt" / "weight_tran.out").write_text("an earlier run\n")
    return target


def _snapshot(root):
    return {str(path.relative_to(root)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted((root / "build").rglob("*")) if path.is_file()}


def _given(case, root):
    if "missing" in case:
        return case["missing"]
    if "folder" in case:
        (root / case["folder"]).mkdir()
        return case["folder"]
    if case.get("empty_name"):
        return ""
    if "random" in case:
        (root / "random.spice").write_bytes(np.random.default_rng(case["seed"]).bytes(case["random"]))
        return "random.spice"
    if case.get("zero_byte"):
        text = (ROOT / "build" / "sky130" / "spice" / "bw_weight.spice").read_text()
        (root / "zero.spice").write_text(text.replace("\n", "\n\0", 1))
        return "zero.spice"
    shutil.copy(CASES / case["file"], root / case["file"])
    return case["file"]


@pytest.mark.parametrize("case", BAD_EXTRACTED, ids=[case["name"] for case in BAD_EXTRACTED])
def test_a_bad_extracted_netlist_is_refused_before_any_run(case, tmp_path, monkeypatch, capsys):
    _checkout(tmp_path)
    given = _given(case, tmp_path)
    before = _snapshot(tmp_path)
    runs = []
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: runs.append(arguments) or "")
    monkeypatch.chdir(tmp_path)
    status = cli.main(["settle", "sky130", "--jobs", "1", "--extracted", given])
    output, errors = capsys.readouterr()
    failures = []
    if status != 2:
        failures.append(f"exit {status}, not 2")
    if len(errors.strip().split("\n")) != 1 or case["says"] not in errors:
        failures.append(f"stderr {errors!r} is not one line that says {case['says']!r}")
    if output or runs:
        failures.append(f"{len(runs)} runs and stdout {output!r}")
    if _snapshot(tmp_path) != before:
        failures.append("the build's files changed")
    if failures and case["name"] in MISSES:
        pytest.xfail(f"listed miss: {MISSES[case['name']]}")
    assert not failures, "; ".join(failures)


@pytest.mark.parametrize("name", ["continued_ports.spice", "schematic"])
def test_a_netlist_with_the_ports_is_taken(name):
    schematic = ROOT / "build" / "sky130" / "spice" / "bw_weight.spice"
    path = schematic if name == "schematic" else CASES / name
    assert weightbench.extracted_netlist(path, schematic) == path


def test_bytes_that_are_not_utf8_fail_the_run_as_an_error(tmp_path):
    """A netlist of random bytes given past the check makes ngspice print them back, which must end in the bench's
    error and not in a decoding error."""
    netlist = tmp_path / "random.spice"
    netlist.write_bytes(np.random.default_rng(7).bytes(4096))
    kit = kits.load("sky130")
    spice.start()
    with pytest.raises(weightbench.BenchError, match="ngspice failed on"):
        weightbench.settling(kit, kit.corner("tt"), ROOT / "build" / "sky130", tmp_path / "run", netlist)
    assert "\ufffd" in (tmp_path / "run" / "weight_tran.out").read_text(encoding="utf-8")


# a stopped settle

def _in(process, root):
    try:
        return os.readlink(f"/proc/{process}/cwd").startswith(str(root))
    except OSError:
        return False


def _command_line(process):
    try:
        with open(f"/proc/{process}/cmdline", "rb") as file:
            return file.read().replace(b"\0", b" ").decode(errors="replace").strip()
    except OSError:
        return ""


def stop_once_running(command, root, deck, sent):
    """Runs bodweigh in root, sends sent once deck exists (a file or folder of the step in flight) and returns the exit
    status, stderr and the processes left running in root, which are then killed."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    # a shell's background job starts with SIGINT ignored; the case wants it as a terminal would send it
    running = subprocess.Popen([sys.executable, "-m", "bodweigh", *command], cwd=root, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    # the wait polls a file that the step writes, so it ends on the step's progress; the 300 s bound only stops a
    # test whose step never reaches it, since no count of the step's own can be read from outside
    for _ in range(6000):
        if deck.exists() or running.poll() is not None:
            break
        time.sleep(0.05)
    started = deck.exists()
    running.send_signal(sent)
    _, errors = running.communicate(timeout=HANG_SECONDS)
    assert started, f"{' '.join(command)} never started {deck}: {errors}"

    # whatever the stopped step left behind was started by this test, and is ended here by its id
    left = [entry for entry in os.listdir("/proc") if entry.isdigit() and int(entry) != os.getpid() and _in(entry, root)]
    named = [f"{process} {_command_line(process)[:80]}" for process in left]
    for process in left:
        try:
            os.kill(int(process), signal.SIGKILL)
        except ProcessLookupError:
            pass
    return running.returncode, errors, named


@pytest.mark.parametrize("sent, status", [(signal.SIGINT, 130), (signal.SIGTERM, 143), (signal.SIGHUP, 129)])
def test_a_stopped_settle_keeps_its_earlier_files(sent, status, tmp_path):
    build = _checkout(tmp_path)
    before = _snapshot(tmp_path)
    code, errors, left = stop_once_running(["settle", "sky130", "--jobs", "1"], tmp_path,
                                           build / ".settle.partial" / "tt" / "weight_tran.sp", sent)
    assert not left, f"processes still ran in the checkout: {left}"
    assert code == status, errors
    lines = errors.strip().split("\n")
    assert len(lines) == 1 and f"stopped by {sent.name}; {STOP_MESSAGE}" in lines[0], errors
    assert _snapshot(tmp_path) == before
