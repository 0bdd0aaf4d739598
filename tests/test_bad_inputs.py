import hashlib
import json
import os
import shlex
import signal
import shutil
import subprocess
import sys
import tomllib

import pytest

from bench_deck import HANG_SECONDS, ROOT, first_run, refusal_problems
from bodweigh import cli, figures, sizing
from bodweigh import kit as kits

CASES = tomllib.loads((ROOT / "tests" / "cases" / "bad_inputs.toml").read_text())["case"]
# listed misses: cases that still fail, by name, with the reason; none at present
MISSES = {}


def _walk(data, path, value=None, delete=False):
    for key in path[:-1]:
        data = data[key]
    assert path[-1] in data, f"the case names no entry {path}"
    if delete:
        del data[path[-1]]
    else:
        data[path[-1]] = value


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value) if isinstance(value, float) else str(value)


def _toml(data, prefix=()):
    """Enough of a TOML writer for blocks.toml: tables of tables of plain values."""
    lines = []
    plain = {key: value for key, value in data.items() if not isinstance(value, dict)}
    if plain and prefix:
        lines.append(f"[{'.'.join(prefix)}]")
    lines += [f"{key} = {_toml_value(value)}" for key, value in plain.items()]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += _toml(value, prefix + (key,))
    return lines


def _snapshot(folder):
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file() and "fit/" not in str(path.relative_to(folder)) + "/"}


@pytest.fixture()
def checkout(tmp_path, monkeypatch):
    """A copy of the built sky130 and sg13g2 folders, with the command line run from its root."""
    for name in ("sky130", "sg13g2"):
        source = ROOT / "build" / name
        if not (source / "fit.json").is_file():
            pytest.fail(f"{source / 'fit.json'} is missing: run make first")
        target = tmp_path / "build" / name
        target.mkdir(parents=True)
        for part in ("fit.json", "match.json", "sizing.json"):
            shutil.copy(source / part, target / part)
        for part in ("spice", "gds"):
            shutil.copytree(source / part, target / part)
        # the package's own sources are named from the checkout's root, which this copy is not
        data = json.loads((target / "sizing.json").read_text())
        for entry in data["sources"].values():
            if entry["path"].startswith("bodweigh/"):
                entry["path"] = str(ROOT / entry["path"])
        (target / "sizing.json").write_text(json.dumps(data))
    monkeypatch.chdir(tmp_path)
    return tmp_path


def _plant(case, root, monkeypatch):
    if "kit" in case:
        shutil.copytree(kits.KIT_FOLDER, root / "kits")
        path = root / "kits" / case["kit"]
        text = path.read_text()
        for old, new in case["replace"]:
            assert old in text, f"the case's text {old!r} is not in {case['kit']}"
            text = text.replace(old, new)
        path.write_text(text)
        monkeypatch.setattr(kits, "KIT_FOLDER", root / "kits")
    if "log" in case:
        (root / "run").mkdir()
        (root / "run" / "run.log").write_text(case["log"])
    for name, value in case.get("env", {}).items():
        monkeypatch.setenv(name, value)
    if "folder" in case:
        target = root / "build" / "sky130" / case["folder"]
        target.unlink(missing_ok=True)
        target.mkdir(parents=True)
    if "file" not in case:
        return
    if case["file"] == "blocks.toml":
        path = root / "blocks.toml"
        shutil.copy(sizing.BLOCKS, path)
        # the built sizings now name this copy, so an edit of it is a change after bodweigh size
        for name in ("sky130", "sg13g2"):
            built = root / "build" / name / "sizing.json"
            data = json.loads(built.read_text())
            data["sources"]["blocks.toml"]["path"] = str(path)
            built.write_text(json.dumps(data))
        data = tomllib.loads(sizing.BLOCKS.read_text())
        _walk(data, case["path"], json.loads(case.get("value", "null")), case.get("delete", False))
        path.write_text("\n".join(_toml(data)) + "\n")
        monkeypatch.setattr(sizing, "BLOCKS", path)
        return
    path = root / "build" / "sky130" / case["file"]
    if case.get("delete_file"):
        path.unlink()
    elif "whole" in case:
        path.write_text(case["whole"])
    elif "nest" in case:
        path.write_text("[" * case["nest"] + "]" * case["nest"])
    elif "copy_from" in case:
        shutil.copy(root / "build" / case["copy_from"] / case["file"], path)
    else:
        data = json.loads(path.read_text())
        value = "@digits@" if "digits" in case else json.loads(case.get("value", "null"))
        _walk(data, case["path"], value, case.get("delete", False))
        if case.get("redigest"):
            data["digest"] = sizing.digest(data["blocks"])
        path.write_text(json.dumps(data).replace('"@digits@"', "1" + "0" * (case.get("digits", 1) - 1)))


STOPS = {"stopped": signal.SIGTERM, "hangup": signal.SIGHUP, "interrupted": signal.SIGINT}


def _run_process(case, root):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    if case["process"] == "without_ngspice":
        environment["PATH"] = str(root / "empty")
        (root / "empty").mkdir()
    command = [sys.executable, "-m", "bodweigh", *shlex.split(case["run"])]
    if case["process"] == "without_ngspice":
        done = subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True, timeout=HANG_SECONDS)
        return done.returncode, done.stdout, done.stderr
    # a shell's background job starts with SIGINT ignored; the case wants it as a terminal would send it
    running = subprocess.Popen(command, cwd=root, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    # stop it once its first ngspice run has started, in the folder that takes the runs' place only on success
    started = first_run(running, root / "build" / "sky130" / ".fit.partial", "tt/fit.sp")
    assert started, "the fit never started an ngspice run"
    running.send_signal(STOPS[case["process"]])
    output, errors = running.communicate(timeout=HANG_SECONDS)
    left = [entry for entry in os.listdir("/proc") if entry.isdigit() and int(entry) != os.getpid() and _in(entry, root)]
    assert not left, f"processes still run in the checkout: {left}"
    return running.returncode, output, errors


def _in(process, root):
    try:
        return os.readlink(f"/proc/{process}/cwd").startswith(str(root))
    except OSError:
        return False


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_bad_input_is_named_and_changes_nothing(case, checkout, monkeypatch, capsys):
    _plant(case, checkout, monkeypatch)
    before = _snapshot(checkout / "build")
    if "process" in case:
        status, output, errors = _run_process(case, checkout)
    else:
        main = figures.main if case.get("tool") == "figures" else cli.main
        status = main(shlex.split(case["run"]))
        output, errors = capsys.readouterr()
    failures = []
    if status != case.get("exit", 2):
        failures.append(f"exit {status}, not {case.get('exit', 2)}")
    failures += refusal_problems(output, errors, case["says"])
    if _snapshot(checkout / "build") != before:
        failures.append("the build's files changed")
    if failures and case["name"] in MISSES:
        pytest.xfail(f"listed miss: {MISSES[case['name']]}")
    assert not failures, "; ".join(failures)
