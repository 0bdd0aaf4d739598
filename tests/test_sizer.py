import json
import math
import re
import shutil

import pytest

from bench_deck import ROOT
from bodweigh import cells, cli, fit, match, sizer, sizing, spice, weight
from bodweigh import kit as kits
from bodweigh.layout.board import LayoutError
from bodweigh.layout.footprint import REFERENCE_TRIES, Footprint

# the second simulation of the input stack: ngspice's line node against the model's, within this fraction
STACK_BOUND = 0.03
# the footprint model of bw_weight against its drawn box, within this fraction
FOOTPRINT_BOUND = 0.03
# points far from the sizer's: a long tail with a narrow or wide, long pair, and the narrowest mux gate that draws
FAR = {"sky130": ({"w": 1.0, "l": 8.0}, {"w": 2.0, "l": 16.0}, (0.42, 0.42, 0.15)),
       "sg13g2": ({"bottom": {"w": 4.0, "l": 8.0}, "top": {"w": 8.0, "l": 1.0}}, {"w": 8.0, "l": 16.0},
                  (1.2, 1.2, 0.13))}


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


def _footprint(name, pairs=None, tails=None, gates=None):
    kit = kits.load(name)
    _, search = sizer.read_targets(kit)
    switch, logic = sizing.fixed_parts(kit)
    gates = gates or [tuple(gate) for gate in search["mux_gates"]]
    return Footprint(kit, switch, logic, pairs or sizer.pair_candidates(search), tails or sizer.tail_candidates(search),
                     gates)


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def footprint(request):
    return _footprint(request.param)


def _drawn(footprint, pair, tail, gate):
    kit = footprint.kit
    box = cells.BLOCKS["weight"].draw(kit, footprint.block(pair, tail, gate)).extent()
    return box.width * box.height * kit.dbu ** 2


def test_footprint_holds_the_drawn_box(footprint):
    """The model at the sizer's point of the build and at a far one, against the box that draw_weight draws."""
    name = footprint.kit.name
    chosen = json.loads((ROOT / "build" / name / "sizing.json").read_text())["blocks"]["wcell"]
    gate = chosen["mux_gate"]
    points = {"chosen": (chosen["pair"], chosen["tail"], (gate["w_n"], gate["w_p"], gate["l"])), "far": FAR[name]}
    drawn = {}
    for label, point in points.items():
        model, drawn[label] = footprint.area(*point), _drawn(footprint, *point)
        print(f"{name} {label} point {point}: model {model:.1f} um2, drawn {drawn[label]:.1f} um2, "
              f"{(model / drawn[label] - 1) * 100:+.2f} %")
        assert model == pytest.approx(drawn[label], rel=FOOTPRINT_BOUND), (label, model, drawn[label])
    assert abs(drawn["far"] / drawn["chosen"] - 1) > 0.1, drawn


def test_reference_takes_the_widest_gate_in_either_order():
    narrow, wide = (0.42, 0.42, 0.15), (3.36, 3.36, 0.15)
    pairs, tails = [{"w": 4.0, "l": 1.0}], [{"w": 6.0, "l": 4.0}]
    for gates in ([narrow, wide], [wide, narrow]):
        assert _footprint("sky130", pairs, tails, gates).reference[2] == wide


def test_reference_gives_up_past_its_tries():
    # a composite unit whose bottom is as wide as its top shares its middle column, so it has nothing to strap
    flat = {"bottom": {"w": 2.0, "l": 1.0}, "top": {"w": 2.0, "l": 0.5}}
    good = {"bottom": {"w": 1.0, "l": 1.0}, "top": {"w": 4.0, "l": 0.5}}
    tails, gates = [{"w": 1.0, "l": 8.0}], [(1.2, 1.2, 0.13)]
    found = _footprint("sg13g2", [flat] * (REFERENCE_TRIES - 1) + [good], tails, gates)
    assert json.loads(found.reference[0]) == good
    with pytest.raises(LayoutError, match=f"none of the first {REFERENCE_TRIES} points"):
        _footprint("sg13g2", [flat] * REFERENCE_TRIES + [good], tails, gates)


def test_widest_region_sets_the_width_in_either_order(footprint):
    narrow, wide = (2000,), (40000,)
    kinds = ("nmos", "nmos")
    assert footprint._width(kinds, (narrow, wide)) == footprint._width(kinds, (wide, narrow))
    assert footprint._width(kinds, (narrow, wide)) == footprint._width(("nmos",), (wide,))
    assert footprint._width(("nmos",), (wide,)) > footprint._width(("nmos",), (narrow,))


def test_width_rule_one_step_off_the_engine_is_refused(monkeypatch):
    kit = kits.load("sky130")
    margin = Footprint._margin
    monkeypatch.setattr(Footprint, "_margin", lambda self, kind: margin(self, kind) + round(kit.grid / kit.dbu))
    with pytest.raises(LayoutError, match="no longer follows the engine"):
        _footprint("sky130", [{"w": 4.0, "l": 1.0}], [{"w": 6.0, "l": 4.0}], [(1.68, 1.68, 0.15)])


def test_undrawable_sizes_are_no_candidate_and_garbled_sizes_fail():
    pair, tail, gate = {"bottom": {"w": 1.0, "l": 1.0}, "top": {"w": 4.0, "l": 0.5}}, {"w": 1.0, "l": 8.0}, (1.2, 1.2, 0.13)
    model = _footprint("sg13g2", [pair], [tail], [gate])
    flat = {"bottom": {"w": 2.0, "l": 1.0}, "top": {"w": 2.0, "l": 0.5}}
    assert model.area(flat, tail, gate) == math.inf
    with pytest.raises(LayoutError, match="strapped"):
        model.drawn(flat, tail, gate)
    # a mux gate 0.15 um wide holds no contact in its columns
    assert model.area(pair, tail, (0.15, 0.15, 0.13)) == math.inf
    with pytest.raises(sizing.SizingError, match="can't describe bw_weight"):
        model.area({"bottom": {"w": 1.0}, "top": {"w": 4.0, "l": 0.5}}, tail, gate)
    with pytest.raises(sizing.SizingError, match="can't describe bw_weight"):
        model.area(pair, tail, (1.2, 1.2))


class _Tables:
    """Corner tables without ngspice: one mux gate of a fixed drop, and one gate capacitance for every unit."""
    gates = [(1.68, 1.68, 0.15)]

    def drop(self, corner, gate, voltage):
        return 0.01

    def unit_capacitance(self, corner, unit):
        return 5e-15


class _Footprint:
    """Given areas by tail width, and no drawing, recording the order in which points are drawn."""

    def __init__(self, areas):
        self.areas, self.asked = areas, []

    def area(self, pair, tail, gate):
        return self.areas[tail["w"]]

    def drawn(self, pair, tail, gate):
        self.asked.append(tail["w"])
        raise LayoutError("not drawn")


@pytest.mark.parametrize("areas, order", [({6.0: 2000.0, 8.0: 2500.0}, [6.0, 8.0]),
                                          ({6.0: 2500.0, 8.0: 2000.0}, [8.0, 6.0]),
                                          ({6.0: math.inf, 8.0: 2500.0}, [8.0])])
def test_sizer_draws_points_in_order_of_footprint_and_names_undrawn_ones(areas, order, tmp_path):
    kit, fits, matching = _inputs("sky130")
    targets, _ = sizer.read_targets(kit)
    search = {"pair": "plain", "pair_widths": [4.0], "pair_lengths": [1.0], "tail_widths": [6.0, 8.0],
              "tail_lengths": [4.0], "mux_gates": [[1.68, 1.68, 0.15]]}
    footprint = _Footprint(areas)
    with pytest.raises(sizer.SizerError, match=rf"can't be drawn \({len(order)}\)"):
        sizer.size_cell(kit, fits, matching, targets, search, _Tables(), footprint, tmp_path)
    assert footprint.asked == order
