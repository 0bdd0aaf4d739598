import numpy as np
import pytest

from bench_deck import run_bench
from bodweigh import figures
from bodweigh import kit as kits
from bodweigh import cells, netlist, sizing


def test_bench_gain_matches_a_least_squares_fit(tmp_path):
    kit = kits.load("sky130")
    cell = netlist.write(netlist.subcircuit(kit, cells.mirror(sizing.mirror(kit))), tmp_path / "bw_mirror.spice")
    output = run_bench(kit, kit.corner("tt"), "benches/mirror_dc.sp", [cell], tmp_path, extra_control="wrdata sweep.txt output")
    printed = figures.printed_value(output, "gain")
    data = np.loadtxt(tmp_path / "sweep.txt")
    slope = np.polyfit(data[:, 0], data[:, 1], 1)[0]
    assert data[0, 0] == pytest.approx(2.5e-6) and data[-1, 0] == pytest.approx(7.5e-6)
    assert printed == pytest.approx(slope, rel=1e-6)
    assert 1.9 < printed < 2.1
