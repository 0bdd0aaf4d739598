import re

import pytest

from bodweigh import kit as kits
from bodweigh import cells, netlist, sizing


def _mirror_text():
    kit = kits.load("sky130")
    return netlist.subcircuit(kit, cells.mirror(sizing.mirror(kit)))


def test_mirror_device_count():
    lines = [line for line in _mirror_text().split("\n") if line.startswith("X")]
    assert len(lines) == 8
    assert sum(line.startswith("XMI") for line in lines) == 2
    assert sum(line.startswith("XMO") for line in lines) == 4
    assert sum(line.split()[1:5] == ["VSS"] * 4 for line in lines) == 2


def test_no_multiplier():
    assert not re.search(r"(?i)\bm\s*=", _mirror_text())


def test_mirror_ports():
    assert ".subckt bw_mirror IIN IOUT VSS" in _mirror_text()


class NetlistProblem(Exception):
    pass


def test_a_netlist_path_that_is_missing_or_a_folder_is_named(tmp_path):
    with pytest.raises(NetlistProblem, match=f"^{tmp_path / 'none.spice'} does not exist$"):
        netlist.statements(tmp_path / "none.spice", NetlistProblem)
    with pytest.raises(NetlistProblem, match=f"^{tmp_path} is a folder, not a netlist file$"):
        netlist.statements(tmp_path, NetlistProblem)
    (tmp_path / "garbled.spice").write_bytes(b"\xff\xfe.subckt\n")
    with pytest.raises(NetlistProblem, match="garbled.spice can't be read"):
        netlist.statements(tmp_path / "garbled.spice", NetlistProblem)
