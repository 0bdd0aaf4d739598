import hashlib
import json
import shlex
import shutil
import tomllib
from pathlib import Path

import pytest

from bench_deck import ROOT, refusal_problems, with_empty_top, without_labels
from bodweigh import cli, klvs

PARTS = ("fit.json", "match.json", "lvs.json", "spice", "gds", "lvs", "lef")


def checkout(root):
    """A copy of both kits' builds under root, whose sizings name the package's sources in place."""
    for kit in ("sky130", "sg13g2"):
        source, target = ROOT / "build" / kit, root / "build" / kit
        target.mkdir(parents=True)
        for part in PARTS:
            if (source / part).is_dir():
                shutil.copytree(source / part, target / part)
            elif (source / part).is_file():
                shutil.copy(source / part, target / part)
        data = json.loads((source / "sizing.json").read_text())
        for entry in data["sources"].values():
            if not Path(entry["path"]).is_absolute():
                entry["path"] = str(ROOT / entry["path"])
        (target / "sizing.json").write_text(json.dumps(data))
    return root


def damage(root, case):
    path = root / case["file"]
    kind = case["damage"]
    if kind in ("folder", "missing"):
        path.unlink(missing_ok=True)
        if kind == "folder":
            path.mkdir(parents=True)
    elif kind == "second_top":
        with_empty_top(path)
    elif kind == "other_kit":
        shutil.copy(root / case["file"].replace("sg13g2", "sky130"), path)
    elif kind == "no_labels":
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / case["source"], path)
        without_labels(path)
    else:
        raise ValueError(f"the case {case['name']} names no known damage {kind!r}")


def snapshot(folder):
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


def run(case, root, monkeypatch, capsys):
    """Damages a copy of the builds as the case says, runs its command from the copy's root and returns the list
    of what differs from the case."""
    checkout(root)
    damage(root, case)
    before = snapshot(root / "build")
    monkeypatch.chdir(root)
    if "cells" in case:
        monkeypatch.setattr(klvs, "drawn", lambda kit, folder: case["cells"])
    status = cli.main(shlex.split(case["run"]))
    output, errors = capsys.readouterr()
    failures = []
    if status != case["exit"]:
        failures.append(f"exit {status}, not {case['exit']}")
    if case["exit"] == 2:
        failures += refusal_problems(output, errors, case["says"])
        if snapshot(root / "build") != before:
            failures.append("the build's files changed")
    elif case["says"] not in output:
        failures.append(f"stdout {output!r} does not say {case['says']!r}")
    for record in (root / "build").glob("*/lvs.json"):
        for cell, entry in json.loads(record.read_text())["cells"].items():
            if not (root / entry["report"]).is_file():
                failures.append(f"{record} names the report {entry['report']} of {cell}, which is gone")
    return failures


# the path cases of the centroid check, the KLayout LVS runner and the LEF writer
CASES = [dict(case, name=f"{command}/{case['name']}")
         for command, path in (("centroid", "centroid/paths/cases.toml"), ("lvs", "klvs/paths.toml"),
                               ("lef", "lef/paths.toml"))
         for case in tomllib.loads((ROOT / "tests" / "cases" / path).read_text())["case"]]
# listed misses: path cases that still fail, by name, with the reason; none at present
MISSES = {}


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_a_bad_path_is_named_and_changes_nothing(case, tmp_path, monkeypatch, capsys):
    failures = run(case, tmp_path, monkeypatch, capsys)
    if failures and case["name"] in MISSES:
        pytest.xfail(f"listed miss: {MISSES[case['name']]}")
    assert not failures, "; ".join(failures)
