import json
import math

import pytest

from bench_deck import ROOT
from bodweigh import figures, predict, sizing, weightbench
from bodweigh import kit as kits
from test_prediction import REPORT

KITS = ("sky130", "sg13g2")
CASES = [(name, corner["name"]) for name in KITS for corner in kits.load(name).corners]
RUNS = {"w0.25": "0.25", "w0.5": "0.5", "w1": "1", "w2": "2"}
LIMIT_PCT = 5.0
UNIT_CURRENT = 0.3125e-6


def _window_runs(name, corner):
    """The kit, its build folder, the output window and the dc bench tables that bodweigh window left at corner."""
    kit, folder = kits.load(name), ROOT / "build" / name
    bench = folder / "window" / corner
    for needed in (folder / "window.json", bench):
        if not needed.exists():
            pytest.fail(f"{needed} is missing: run bodweigh window {name} first")
    return kit, folder, predict.output_window(kit, folder), weightbench.read_all(bench, RUNS)


@pytest.mark.parametrize("name, corner", CASES)
def test_weight_prediction_against_ngspice(name, corner):
    kit, folder, window, tables = _window_runs(name, corner)
    worst = 0.0
    for edge in window:
        for run, code in RUNS.items():
            predicted = predict.weight_gain(kit, corner, folder, code, output=edge)
            measured = weightbench.at(tables[run], edge)["gain"]
            error = figures.model_error_pct(measured, predicted)
            REPORT.append(f"weight {code:4s} {name:7s} {corner:13s} at {edge:.3f} V predicted {predicted:.4f} "
                          f"schematic {measured:.4f} error {error:.2f} %")
            worst = max(worst, error)
    assert worst <= LIMIT_PCT


def _pair_unit(fits, corner, pair):
    """V_GS, lambda and gm/I_D of one diode-connected pair unit carrying UNIT_CURRENT, from the fitted curve."""
    curve = fits["corners"][corner]["devices"]["nmos"][f"{pair['l']:g}"]["curve"]
    beta = curve["beta"] * pair["w"] / fits["width"]
    slope = curve["n"] * curve["ut"]

    def channel(gate):
        softplus = math.log1p(math.exp((gate - curve["vth"]) / (2 * slope)))
        return 2 * beta * slope ** 2 * softplus ** 2 / (1 + curve["theta"] * 2 * slope * softplus)

    def drain_term(gate):
        overdrive = gate - curve["vth"]
        return curve["lambda_a"] + (curve["lambda_b"] + curve["lambda_c"] * overdrive) * overdrive

    low, high = curve["vth"] - 0.5, curve["vth"] + 1.0
    for _ in range(60):
        gate = (low + high) / 2
        if channel(gate) * (1 + drain_term(gate) * gate) < UNIT_CURRENT:
            low = gate
        else:
            high = gate
    assert curve["window_vgs"][0] <= gate <= curve["window_vgs"][1]
    step = 1e-4
    ratio = (math.log(channel(gate + step)) - math.log(channel(gate - step))) / (2 * step)
    return gate, drain_term(gate), ratio


def test_weight_gain_error_by_hand():
    name, corner = "sky130", "tt"
    kit, folder, window, tables = _window_runs(name, corner)
    fits = json.loads((folder / "fit.json").read_text())
    pair = sizing.read(folder, "wcell", kit)["pair"]
    gate, drain, ratio = _pair_unit(fits, corner, pair)

    # the input diodes' drain term grows with their own V_GS and adds lambda I_D/(1 + lambda V_GS) to their conductance,
    # while the output pair's drain term is common to both sides and cancels in the split of its tail
    hand = drain / ((1 + drain * gate) * ratio) * 100
    bench = (1 - weightbench.at(tables["w1"], window[1])["gain"]) * 100
    REPORT.append(f"weight 1    {name:7s} {corner:13s} at {window[1]:.3f} V gain error by hand {hand:.3f} % "
                  f"(V_GS {gate:.3f} V, lambda {drain:.3f} /V, gm/I_D {ratio:.2f} /V) schematic {bench:.3f} %")
    assert bench == pytest.approx(hand, rel=0.25)
