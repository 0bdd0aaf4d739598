import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_deck import HANG_SECONDS, ROOT
from bodweigh import gates, spice, wiring
from bodweigh import kit as kits

KITS = ("sky130", "sg13g2")
CORNER = "tt"
CELLS = ("bw_wcell", "bw_mux4", "bw_weight")
BANDWIDTH_TOLERANCE = 0.3
RESISTANCE_TOLERANCE = 0.1
# the sweep's half-width about the node voltage, and the part of it that the slope is fitted over
SWEEP_SPAN = 0.05
SWEEP_STEP = 0.001
FIT_SPAN = 0.01

SWEEP_DECK = """\
* bw_mux4 on-resistance from a dc sweep of the selected line
vdd vdd 0 {{vdd}}
icp vdd cellp dc 2.5u
icn vdd celln dc 2.5u
vcw0 cw0 0 0
vcw1 cw1 0 {{vdd}}
vco co 0 {{vwin_mid}}
xcell cellp celln cw0 cw1 co co vdd 0 bw_wcell
vs0 s0 0 0
vs1 s1 0 0
vnp inp 0 0
vnn inn 0 0
vlp in0p 0 0
vln in0n 0 0
voff off 0 {{vdd/2}}
xdut in0p in0n off off off off off off s0 s1 inp inn vdd 0 bw_mux4
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
op
let node_p = v(cellp)
let node_n = v(celln)
print node_p node_n
let start_p = node_p - {span}
let stop_p = node_p + {span}
let start_n = node_n - {span}
let stop_n = node_n + {span}
set node_p = "$&node_p"
set node_n = "$&node_n"
set start_n = "$&start_n"
set stop_n = "$&stop_n"
alter vnp dc = $node_p
alter vnn dc = $node_n
alter vln dc = $node_n
dc vlp $&start_p $&stop_p {step}
wrdata sweep_p.txt i(vnp)
alter vlp dc = $node_p
dc vln $start_n $stop_n {step}
wrdata sweep_n.txt i(vnn)
.endc
.end
"""


def _needed(*paths):
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path} is missing: build the kit's cells and window first")


def _setup(name):
    kit, build = kits.load(name), ROOT / "build" / name
    _needed(*(build / "spice" / f"{cell}.spice" for cell in CELLS), build / "window.spice")
    return kit, kit.corner(CORNER), build


def _deck(kit, corner, build, lines):
    body = [lines[0], spice.lib_line(kit, corner["process"]), f".temp {corner['temp']}"]
    body += [f".include {build / 'spice' / f'{cell}.spice'}" for cell in CELLS]
    body.append(f".include {build / 'window.spice'}")
    body.append(f".param vdd={corner['vdd']}")
    body += [line for line in lines[1:] if not line.startswith(".param vdd")]
    return "\n".join(body)


def _bench(name, bench, folder):
    """Runs a bench deck of benches/ at the typical corner and returns ngspice's output."""
    kit, corner, build = _setup(name)
    path = ROOT / "benches" / bench
    _needed(path)
    deck = _deck(kit, corner, build, path.read_text().split("\n"))
    return spice.run(kit, folder, bench, deck)


def _figure(output, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", output)
    if len(found) != 1:
        pytest.fail(f"the bench printed {len(found)} values of {name}, not one")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        pytest.fail(f"{name} = {found[0]} is not a finite number above zero")
    return value


def _swept_resistance(folder, side, node):
    """1 / slope of the gate's current against the line voltage, fitted within FIT_SPAN of the node voltage."""
    rows = spice.read_table(folder / f"sweep_{side}.txt", 2)
    near = np.abs(rows[:, 0] - node) <= FIT_SPAN + 1e-9
    if near.sum() < 5:
        pytest.fail(f"the {side} sweep holds {near.sum()} points near the node voltage of {node:g} V")
    slope, _ = np.polyfit(rows[near, 0], rows[near, 1], 1)
    return 1 / abs(slope)


@pytest.mark.parametrize("name", KITS)
def test_bandwidth_meets_the_hand_calculation(name, tmp_path):
    kit, _, build = _setup(name)
    simulated = _figure(_bench(name, "weight_ac.sp", tmp_path / "ac"), "bandwidth_w1_mhz")
    _needed(build / "fit.json", build / "sizing.json")
    conductance, capacitance = gates.input_node(kit, build, CORNER, tmp_path / "capacitance")
    hand = gates.hand_bandwidth(conductance, capacitance)
    print(f"{name} {CORNER}: bandwidth {simulated:.3f} MHz simulated, {hand:.3f} MHz by hand "
          f"(gm {conductance * 1e6:.2f} uS, C {(gates.LINE_CAPACITANCE + capacitance) * 1e15:.1f} fF), "
          f"ratio {simulated / hand:.3f}")
    assert simulated == pytest.approx(hand, rel=BANDWIDTH_TOLERANCE)


def _signoff(*words):
    # the benches' post scripts call python3, which must be this environment's
    path = f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}"
    done = subprocess.run(["signoff", *words], cwd=ROOT, capture_output=True, text=True, timeout=HANG_SECONDS,
                          env={**os.environ, "PATH": path})
    if done.returncode != 0:
        pytest.fail(f"signoff {' '.join(words)} exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def test_extracted_bandwidth_meets_the_hand_calculation(tmp_path):
    kit, _, build = _setup("sky130")
    config = "signoff/weight_sky130.toml"
    # a folder of its own, so that the schematic run that make doc leaves in build/signoff is not emptied
    output = _signoff("sim", config, "ac", "--corner", CORNER, "--out", str(tmp_path / "ac"))
    found = re.findall(r"bandwidth_w1_mhz\s*=\s*([^\s,]+)", output)
    if len(found) != 1:
        pytest.fail(f"signoff sim printed {len(found)} values of bandwidth_w1_mhz, not one")
    try:
        extracted = float(found[0])
    except ValueError:
        extracted = math.nan
    if not math.isfinite(extracted) or extracted <= 0:
        pytest.fail(f"bandwidth_w1_mhz = {found[0]} is not a finite number above zero")

    _signoff("extract", config, "bw_weight")
    line = wiring.capacitances(ROOT / "build" / "extracted" / "bw_weight.spice", ("INP",))["INP"]
    _needed(build / "fit.json", build / "sizing.json")
    conductance, capacitance = gates.input_node(kit, build, CORNER, tmp_path / "capacitance")
    bare = gates.hand_bandwidth(conductance, capacitance)
    wired = gates.hand_bandwidth(conductance, capacitance, line)
    print(f"sky130 {CORNER}: bandwidth {extracted:.3f} MHz extracted, {wired:.3f} MHz by hand with "
          f"{line * 1e15:.1f} fF of INP wiring and {bare:.3f} MHz without; ratio {extracted / wired:.3f}")
    assert extracted == pytest.approx(wired, rel=BANDWIDTH_TOLERANCE)


@pytest.mark.parametrize("name", KITS)
def test_on_resistance_meets_the_dc_sweep(name, tmp_path):
    kit, corner, build = _setup(name)
    output = _bench(name, "mux.sp", tmp_path / "mux")
    stepped = _figure(output, "on_resistance_kohm")
    leakage = _figure(output, "off_leakage_na")

    folder = tmp_path / "sweep"
    deck = SWEEP_DECK.format(span=SWEEP_SPAN, step=SWEEP_STEP).split("\n")
    swept_output = spice.run(kit, folder, "sweep.sp", _deck(kit, corner, build, deck))
    nodes = {side: _figure(swept_output, f"node_{side}") for side in ("p", "n")}
    swept = max(_swept_resistance(folder, side, node) for side, node in nodes.items()) / 1e3
    print(f"{name} {CORNER}: on-resistance {stepped:.3f} kOhm stepped, {swept:.3f} kOhm swept; "
          f"off leakage {leakage:.4f} nA")
    assert stepped == pytest.approx(swept, rel=RESISTANCE_TOLERANCE)
