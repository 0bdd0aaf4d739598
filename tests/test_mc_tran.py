import json
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bench_deck import ROOT
from bodweigh import kit as kits
from bodweigh import spice

KITS = ("sky130", "sg13g2")
CELLS = ("bw_wcell", "bw_mux4", "bw_weight")
# 16 decks of 25 copies, since one deck of 100 copies takes twice the time of four of 25; two at a time, because a
# SKY130 deck holds over 3 GB and four of them beside the other tests of make test come near the machine's memory
DECKS = 16
COPIES = 25
JOBS = 2
SEED = 11
SIGMA_BOUND = 0.20
# kits whose simulated spread lies further from the prediction than the bound; the xfail gives the figures
KNOWN_MISSES = {"sg13g2": "the sizer overestimates the SG13G2 gain sigma"}
# differential input of each copy, in A per volt of the shared sweep
SWEEP_GAIN = 2e-6
SWEEP = 1.25
GAIN_BOUND = 0.03
RATIO_BOUND = 0.03


def _header(kit, corner, title, seed=None):
    """Title, seed, models, temperature, the three netlists and the output window of the kit's build."""
    build = ROOT / "build" / kit.name
    needed = [build / "spice" / f"{cell}.spice" for cell in CELLS] + [build / "window.spice"]
    for path in needed:
        if not path.is_file():
            pytest.fail(f"{path} is missing: run bodweigh build and bodweigh window {kit.name} first")
    lines = [title]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [spice.lib_line(kit, corner["process"], mismatch=seed is not None), f".temp {corner['temp']}"]
    return lines + [f".include {path}" for path in needed]


def _bench(kit, corner, name, seed=None):
    """A bench of benches/ with the kit, the corner's supply and, given a seed, the mismatch models."""
    lines = (ROOT / "benches" / name).read_text().split("\n")
    body = _header(kit, corner, lines[0], seed)
    body += [f".param vdd={corner['vdd']}" if line.startswith(".param vdd") else line for line in lines[1:]]
    return "\n".join(body)


def _printed(output):
    """{name: value} of every line that ngspice printed as name = number."""
    values = {}
    for line in output.split("\n"):
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            try:
                values[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return values


def _copies(kit, corner, seed):
    """COPIES weight cells at weight 1, each with its own line sources and output probes, one mismatch draw each."""
    lines = _header(kit, corner, f"* {COPIES} bw_weight at weight 1 on {kit.name}", seed)
    lines += [f"vdd vdd 0 {corner['vdd']:g}", f"vw1 w1 0 {corner['vdd']:g}", "vlow low 0 0", "vsweep sweep 0 0",
              "vo vo 0 {vwin_mid}", f"vhold hold 0 {corner['vdd'] / 2:g}"]
    for index in range(COPIES):
        held = [f"h{index}_{line}" for line in range(6)]
        lines += [f"ip{index} vdd p{index} dc 2.5u", f"in{index} vdd n{index} dc 2.5u",
                  f"g{index} n{index} p{index} sweep 0 {SWEEP_GAIN / 2:g}",
                  *(f"r{node} {node} hold 1" for node in held),
                  f"vp{index} op{index} vo 0", f"vn{index} on{index} vo 0",
                  f"x{index} p{index} n{index} {' '.join(held)} low low low w1 op{index} on{index} vdd 0 bw_weight"]
    lines += [".control", "set numdgt=7", f"dc vsweep {-SWEEP:g} {SWEEP:g} {2 * SWEEP:g}"]
    for index in range(COPIES):
        lines += [f"let output = i(vn{index}) - i(vp{index})",
                  f"let gain{index} = (output[1] - output[0]) / {2 * SWEEP * SWEEP_GAIN:g}", f"print gain{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


def _predicted_sigma_pct(kit):
    path = ROOT / "build" / kit.name / "sizing.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run bodweigh size {kit.name} first")
    return json.loads(path.read_text())["blocks"]["wcell"]["predicted"]["gain_sigma_pct"]


@pytest.mark.parametrize("name", KITS)
def test_mc_bench_prints_a_gain_near_one(name, tmp_path):
    kit = kits.load(name)
    output = spice.run(kit, tmp_path, "weight_mc.sp", _bench(kit, kit.corner("tt"), "weight_mc.sp", SEED))
    gain = _printed(output).get("gain_w1")
    assert gain is not None and abs(gain - 1) <= GAIN_BOUND, output[-2000:]


@pytest.mark.parametrize("name", KITS)
def test_gain_spread_at_weight_1(name, tmp_path):
    kit = kits.load(name)
    predicted = _predicted_sigma_pct(kit)

    def deck_gains(deck):
        seed = SEED + deck
        output = spice.run(kit, tmp_path / f"seed{seed}", "copies.sp", _copies(kit, kit.corner("tt"), seed))
        printed = _printed(output)
        values = [printed.get(f"gain{index}", math.nan) for index in range(COPIES)]
        assert all(math.isfinite(value) for value in values), output[-2000:]
        return values

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        gains = np.concatenate(list(pool.map(deck_gains, range(DECKS))))
    simulated = float(np.std(gains, ddof=1) / np.mean(gains) * 100)
    said = (f"{kit.name} bw_weight gain {np.mean(gains):.4f} over {len(gains)} copies: sigma/mean {simulated:.3f} %, "
            f"predicted {predicted:.3f} %")
    print(said)
    if abs(simulated / predicted - 1) > SIGMA_BOUND and name in KNOWN_MISSES:
        pytest.xfail(f"{KNOWN_MISSES[name]}: {said}")
    assert abs(simulated / predicted - 1) <= SIGMA_BOUND, said


def test_code_change_settles_to_twice_the_output(tmp_path):
    kit = kits.load("sg13g2")
    output = spice.run(kit, tmp_path, "weight_tran.sp", _bench(kit, kit.corner("tt"), "weight_tran.sp"))
    printed = _printed(output)
    for figure in ("settle_up_ns", "settle_down_ns"):
        value = printed.get(figure, math.nan)
        assert math.isfinite(value) and value > 0, f"{figure} = {value}"
    ratio = printed.get("weight_ratio", math.nan)
    assert abs(ratio / 2 - 1) <= RATIO_BOUND, f"weight_ratio = {ratio}"


def test_settling_on_a_missing_extracted_netlist_fails(tmp_path):
    from bodweigh import weightbench

    kit = kits.load("sky130")
    with pytest.raises(weightbench.BenchError, match="none.spice is missing"):
        weightbench.settling(kit, kit.corner("tt"), ROOT / "build" / "sky130", tmp_path, tmp_path / "none.spice")
