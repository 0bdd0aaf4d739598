import json

import pytest

from bench_deck import ROOT
from bodweigh import weight


def _fits(name):
    return json.loads((ROOT / "build" / name / "fit.json").read_text())


def test_current_reverses_with_drain_and_source():
    curve = _fits("sky130")["corners"]["tt"]["devices"]["nmos"]["1"]["curve"]
    forward = weight.device_current(curve, 1e-4, 0.9, 0.6, 0.2)
    assert forward > 0
    assert weight.device_current(curve, 1e-4, 0.9, 0.2, 0.6) == pytest.approx(-forward)
    assert weight.device_current(curve, 1e-4, 0.9, 0.2, 0.2) == pytest.approx(0.0, abs=1e-15)


def test_self_cascode_holds_its_current_better_than_a_plain_unit():
    fits = _fits("sg13g2")
    plain = weight.Group(fits, "tt", "nmos", {"w": 1.0, "l": 1.0}, 1)
    composite = weight.Group(fits, "tt", "nmos", {"bottom": {"w": 1.0, "l": 1.0}, "top": {"w": 2.0, "l": 0.5}}, 1)

    def spread(group):
        gate = group.diode(0.625e-6)
        return group.current(gate, 1.0, 0.0) / group.current(gate, gate, 0.0) - 1

    assert abs(spread(composite)) < abs(spread(plain))


def test_every_weight_reads_its_own_gain():
    cell = weight.Cell(_fits("sky130"), "tt", {"w": 4.0, "l": 1.0}, {"w": 6.0, "l": 4.0})
    _, node, _ = cell.inputs(0.0)
    for name in weight.WEIGHTS:
        assert cell.gain(name, node) == pytest.approx(float(name), rel=0.02)
    with pytest.raises(weight.ModelError):
        weight.Cell(_fits("sky130"), "tt", {"w": 4.0, "l": 3.0}, {"w": 6.0, "l": 4.0})
