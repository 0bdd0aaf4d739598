import json
import math
import re
import shutil

import pytest

from bench_deck import ROOT
from bodweigh import cli, fit, match, sizer, spice, weight
from bodweigh import kit as kits

# the second simulation of the input stack: ngspice's line node against the model's, within this fraction
STACK_BOUND = 0.03


def _inputs(name):
    kit = kits.load(name)
    folder = ROOT / "build" / kit.name
    return kit, fit.read(folder, kit), match.read(folder, kit)


def test_least_area_wins_in_either_order():
    small, large = {"area_um2": 900.0, "name": "small"}, {"area_um2": 1400.0, "name": "large"}
    assert sizer.least([small, large])["name"] == "small"
    assert sizer.least([large, small])["name"] == "small"
    with pytest.raises(sizer.SizerError):
        sizer.least([])


def _best_sigma(kit, fits, matching):
    _, search = sizer.read_targets(kit)
    return min(sizer.gain_sigma(matching, fits, pair, tail)
               for pair in sizer.pair_candidates(search) for tail in sizer.tail_candidates(search))


def test_target_just_past_reach_stops_and_names_it(tmp_path, monkeypatch, capsys):
    kit, fits, matching = _inputs("sg13g2")
    best = _best_sigma(kit, fits, matching)
    text = sizer.TARGETS.read_text()
    targets = tmp_path / "targets.toml"
    targets.write_text(re.sub(r"(?m)^gain_sigma_pct = .*$", f"gain_sigma_pct = {best * 0.98:.6f}", text))
    build = tmp_path / "build" / kit.name
    build.mkdir(parents=True)
    for part in ("fit.json", "match.json"):
        shutil.copy(ROOT / "build" / kit.name / part, build / part)
    monkeypatch.chdir(tmp_path)
    status = cli.main(["size", kit.name, "--targets", str(targets)])
    errors = capsys.readouterr().err
    assert status == 2
    assert "gain sigma at most" in errors and f"(best {best:.3g} %)" in errors, errors
    assert not (build / "sizing.json").exists()


def test_gain_sigma_grows_as_the_tail_shrinks():
    kit, fits, matching = _inputs("sky130")
    pair = {"w": 4.0, "l": 1.0}
    small = sizer.gain_sigma(matching, fits, pair, {"w": 2.0, "l": 2.0})
    large = sizer.gain_sigma(matching, fits, pair, {"w": 8.0, "l": 8.0})
    assert small > large


def test_gain_sigma_by_hand():
    kit, fits, matching = _inputs("sky130")
    pair, tail = {"w": 4.0, "l": 1.0}, {"w": 6.0, "l": 4.0}
    unit = weight.Group(fits, "tt", "nmos", tail, 1)
    ratio = unit.transconductance(0.625e-6) / 0.625e-6
    nmos = matching["devices"]["nmos"]
    # A_VT and A_beta are pair figures, so one tail's sigma is theirs over sqrt(2 W L)
    single = math.hypot(ratio * nmos["a_vt"] * 1e-3, nmos["a_beta"] / 100) / math.sqrt(2 * 24)
    tails = single * math.sqrt(1 / 8 + 1 / 8)
    pairs = nmos["a_beta"] / 100 / math.sqrt(16 * 4) / 2
    assert sizer.gain_sigma(matching, fits, pair, tail) == pytest.approx(math.hypot(tails, pairs) * 100, rel=1e-6)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_input_stack_against_ngspice(name, tmp_path):
    """The model's line node at +0.5 I_T1 and ss_cold_low against the sizer's own stack deck."""
    kit, fits, _ = _inputs(name)
    sizes = json.loads((ROOT / "build" / kit.name / "sizing.json").read_text())["blocks"]["wcell"]
    corner = kit.corner("ss_cold_low")
    cell = weight.Cell(fits, corner["name"], sizes["pair"], sizes["tail"])
    model = cell.line_voltage()
    output = spice.run(kit, tmp_path, "stack.sp", sizer.stack_deck(kit, corner, sizes["pair"], sizes["tail"]))
    simulated = float(re.search(r"v\(inp\)\s*=\s*(\S+)", output).group(1))
    print(f"{kit.name} line node at ss_cold_low: model {model:.4f} V, ngspice {simulated:.4f} V")
    assert model == pytest.approx(simulated, rel=STACK_BOUND), (model, simulated)
