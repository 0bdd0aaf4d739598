import numpy as np
import pytest

from bodweigh import gates, spice
from bodweigh import kit as kits

KITS = ("sky130", "sg13g2")
NARROW = {"sky130": (0.42, 0.42, 0.15), "sg13g2": (0.3, 0.3, 0.13)}
WIDE = {"sky130": (1.68, 1.68, 0.15), "sg13g2": (1.2, 1.2, 0.13)}
UNIT_CURRENT = 0.625e-6
RAMP = (1e-6, 10e-3)


@pytest.fixture(scope="module", params=KITS)
def drops(request, tmp_path_factory):
    kit = kits.load(request.param)
    vdd = kit.corner("tt")["vdd"]
    voltages = np.round(np.arange(0.3, vdd - 0.05 + 1e-9, 0.01), 6)
    folder = tmp_path_factory.mktemp(f"drops_{kit.name}")
    return kit, gates.gate_drops(kit, "tt", [NARROW[kit.name], WIDE[kit.name]], voltages, folder)


def header(kit, corner):
    return [f"* {kit.name} check", spice.lib_line(kit, corner["process"], error=gates.GateError),
            f".temp {corner['temp']}", f"vdd vdd 0 {corner['vdd']:g}"]


def size(kit, width, length):
    return f"w={width:g}{kit.size_unit} l={length:g}{kit.size_unit}"


def test_wide_gate_drops_less(drops):
    kit, table = drops
    narrow, wide = table[NARROW[kit.name]], table[WIDE[kit.name]]
    assert len(narrow) == len(wide) > 50
    for (voltage, low), (same, high) in zip(wide, narrow):
        assert voltage == same
        assert 0 < low < high, f"{kit.name} at {voltage:g} V"


def test_drop_at_interpolates_and_never_extrapolates():
    entry = [(0.3, 0.010), (0.31, 0.014), (0.32, 0.020)]
    assert gates.drop_at(entry, 0.305) == pytest.approx(0.012)
    assert gates.drop_at(entry, 0.32) == pytest.approx(0.020)
    for outside in (0.29, 0.33):
        with pytest.raises(gates.GateError, match="outside the swept"):
            gates.drop_at(entry, outside)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    kit = kits.load("sky130")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(gates.GateError, match="ngspice is not installed"):
        gates.gate_drops(kit, "tt", [WIDE["sky130"]], [0.9], tmp_path / "run")


def test_drop_against_on_resistance(drops, tmp_path):
    kit, table = drops
    corner = kit.corner("tt")
    node = round(corner["vdd"] / 2, 2)
    width_nmos, width_pmos, length = WIDE[kit.name]
    deck = header(kit, corner) + [
        f"vnode node 0 {node:g}", f"vline line 0 {node + 0.01:g}",
        f"xn line vdd node 0 {kit.model('nmos')} {size(kit, width_nmos, length)}",
        f"xp line 0 node vdd {kit.model('pmos')} {size(kit, width_pmos, length)}",
        ".control", "set wr_vecnames", "set numdgt=10", "op", "wrdata current.txt i(vline)", ".endc", ".end", ""]
    spice.run(kit, tmp_path, "resistance.sp", "\n".join(deck), error=gates.GateError)
    current = abs(np.loadtxt(tmp_path / "current.txt", skiprows=1, ndmin=2)[0, -1])
    resistance = 0.01 / current
    assert gates.drop_at(table[WIDE[kit.name]], node) == pytest.approx(gates.DROP_CURRENT * resistance, rel=0.2)


@pytest.mark.parametrize("name", KITS)
def test_capacitance_against_charge(name, tmp_path):
    kit = kits.load(name)
    corner = kit.corner("tt")
    small_signal = gates.gate_capacitance(kit, "tt", "nmos", [(8, 8)], UNIT_CURRENT, tmp_path / "ac")[(8, 8)]

    # the same bias, then a slow ramp on the gate
    model, shape = kit.model("nmos"), size(kit, 8, 8)
    span, step = RAMP
    deck = header(kit, corner) + [
        f"ir vdd r {UNIT_CURRENT:g}", f"xr r r 0 0 {model} {shape}", "eg b 0 r 0 1", "ed d 0 r 0 1",
        f"vramp g b pwl(0 0 {span:g} {step:g})", f"x1 d g 0 0 {model} {shape}",
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
        f"tran {span / 200:g} {span:g} 0 {span / 200:g}", "wrdata charge.txt i(vramp)", ".endc", ".end", ""]
    spice.run(kit, tmp_path / "tran", "charge.sp", "\n".join(deck), error=gates.GateError)
    rows = np.loadtxt(tmp_path / "tran" / "charge.txt", skiprows=1, ndmin=2)

    # gate leakage is taken off as the current before the ramp
    middle = (rows[:, 0] > 0.25 * span) & (rows[:, 0] < 0.75 * span)
    charging = rows[0, 1] - rows[middle, 1].mean()
    assert small_signal == pytest.approx(charging * span / step, rel=0.1)
