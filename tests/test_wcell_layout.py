import json
from dataclasses import replace

import klayout.db as db
import pytest

from bench_deck import ROOT
from bodweigh import cells
from bodweigh import kit as kits
from bodweigh.layout import channel, wcell
from bodweigh.layout.canvas import LayoutError
from bodweigh.layout.strip import Finger, Row


def _block(name="sky130"):
    sizes = json.loads((ROOT / "build" / name / "sizing.json").read_text())["blocks"]
    return cells.wcell(sizes["wcell"])


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    kit = kits.load("sky130")
    block = _block()
    board = wcell.draw(kit, block)
    path = tmp_path_factory.mktemp("gds") / "bw_wcell.gds"
    board.write(path)
    layout = db.Layout()
    layout.read(str(path))
    return kit, block, board, layout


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
    # rows; 8 dummies 0.42 um wide in each dummy row; 4 switches a slice of 2, 2, 4, 8 fingers of 2 um on 2 sides
    # (16 a side, two devices a finger pair: 32); 8 decoder NMOS and 8 decoder PMOS
    assert sizes == {(1000, 4000): 52, (4000, 6000): 32, (4000, 420): 16, (150, 2000): 32, (150, 420): 8,
                     (150, 840): 8}


def test_the_matched_groups_share_the_array_centre(drawn):
    kit, _, board, _ = drawn
    found = wcell.centroids(board.array)
    assert set(found) == {"MA", "MB", "MT1", *(f"M{side}{index}" for side in "CD" for index in range(4)),
                          *(f"MT2_{index}" for index in range(4))}
    assert len({point for point in found.values()}) == 1


def _placed(group, x, y):
    row = Row("nmos", 1000, 1000, [], {})
    row.places = [(Finger("M", group, {}), x, y)]
    return row


def test_a_group_off_the_centre_is_named_in_either_order():
    rows = [_placed("A", 0, 0), _placed("B", 10, 0)]
    assert "A at (0.0, 0.0), B at (10.0, 0.0)" in wcell.off_centre(rows, 5)
    assert "A at (0.0, 0.0), B at (10.0, 0.0)" in wcell.off_centre(list(reversed(rows)), 5)
    assert wcell.off_centre([_placed("A", 0, 0), _placed("B", 5, 5)], 5) == ""
    assert wcell.off_centre([_placed("A", 0, 0), _placed("B", 0, 6)], 5) != ""
    assert wcell.off_centre([], 5) == "the rows hold no matched group"


def test_ports_are_labelled_on_metal(drawn):
    kit, _, _, layout = drawn
    found = set()
    for metal in ("met1", "met2", "met3"):
        shapes = layout.top_cell().shapes(layout.layer(*kit.layer(f"{metal}_label")))
        found |= {shape.text.string for shape in shapes.each() if shape.is_text()}
    assert found == set(wcell.PORTS)


def test_the_area_parts_add_up_to_the_bounding_box_of_the_gds(drawn):
    kit, _, board, layout = drawn
    box = layout.top_cell().bbox()
    assert sum(board.areas.values()) == pytest.approx(box.width() * box.height() * kit.dbu ** 2, abs=1e-6)
    assert set(board.areas) == set(wcell.AREAS)
    assert all(value >= 0 for value in board.areas.values())


def test_gate_area_against_a_hand_sum(drawn):
    _, block, _, _ = drawn
    # 48 pairs of 4 x 1, 24 tails of 6 x 4, 4 switches a slice of 2, 2, 4 and 8 um on each side at 0.15, and
    # 8 decoder NMOS of 0.42 and 8 PMOS of 0.84 at 0.15
    hand = 48 * 4 + 24 * 24 + 4 * 16 * 0.15 + 8 * 0.42 * 0.15 + 8 * 0.84 * 0.15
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


def test_a_kit_the_cell_is_not_drawn_on_gives_no_drawing():
    assert wcell.draw(kits.load("sg13g2"), _block("sg13g2")) is None


def test_the_record_stops_tracks_set_closer_than_the_rule(monkeypatch):
    plain = channel.Sizes.__init__

    def crowded(self, kit):
        plain(self, kit)
        self.pitch = self.track + self.met2_space // 2

    monkeypatch.setattr(channel.Sizes, "__init__", crowded)
    with pytest.raises(LayoutError, match=r"met2 of \S+ at .* comes 0.070 um from \S+ .* m2.2 space"):
        wcell.draw(kits.load("sky130"), _block())
