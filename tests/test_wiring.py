import subprocess

import pytest

from bench_deck import HANG_SECONDS, ROOT
from bodweigh import wiring

CASES = ROOT / "tests" / "cases" / "wiring"


@pytest.mark.parametrize("case, inp, inn", [("inside", 10.0, 10.99), ("inside_swapped", 10.99, 10.0)])
def test_a_pair_just_inside_the_balance_passes(case, inp, inn):
    found_inp, found_inn, difference = wiring.check_inputs(CASES / f"{case}.spice")
    assert (found_inp, found_inn) == (pytest.approx(inp), pytest.approx(inn))
    assert difference == pytest.approx(0.099)


@pytest.mark.parametrize("case", ["past", "past_swapped"])
def test_a_pair_just_past_the_balance_fails(case):
    with pytest.raises(wiring.WiringError, match="10.1% apart, more than 10%"):
        wiring.check_inputs(CASES / f"{case}.spice")


@pytest.mark.parametrize("case, message", [("garbled", "line 4 is no capacitor"), ("no_inn", "no capacitance on INN"),
                                           ("missing", "can't be read")])
def test_a_bad_netlist_fails(case, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.check_inputs(CASES / f"{case}.spice")


@pytest.mark.parametrize("cell", ["bw_wcell", "bw_weight"])
def test_the_extracted_inputs_are_balanced(cell):
    done = subprocess.run(["signoff", "extract", "signoff/weight_sky130.toml", cell], cwd=ROOT, capture_output=True,
                          text=True, timeout=HANG_SECONDS)
    assert done.returncode == 0, done.stdout + done.stderr
    wiring.check_inputs(ROOT / "build" / "extracted" / f"{cell}.spice")
