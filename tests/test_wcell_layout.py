import json
from dataclasses import replace

import klayout.db as db
import pytest

from bench_deck import ROOT
from bodweigh import cells, sizing, wiring
from bodweigh import kit as kits
from bodweigh.layout import channel, floorplan, wcell
from bodweigh.layout.board import LayoutError
from bodweigh.layout.strip import Finger, Row


def _sizes(name="sky130"):
    return json.loads((ROOT / "build" / name / "sizing.json").read_text())["blocks"]


def _block(name="sky130"):
    return cells.wcell(_sizes(name)["wcell"])


def _drawn(tmp_path, entry, name="sky130"):
    kit = kits.load(name)
    block = cells.BLOCKS[entry].describe(_sizes(name))
    board = cells.BLOCKS[entry].draw(kit, block)
    path = tmp_path / f"{block.cell}.gds"
    board.write(path)
    layout = db.Layout()
    layout.read(str(path))
    return kit, block, board, layout


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return _drawn(tmp_path_factory.mktemp("gds"), "wcell")


@pytest.fixture(scope="module", params=[("sky130", "wcell"), ("sky130", "mux4"), ("sky130", "weight"),
                                        ("sg13g2", "wcell"), ("sg13g2", "mux4"), ("sg13g2", "weight"),
                                        ("sg13g2", "cascode2")])
def every(request, tmp_path_factory):
    name, entry = request.param
    return _drawn(tmp_path_factory.mktemp("gds"), entry, name)


def _region(kit, layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer(name))))


def test_every_gate_of_the_description_and_the_dummies_is_drawn(drawn):
    kit, block, _, layout = drawn
    gates = (_region(kit, layout, "poly") & _region(kit, layout, "diff")).merged()
    sizes = {}
    for polygon in gates.each():
        box = polygon.bbox()
        sizes[box.width(), box.height()] = sizes.get((box.width(), box.height()), 0) + 1
    # SKY130 sizing: 48 pair units and 2 dummies in each of 2 pair rows; 24 tail units and 2 dummies in each of 4 tail
    # rows; 8 dummies 0.42 um wide and of the tail's length in each dummy row; 2 switches a slice side of 1, 1, 2
    # and 4 fingers of 2 um on 2 sides (32); 8 decoder NMOS and 8 decoder PMOS
    pair, tail = _unit_gates(block)
    assert sizes == {pair: 52, tail: 32, (tail[0], 420): 16, (150, 2000): 32, (150, 420): 8, (150, 840): 8}


def _unit_gates(block):
    """(length, width) in nm of the gates of the pair and tail units of the sizing."""
    return tuple((round(block.sizes[name]["l"] * 1000), round(block.sizes[name]["w"] * 1000))
                 for name in ("pair", "tail"))


def _gates(kit, layout):
    gates = (_region(kit, layout, "poly") & _region(kit, layout, "diff")).merged()
    sizes = {}
    for polygon in gates.each():
        box = polygon.bbox()
        sizes[box.width(), box.height()] = sizes.get((box.width(), box.height()), 0) + 1
    return sizes


def test_the_mux_and_the_whole_weight_draw_every_gate(tmp_path):
    kit, _, _, mux = _drawn(tmp_path, "mux4")
    # 8 gates of 1.68 um of each kind; 14 decoder NMOS of 0.42 um and 14 PMOS of 0.84 um
    assert _gates(kit, mux) == {(150, 1680): 16, (150, 420): 14, (150, 840): 14}
    kit, block, _, whole = _drawn(tmp_path, "weight")
    pair, tail = _unit_gates(block.flattened())
    assert _gates(kit, whole) == {pair: 52, tail: 32, (tail[0], 420): 16, (150, 2000): 32, (150, 420): 22,
                                  (150, 840): 22, (150, 1680): 16}


def test_the_composite_units_of_sg13g2_are_drawn_bottom_and_top(tmp_path):
    kit, _, _, cell = _drawn(tmp_path, "wcell", "sg13g2")
    # 48 composite units of a 1/1 bottom and a 4/0.5 top, and 2 dummies of the top's size in each of 2 pair rows;
    # 24 tail units of 1/8 with 8 dummies, 16 dummies 0.42 um wide, 32 switch fingers of 1/0.13 and the decoder
    assert _gates(kit, cell) == {(130, 300): 8, (130, 600): 8, (130, 1000): 32, (500, 4000): 52,
                                 (1000, 1000): 48, (8000, 420): 16, (8000, 1000): 32}
    kit, _, _, pair = _drawn(tmp_path, "cascode2", "sg13g2")
    assert _gates(kit, pair) == {(500, 4000): 4, (1000, 1000): 2}


def test_a_kit_with_plain_pair_units_has_no_composite_test_cell():
    assert cells.cascode2(_sizes("sky130")["wcell"]) is None


def test_each_finger_takes_its_own_device_size(tmp_path):
    kit = kits.load("sky130")
    block = _block()
    tail = block.sizes["tail"]
    block.sizes["wide_tail"] = {"w": tail["w"] * 2, "l": tail["l"]}
    block.devices = [replace(device, size="wide_tail") if device.group.startswith("MT2") else device
                     for device in block.devices]
    path = tmp_path / "bw_wcell.gds"
    wcell.draw(kit, block).write(path)
    layout = db.Layout()
    layout.read(str(path))
    gates = _gates(kit, layout)
    # the 16 output tails of the array at twice their width; the 8 input tails and the 8 dummies of the tail rows keep
    # theirs
    length, width = round(tail["l"] * 1000), round(tail["w"] * 1000)
    assert gates[length, 2 * width] == 16 and gates[length, width] == 16


def test_ports_are_labelled_on_metal(every):
    kit, block, _, layout = every
    found = set()
    for metal in ("met1", "met2", "met3"):
        shapes = layout.top_cell().shapes(layout.layer(*kit.layer(f"{metal}_label")))
        found |= {shape.text.string for shape in shapes.each() if shape.is_text()}
    assert found == set(block.ports)


def test_the_area_parts_add_up_to_the_bounding_box_of_the_gds(every):
    kit, _, board, layout = every
    box = layout.top_cell().bbox()
    assert sum(board.areas.values()) == pytest.approx(box.width() * box.height() * kit.dbu ** 2, abs=1e-6)
    assert set(board.areas) == set(floorplan.AREAS)
    assert all(value >= 0 for value in board.areas.values())


def test_gate_area_against_a_hand_sum(drawn):
    _, block, _, _ = drawn
    # the SKY130 sizing: 48 pairs of 8 x 0.5, 24 tails of 4 x 4, 4 switches a slice of 2, 2, 4 and 8 um on each side
    # at 0.15, and 8 decoder NMOS of 0.42 and 8 PMOS of 0.84 at 0.15
    assert (block.sizes["pair"], block.sizes["tail"]) == ({"w": 8.0, "l": 0.5}, {"w": 4.0, "l": 4.0})
    hand = 48 * 4 + 24 * 16 + 4 * 16 * 0.15 + 8 * 0.42 * 0.15 + 8 * 0.84 * 0.15
    assert wcell.gate_area(block) == pytest.approx(hand, rel=1e-9)


def test_a_device_the_floorplan_has_no_place_for_is_refused():
    block = _block()
    extra = replace(next(device for device in block.devices if device.group == "MA"), name="MA9")
    block.devices.append(extra)
    with pytest.raises(LayoutError, match="leaves units unplaced: {'MA': 1}"):
        wcell.draw(kits.load("sky130"), block)


def test_a_missing_device_is_refused():
    block = _block()
    block.devices = [device for device in block.devices if device.name != "MT2_3_8"]
    with pytest.raises(LayoutError, match="more units of MT2_3 than the block has"):
        wcell.draw(kits.load("sky130"), block)


def test_the_record_stops_tracks_set_closer_than_the_rule(monkeypatch):
    plain = channel.Sizes.__init__

    def crowded(self, kit):
        plain(self, kit)
        self.pitch = self.track + self.met2_space // 2

    monkeypatch.setattr(channel.Sizes, "__init__", crowded)
    with pytest.raises(LayoutError, match=r"met2 of \S+ at .* comes 0.070 um from \S+ .* m2.2 space"):
        wcell.draw(kits.load("sky130"), _block())


# conductor layers whose drawn area loads INP and INN; poly is the pair's own gates, alike on both by construction
WIRES = ("li", "met1", "met2", "met3")
# wide pair units make the drain columns long: the SKY130 point the drawn-box sizer first chose, and a wide top on
# SG13G2
WIDE = {"sky130": ({"w": 8.0, "l": 0.5}, {"w": 4.0, "l": 4.0}),
        "sg13g2": ({"bottom": {"w": 1.0, "l": 4.0}, "top": {"w": 8.0, "l": 0.5}}, {"w": 4.0, "l": 8.0})}


def _input_metal(name, pair=None, tail=None):
    """The drawn conductor area of INP and INN in bw_weight, in um2, at the build's sizing or at another pair and
    tail unit."""
    kit = kits.load(name)
    blocks = _sizes(name)
    if pair is not None:
        switch, logic = sizing.fixed_parts(kit)
        blocks = dict(blocks, **sizing.weight_blocks(dict(blocks["wcell"], pair=pair, tail=tail), switch, logic))
    board = wcell.draw_weight(kit, cells.BLOCKS["weight"].describe(blocks))
    found = {"INP": 0, "INN": 0}
    for layer, rect, net in board.drawn:
        if layer in WIRES and net in found:
            found[net] += rect.width * rect.height * kit.dbu ** 2
    return found


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("wide", [False, True])
def test_inp_and_inn_carry_alike_drawn_metal(name, wide):
    """The turned pair row trades MA and MB, so that the two input nets take as many drain columns each; their drawn
    metal stays within the wiring balance that the extracted netlist is held to."""
    found = _input_metal(name, *(WIDE[name] if wide else ()))
    print(name, "wide" if wide else "built", {net: round(value, 2) for net, value in found.items()})
    assert wiring.imbalance(found["INP"], found["INN"]) <= wiring.BALANCE, found


def test_without_the_trade_wide_pair_units_load_inp_more(monkeypatch):
    monkeypatch.setattr(wcell, "TURNED_PAIRS", {})
    found = _input_metal("sky130", *WIDE["sky130"])
    assert found["INP"] > found["INN"] * (1 + wiring.BALANCE), found
