import json
import math

import numpy as np
import pytest

from bench_deck import ROOT
from bodweigh import kit as kits
from bodweigh import files, fit, match, predict, spice

KITS = ("sky130", "sg13g2")
PAIRS = 200
SEED = 11
UNIT_CURRENT = 0.625e-6
MIRROR_INPUT = 1.25e-6
MIRROR_COPIES = 100
PAIR_BOUND = 0.15
MIRROR_BOUND = 0.20


@pytest.fixture(scope="module", params=KITS)
def measured(request, tmp_path_factory):
    kit = kits.load(request.param)
    folder = ROOT / "build" / kit.name
    fits = fit.read(folder, kit)
    data = match.measure_kit(kit, tmp_path_factory.mktemp(f"match_{kit.name}"))
    return kit, folder, fits, data


def _currents(output, count):
    printed = dict(line.split(" = ", 1) for line in output.split("\n") if line.startswith("i(v") and " = " in line)
    assert len(printed) == count, output[-2000:]
    return np.abs([float(printed[f"i(v{index})"]) for index in range(count)])


def _nominal_gate(kit, size, drain_voltage, current, folder):
    """The gate voltage at which the plain model carries current, from a fine sweep."""
    corner = kit.corner("tt")
    lines = [f"* nominal {kit.name} nmos", spice.lib_line(kit, corner["process"], error=match.MatchError),
             f".temp {corner['temp']}", "vg g 0 0", f"vd d 0 {drain_voltage:g}", "va d a 0",
             f"xa a g 0 0 {kit.model('nmos')} {size}",
             ".control", "set wr_singlescale", f"dc vg 0 {corner['vdd']:g} 0.001", "wrdata nominal.txt i(va)",
             ".endc", ".end", ""]
    spice.run(kit, folder, "nominal.sp", "\n".join(lines), match.MatchError)
    gates, currents = np.loadtxt(folder / "nominal.txt", ndmin=2).T
    return float(np.interp(math.log(current), np.log(np.abs(currents)), gates))


def test_a_pair_outside_the_fit(measured, tmp_path):
    kit, _, fits, data = measured
    corner = kit.corner("tt")
    width = length = 4.0
    curve = predict.device_fit(fits, "tt", "nmos", length)[0]["curve"]
    beta = curve["beta"] * width / fits["width"]
    drain_voltage = corner["vdd"] / 2
    size = f"w={width:g}{kit.size_unit} l={length:g}{kit.size_unit}"
    gate = _nominal_gate(kit, size, drain_voltage, UNIT_CURRENT, tmp_path / "nominal")

    # one deck of pairs at the same gate and drain voltage
    lines = [f"* pairs of {kit.name} nmos", f".option seed={SEED}",
             spice.lib_line(kit, corner["process"], mismatch=True, error=match.MatchError),
             f".temp {corner['temp']}", f"vg g 0 {gate:.6f}", f"vd d 0 {drain_voltage:g}"]
    for index in range(2 * PAIRS):
        lines += [f"v{index} d n{index} 0", f"x{index} n{index} g 0 0 {kit.model('nmos')} {size}"]
    lines += [".control", "op", *(f"print i(v{index})" for index in range(2 * PAIRS)), ".endc", ".end", ""]
    output = spice.run(kit, tmp_path / "pairs", "pairs.sp", "\n".join(lines), match.MatchError)

    currents = _currents(output, 2 * PAIRS)
    spread = (currents[0::2] - currents[1::2]) / ((currents[0::2] + currents[1::2]) / 2)
    simulated = float(np.std(spread, ddof=1))
    ratio = match.gm_over_id(curve, beta, UNIT_CURRENT)
    predicted = match.current_sigma(data, "nmos", width, length, 1, ratio)
    said = (f"{kit.name} pair at {currents.mean() * 1e6:.3f} uA: simulated {simulated * 100:.3f} %, "
            f"predicted {predicted * 100:.3f} % at gm/I_D {ratio:.2f} /V")
    print(said)
    assert abs(simulated / predicted - 1) <= PAIR_BOUND, said


def _built_mirror(kit, folder):
    """The mirror entry of sizing.json, which the built netlist must draw unit for unit."""
    sizes = files.read_json(folder / "sizing.json", match.MatchError, "run make first")["blocks"]["mirror"]
    unit, groups = sizes["unit"], sizes["groups"]
    size = f"w={unit['w']:g}{kit.size_unit} l={unit['l']:g}{kit.size_unit}"
    netlist = (folder / "spice" / "bw_mirror.spice").read_text().split("\n")
    devices = [line.split() for line in netlist if line.startswith("X")]
    for group in ("A", "B"):
        drawn = [line for line in devices if line[0].startswith(f"X{groups[group]['device']}")]
        assert len(drawn) == groups[group]["units"] and all(" ".join(line[-2:]) == size for line in drawn)
    return sizes


def test_mirror_gain_spread(measured, tmp_path):
    kit, folder, fits, data = measured
    corner = kit.corner("tt")
    sizes = _built_mirror(kit, folder)
    cell = folder / "spice" / "bw_mirror.spice"

    lines = [f"* {MIRROR_COPIES} mirrors of {kit.name}", f".option seed={SEED}",
             spice.lib_line(kit, corner["process"], mismatch=True, error=match.MatchError),
             f".temp {corner['temp']}", f".include {cell}", f"vo o 0 {corner['vdd'] / 2:g}"]
    for index in range(MIRROR_COPIES):
        lines += [f"i{index} 0 in{index} {MIRROR_INPUT:g}", f"v{index} o out{index} 0",
                  f"x{index} in{index} out{index} 0 bw_mirror"]
    lines += [".control", "op", *(f"print i(v{index})" for index in range(MIRROR_COPIES)), ".endc", ".end", ""]
    output = spice.run(kit, tmp_path / "mirrors", "mirrors.sp", "\n".join(lines), match.MatchError)

    gains = _currents(output, MIRROR_COPIES) / MIRROR_INPUT
    simulated = float(np.std(gains, ddof=1) / np.mean(gains))
    predicted = match.mirror_gain_sigma(fits, data, sizes, "tt", MIRROR_INPUT)
    said = (f"{kit.name} bw_mirror gain {np.mean(gains):.4f}: simulated {simulated * 100:.3f} %, "
            f"predicted {predicted * 100:.3f} %")
    print(said)
    assert abs(simulated / predicted - 1) <= MIRROR_BOUND, said


def test_written_data_reads_back(measured, tmp_path):
    kit, _, _, data = measured
    match.write(data, tmp_path)
    assert match.read(tmp_path, kit) == json.loads(json.dumps(data))


def test_slope_fit_returns_a_known_slope():
    sizes = [(1.0, 0.5), (2.0, 2.0), (8.0, 1.0), (2.0, 16.0), (8.0, 16.0)]
    sigmas = [4.2 / math.sqrt(width * length) for width, length in sizes]
    slope, residual = match.slope_fit(sizes, sigmas)
    assert slope == pytest.approx(4.2, rel=1e-12)
    assert residual == pytest.approx(0.0, abs=1e-12)


def _good():
    sizes = [(1.0, 0.5), (2.0, 2.0), (8.0, 1.0), (8.0, 16.0)]
    geometries = [{"w": w, "l": l, "pairs": 100, "sigma_vt_mv": 5 / math.sqrt(w * l),
                   "sigma_beta_pct": 1 / math.sqrt(w * l)} for w, l in sizes]
    device = {"a_vt": 5.0, "a_beta": 1.0, "residual_vt": 0.0, "residual_beta": 0.0, "geometries": geometries}
    return {"kit": "sky130", "corner": "tt", "seed": 7, "pairs": 100, "devices": {"nmos": device, "pmos": dict(device)}}


@pytest.mark.parametrize("text, said", [
    (None, "is missing"),
    ("{\"kit\": ", "can't be read"),
    ("[1, 2]", "holds a list, not an object"),
    (json.dumps({**_good(), "kit": "sg13g2"}), "was measured for kit 'sg13g2'"),
    (json.dumps(_good()).replace("\"a_vt\": 5.0", "\"a_vt\": NaN", 1), "nmos a_vt is nan"),
    (json.dumps(_good()).replace("\"a_beta\": 1.0", "\"a_beta\": Infinity", 1), "nmos a_beta is inf"),
])
def test_a_bad_match_file_is_named(tmp_path, text, said):
    kit = kits.load("sky130")
    if text is not None:
        (tmp_path / "match.json").write_text(text)
    with pytest.raises(match.MatchError, match=said) as caught:
        match.read(tmp_path, kit)
    assert str(tmp_path / "match.json") in str(caught.value)
    assert "\n" not in str(caught.value)


def test_a_good_match_file_reads():
    kit = kits.load("sky130")
    assert match.data_problem(_good(), kit.name) == ""


def test_ratio_sigma_by_hand():
    # sqrt((10 /V * 5 mV um)^2 + (1 % um)^2) / sqrt(2 * 2 um^2) * sqrt(1/2 + 1/4)
    assert match.ratio_sigma(_good(), "nmos", 1.0, 2.0, 2, 4, 10.0) == pytest.approx(0.0220794, rel=1e-5)
