import hashlib
import json
import os
import shutil
import signal
import subprocess
import sys

import pytest

from bench_deck import HANG_SECONDS, ROOT, first_run

CASES = ROOT / "tests" / "cases" / "repairs"
KEPT = ("sizing.json", "fit.json", "match.json", "window.json", "window.spice", "settle.json", "spice", "window",
        "size", "match", "settle", "fit")


@pytest.fixture
def build(tmp_path):
    """A copy of the checkout's package, benches and SKY130 build, the root of the runs below."""
    shutil.copytree(ROOT / "bodweigh", tmp_path / "bodweigh", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    source, target = ROOT / "build" / "sky130", tmp_path / "build" / "sky130"
    target.mkdir(parents=True)
    for name in KEPT:
        path = source / name
        if path.is_dir():
            shutil.copytree(path, target / name)
        elif path.is_file():
            shutil.copy2(path, target / name)
    return tmp_path


def _snapshot(root):
    """Every file under the build with the digest of its bytes."""
    return {str(path.relative_to(root)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted((root / "build").rglob("*")) if path.is_file()}


def _run(root, *arguments, path=None):
    environment = dict(os.environ, PYTHONPATH=str(root))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "bodweigh", *arguments], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=HANG_SECONDS)


def _one_line(done, *said):
    assert done.returncode == 2, done.stdout + done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    for text in said:
        assert text in lines[0], lines[0]


@pytest.mark.parametrize("arguments", [("window", "sky130", "--jobs", "1"), ("size", "sky130", "--jobs", "1"),
                                       ("match", "sky130", "--jobs", "1"), ("settle", "sky130", "--jobs", "1"),
                                       ("fit", "sky130", "--jobs", "1")])
def test_a_step_without_ngspice_keeps_the_runs_it_had(build, arguments):
    before = _snapshot(build)
    _one_line(_run(build, *arguments, path=""), "ngspice is not installed")
    assert _snapshot(build) == before


def test_a_stopped_window_keeps_the_runs_it_had(build):
    before = _snapshot(build)
    environment = dict(os.environ, PYTHONPATH=str(build))
    process = subprocess.Popen([sys.executable, "-m", "bodweigh", "window", "sky130", "--jobs", "1"], cwd=build,
                               env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert first_run(process, build / "build" / "sky130" / ".window.partial", "**/*.sp"), "the window started no run"
    process.send_signal(signal.SIGTERM)
    _, error = process.communicate(timeout=HANG_SECONDS)
    assert process.returncode == 143, error
    assert "stopped by SIGTERM" in error
    assert _snapshot(build) == before


@pytest.mark.parametrize("case, said", [("mux_off_grid.toml", "mux_gates entry 1: w_n of 1.681 um is off"),
                                        ("mux_under_rules.toml", "mux_gates entry 2: l of 0.1 um is under poly.1a")])
def test_gate_sizes_of_a_target_file_are_checked_before_any_run(build, case, said):
    before = _snapshot(build)
    _one_line(_run(build, "size", "sky130", "--targets", str(CASES / case)), str(CASES / case), said)
    assert _snapshot(build) == before


@pytest.mark.parametrize("case, said", [
    ("window_above_supply.json", "window 1.9 to 2.1 V does not lie between 0 V and the lowest supply of 1.62 V"),
    ("window_below_ground.json", "window -0.3 to -0.1 V does not lie between 0 V"),
    ("window_narrow.json", "window 1.075 to 1.08 V does not rise by 0.2 V"),
    ("window_of_sg13g2.json", "holds window 0.725 to 0.925 V, but its gain errors give"),
])
def test_predict_and_settle_refuse_a_window_that_fails_its_check(build, case, said):
    path = build / "build" / "sky130" / "window.json"
    path.write_text(json.dumps(dict(json.loads(path.read_text()), **json.loads((CASES / case).read_text()))))
    before = _snapshot(build)
    _one_line(_run(build, "predict", "sky130", "weight", "--corner", "ss_cold_low"), "build/sky130/window.json", said)
    _one_line(_run(build, "settle", "sky130"), "build/sky130/window.json", said)
    assert _snapshot(build) == before


def test_predict_refuses_a_missing_window(build):
    (build / "build" / "sky130" / "window.json").unlink()
    _one_line(_run(build, "predict", "sky130", "weight", "--corner", "tt"), "build/sky130/window.json is missing",
              "run bodweigh window sky130")


def test_netlists_that_the_sizing_does_not_give_are_refused(build):
    netlist = build / "build" / "sky130" / "spice" / "bw_wcell.spice"
    text = netlist.read_text()
    netlist.write_text(text.replace("XMT1_1 SI SI VSS VSS sky130_fd_pr__nfet_01v8 w=", "XMT1_1 SI SI VSS VSS "
                                    "sky130_fd_pr__nfet_01v8 w=1", 1))
    before = _snapshot(build)
    said = ("build/sky130/spice/bw_wcell.spice was not built from build/sky130/sizing.json", "run bodweigh build")
    _one_line(_run(build, "window", "sky130"), *said)
    _one_line(_run(build, "predict", "sky130", "weight", "--corner", "tt"), *said)
    assert _snapshot(build) == before


def test_a_window_of_other_netlists_is_refused(build):
    path = build / "build" / "sky130" / "window.json"
    path.write_text(json.dumps(dict(json.loads(path.read_text()), netlists="0" * 64)))
    _one_line(_run(build, "predict", "sky130", "weight", "--corner", "tt"),
              "build/sky130/window.json was measured on other netlists", "run bodweigh window sky130")


def test_size_leaves_out_an_earlier_window_that_fails_its_check(build):
    # a window without one of the kit's corners, as after a corner is added, must not stop size; here size then
    # stops at its first ngspice run instead
    path = build / "build" / "sky130" / "window.json"
    data = json.loads(path.read_text())
    del data["corners"]["fs"]
    path.write_text(json.dumps(data))
    done = _run(build, "size", "sky130", "--jobs", "1", path="")
    _one_line(done, "ngspice is not installed")
    assert "the earlier window is not used, since build/sky130/window.json has no corner fs" in done.stdout


def test_the_weight_option_is_refused_for_another_block(build):
    _one_line(_run(build, "predict", "sky130", "mirror", "--corner", "tt", "--weight", "2"),
              "--weight sets the code of the weight block, not of mirror")
