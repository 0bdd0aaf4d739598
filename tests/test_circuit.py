import json

import klayout.db as db
import pytest

from bench_deck import ROOT
from bodweigh import cells, netlist, sizing
from bodweigh import kit as kits
from bodweigh.circuit import Block, CircuitError

KITS = ("sky130", "sg13g2")


def _blocks(kit, drawn=True):
    sizes = json.loads((ROOT / "build" / kit.name / "sizing.json").read_text())["blocks"]
    blocks = {name: entry.describe(sizes) for name, entry in cells.BLOCKS.items() if entry.draw or not drawn}
    return {name: block for name, block in blocks.items() if block is not None}


@pytest.mark.parametrize("name", KITS)
def test_netlists_equal_the_committed_copies(name):
    kit = kits.load(name)
    for block in _blocks(kit).values():
        committed = (ROOT / "tests" / "cases" / "netlists" / f"{block.cell}_{name}.spice").read_text()
        assert netlist.subcircuit(kit, block) == committed


@pytest.mark.parametrize("name", KITS)
def test_netlist_and_drawing_hold_the_same_devices(name, tmp_path):
    # the mirror and the amplifier draw one finger a device, dummies included; bw_wcell has its own test
    kit = kits.load(name)
    for block_name, block in _blocks(kit).items():
        if block_name not in ("mirror", "invamp"):
            continue
        text = netlist.subcircuit(kit, block)
        instances = [line for line in text.split("\n") if line.startswith("X")]
        path = tmp_path / f"{block.cell}.gds"
        cells.BLOCKS[block_name].draw(kit, block).write(path)
        layout = db.Layout()
        layout.read(str(path))
        poly, diff = (db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer(layer))))
                      for layer in ("poly", "diff"))
        gates = (poly & diff).merged().count()
        assert len(instances) == len(block.devices) == gates, block.cell


def _small():
    block = Block("bw_test", ("IN", "OUT", "VSS"), ("IN", "OUT", "VSS"), {"unit": {"w": 2.0, "l": 1.0}},
                  partners={"A": "B", "B": "A"})
    block.add("MA1", "nmos", "unit", "IN", "IN", "VSS", "VSS", "A")
    block.add("MB1", "nmos", "unit", "OUT", "IN", "VSS", "VSS", "B")
    return block


def test_a_good_description_passes():
    assert _small().check().groups() == ["A", "B"]


def test_terminal_on_an_undeclared_net():
    block = _small()
    block.add("MB2", "nmos", "unit", "OUTX", "IN", "VSS", "VSS", "B")
    with pytest.raises(CircuitError, match="terminal D of MB2 is on OUTX, which is not a declared net"):
        block.check()


def test_group_without_its_partner():
    block = _small()
    block.partners["C"] = "D2"
    block.add("MC1", "nmos", "unit", "OUT", "IN", "VSS", "VSS", "C")
    with pytest.raises(CircuitError, match="matched group D2 has no device"):
        block.check()


def test_partner_that_does_not_answer():
    block = _small()
    block.partners["B"] = "C"
    block.add("MC1", "nmos", "unit", "OUT", "IN", "VSS", "VSS", "C")
    with pytest.raises(CircuitError, match="group A names B as its partner, but B does not name A"):
        block.check()


def test_port_missing_from_the_nets():
    block = Block("bw_test", ("IN", "OUT", "VDD"), ("IN", "OUT", "VSS"), {"unit": {"w": 2.0, "l": 1.0}})
    with pytest.raises(CircuitError, match="port VDD is not among the nets IN, OUT, VSS"):
        block.check()


def test_group_with_two_connections():
    block = _small()
    block.add("MB2", "nmos", "unit", "IN", "IN", "VSS", "VSS", "B")
    with pytest.raises(CircuitError, match="MB2 of group B has nets"):
        block.check()


def test_device_described_twice():
    block = _small()
    block.add("MB1", "nmos", "unit", "OUT", "IN", "VSS", "VSS", "B")
    with pytest.raises(CircuitError, match="device MB1 is described twice"):
        block.check()


def test_drawing_refuses_a_bulk_off_its_ring():
    kit = kits.load("sky130")
    block = cells.mirror(sizing.mirror(kit))
    moved = Block(block.cell, block.ports, block.nets + ("VSUB",), block.sizes, partners=block.partners,
                  placement=block.placement)
    for device in block.devices:
        nets = dict(device.nets, B="VSUB") if device.group == "B" else device.nets
        moved.add(device.name, device.kind, device.size, nets["D"], nets["G"], nets["S"], nets["B"], device.group)
    with pytest.raises(CircuitError, match="group B has its bulk on VSUB, but the drawing ties it to VSS"):
        cells.BLOCKS["mirror"].draw(kit, moved.check())


@pytest.mark.parametrize("name", KITS)
def test_weighting_cell_holds_its_units(name):
    kit = kits.load(name)
    blocks = _blocks(kit, drawn=False)
    cell, mux, whole = blocks["wcell"], blocks["mux4"], blocks["weight"]
    composite = 2 if name == "sg13g2" else 1
    pairs = [device for device in cell.devices if device.name.startswith(("MA", "MB", "MC", "MD"))]
    tails = [device for device in cell.devices if device.name.startswith("MT")]
    switches = [device for device in cell.devices if device.name.startswith(("SO", "SV"))]
    assert len(pairs) == composite * (16 + 2 * 16) and len(tails) == 24 and len(switches) == 32
    assert len([device for device in mux.devices if device.name.startswith("TG")]) == 16
    assert [instance.cell for instance in whole.instances] == ["bw_mux4", "bw_wcell"]
    assert "m=" not in netlist.subcircuit(kit, cell)


def _two_instances(inner_a="M", inner_b="N", size_b=1.0):
    first = Block("bw_a", ("IN", "VSS"), ("IN", "VSS", inner_a), {"unit": {"w": 1.0, "l": 1.0}})
    first.add("MA1", "nmos", "unit", inner_a, "IN", "VSS", "VSS")
    second = Block("bw_b", ("IN", "VSS"), ("IN", "VSS", inner_b), {"unit": {"w": size_b, "l": 1.0}})
    second.add("MB1", "nmos", "unit", inner_b, "IN", "VSS", "VSS")
    top = Block("bw_top", ("X", "VSS"), ("X", "VSS"), {})
    top.place("A", first, {"IN": "X", "VSS": "VSS"})
    top.place("B", second, {"IN": "X", "VSS": "VSS"})
    return top.check()


def test_a_flattened_block_holds_every_device_on_the_top_nets():
    flat = _two_instances().flattened()
    assert [(device.name, device.nets["G"], device.nets["D"]) for device in flat.devices] == [("MA1", "X", "M"),
                                                                                              ("MB1", "X", "N")]
    assert not flat.instances and set(flat.nets) == {"X", "VSS", "M", "N"}


def test_two_instances_sharing_an_inner_net_are_refused():
    with pytest.raises(CircuitError, match="inner net M of B is also a net of A"):
        _two_instances(inner_b="M").flattened()


def test_two_instances_with_unequal_sizes_of_one_name_are_refused():
    with pytest.raises(CircuitError, match="sizes unit of B differ"):
        _two_instances(size_b=2.0).flattened()


def test_the_whole_weight_flattens_to_the_cell_and_the_mux():
    kit = kits.load("sky130")
    blocks = _blocks(kit, drawn=False)
    flat = blocks["weight"].flattened()
    assert len(flat.devices) == len(blocks["wcell"].devices) + len(blocks["mux4"].devices)
