import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bench_deck import HANG_SECONDS, ROOT
from bodweigh import cells, centroid, sizing
from bodweigh import kit as kits
from centroid_cells import CASES, draw, load

CASE_NAMES = sorted(path.name for path in CASES.glob("*.toml"))


def _run(*arguments):
    return subprocess.run([sys.executable, "-m", "bodweigh", "centroid", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=HANG_SECONDS)


@pytest.mark.parametrize("name", CASE_NAMES)
def test_case(name, tmp_path):
    case = load(name)
    path = draw(case, tmp_path / f"{Path(name).stem}.gds")
    kit = kits.load(case["kit"])
    if case["expect"] == "error":
        with pytest.raises(centroid.CentroidError, match=case["says"]) as error:
            centroid.judge(kit, path)
        assert str(error.value).startswith(f"{path}: ")
        return
    verdict = centroid.judge(kit, path)
    text = "\n".join(verdict.lines())
    assert verdict.passed == (case["expect"] == "pass"), text
    assert case.get("says", "") in text


def test_counts_are_held_to_the_description(tmp_path):
    kit = kits.load("sky130")
    path = draw(load("wcell.toml"), tmp_path / "bw_wcell.gds")
    counts = {"MA": 4, "MB": 4, "MT1": 8, "MC0": 2, "MD0": 2, "MT2_0": 4, "MC1": 2, "MD1": 2, "MT2_1": 4}
    assert centroid.judge(kit, path, counts).passed
    verdict = centroid.judge(kit, path, dict(counts, MA=5, MC2=2))
    assert "MA has 4 units where the description has 5" in verdict.problems
    assert ("the slices hold 2/2/4, 2/2/4 units of MC, MD and MT2 where the description has 2/0/0, 2/2/4, 2/2/4"
            in verdict.problems)
    # the slices of equal count are held as a set, in whichever order the description numbers them
    for first, second in ((1, 2), (2, 1)):
        verdict = centroid.judge(kit, path, dict(counts, MD0=first, MD1=second))
        assert verdict.problems == ["the slices hold 2/2/4, 2/2/4 units of MC, MD and MT2 where the description "
                                    "has 2/1/4, 2/2/4"], verdict.problems


def test_the_slices_of_one_count_are_named_by_place(tmp_path):
    verdict = centroid.judge(kits.load("sky130"), draw(load("wcell.toml"), tmp_path / "bw_wcell.gds"))
    assert [group.name for group in verdict.groups] == [
        "MA", "MB", "MT1", "MC left", "MD left", "MT2 left", "MC right", "MD right", "MT2 right"]


def test_groups_of_the_descriptions_are_named_as_the_check_names_them():
    kit = kits.load("sky130")
    blocks = sizing.read_all(ROOT / "build" / "sky130", kit)["blocks"]
    assert centroid.expected(cells.BLOCKS["mirror"].describe(blocks)) == {"MI": 2, "MO": 4}
    found = centroid.expected(cells.BLOCKS["weight"].describe(blocks).flattened())
    assert found == {"MA": 8, "MB": 8, "MT1": 8, "MC0": 2, "MD0": 2, "MT2_0": 2, "MC1": 2, "MD1": 2, "MT2_1": 2,
                     "MC2": 4, "MD2": 4, "MT2_2": 4, "MC3": 8, "MD3": 8, "MT2_3": 8}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_the_built_cells_pass(kit):
    done = _run(kit)
    assert done.returncode == 0, done.stdout + done.stderr
    for cell in ("bw_mirror", "bw_wcell", "bw_weight"):
        assert f"{cell}: array centre at" in done.stdout


def test_exit_codes_of_a_judged_gds(tmp_path):
    good = draw(load("wcell.toml"), tmp_path / "good.gds")
    bad = draw(load("ma_right_over.toml"), tmp_path / "bad.gds")
    assert _run("sky130", "--gds", str(good)).returncode == 0
    done = _run("sky130", "--gds", str(bad))
    assert done.returncode == 1
    assert "the matched groups of bw_wcell do not share their array's centre" in done.stdout


@pytest.mark.parametrize("content, says", [(None, "does not exist"), ("folder", "is a folder, not a GDS file"),
                                           ("fifo", "is not a plain file"), (b"", "can't be read as GDS"),
                                           (b"\x00\x06\x00\x02garbled" * 8, "can't be read as GDS")])
def test_a_missing_or_unreadable_gds_fails_in_one_line(content, says, tmp_path):
    path = tmp_path / "bw_wcell.gds"
    if content == "folder":
        path.mkdir()
    elif content == "fifo":
        os.mkfifo(path)
    elif content is not None:
        path.write_bytes(content)
    done = _run("sky130", "--gds", str(path))
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr
    assert f"{path} {says}" in done.stderr, done.stderr


def test_a_gds_with_a_second_top_cell_fails(tmp_path):
    path = draw(load("wcell.toml"), tmp_path / "bw_wcell.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("bw_empty")
    layout.write(str(path))
    with pytest.raises(centroid.CentroidError, match=f"{path} holds 2 top cells, not one"):
        centroid.judge(kits.load("sky130"), path)


def test_an_unknown_top_cell_fails(tmp_path):
    case = dict(load("wcell.toml"), cell="bw_other")
    with pytest.raises(centroid.CentroidError, match="other.gds: the top cell bw_other has no matched groups"):
        centroid.judge(kits.load("sky130"), draw(case, tmp_path / "other.gds"))


def _gate(gate, first, second):
    return centroid.Gate("nmos", gate, (first, second), 1.0, 0.0, 0.0, (0.0, 0.0, 1.0, 1.0))


def test_units_chain_through_a_middle_net_only():
    chained = centroid._units("unit.gds", [_gate("INP", "INP", "$1"), _gate("INP", "$1", "SI")], {"INP", "SI"})
    assert [len(unit.devices) for unit in chained] == [2] and set(chained[0].ends) == {"INP", "SI"}
    # two units in parallel on one drain share no middle net
    parallel = centroid._units("unit.gds", [_gate("INP", "$2", "SO0"), _gate("INP", "SO0", "$2")], {"INP"})
    assert [len(unit.devices) for unit in parallel] == [1, 1]
    # series devices with unequal gates are a logic stack, not a composite unit
    stack = centroid._units("unit.gds", [_gate("W0", "OUT", "$3"), _gate("W1", "$3", "VSS")], {"W0", "W1", "VSS"})
    assert [len(unit.devices) for unit in stack] == [1, 1]


def test_a_stack_of_three_is_refused():
    gates = [_gate("INP", "INP", "$1"), _gate("INP", "$1", "$2"), _gate("INP", "$2", "SI")]
    with pytest.raises(centroid.CentroidError, match="unit.gds: a transistor on INP sits in a stack of more than two"):
        centroid._units("unit.gds", gates, {"INP", "SI"})


def test_slices_of_one_count_take_their_places_from_the_left():
    assert [centroid._place(rank, 2) for rank in range(2)] == ["left", "right"]
    assert [centroid._place(rank, 3) for rank in range(3)] == ["1 from the left", "2 from the left", "3 from the left"]
