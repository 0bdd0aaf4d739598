import ast
from dataclasses import replace

import pytest

from bench_deck import ROOT
from bodweigh import kit as kits
from bodweigh.kit import KitError
from bodweigh.layout import channel, strip
from bodweigh.layout.board import Board, LayoutError, Rect, gap


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


def test_gap_side_by_side_and_at_a_corner():
    assert gap(Rect(0, 0, 10, 10), Rect(15, 0, 20, 10)) == 5
    assert gap(Rect(15, 0, 20, 10), Rect(0, 0, 10, 10)) == 5
    assert gap(Rect(0, 0, 10, 10), Rect(13, 14, 20, 20)) == 5
    assert gap(Rect(0, 0, 10, 10), Rect(5, 5, 20, 20)) < 0


def test_two_nets_just_under_the_space_are_refused_naming_both(kit):
    board = Board(kit, "test")
    board.box("met2", Rect(0, 0, 1000, 300), "A")
    with pytest.raises(LayoutError, match=r"met2 of B .* comes 0.135 um from A .* m2.2 space of 0.14 um"):
        board.box("met2", Rect(0, 435, 1000, 735), "B")


def test_two_nets_at_the_space_pass(kit):
    board = Board(kit, "test")
    board.box("met2", Rect(0, 0, 1000, 300), "A")
    board.box("met2", Rect(0, 440, 1000, 740), "B")


def test_overlap_of_two_nets_is_refused(kit):
    board = Board(kit, "test")
    board.box("met1", Rect(0, 0, 1000, 300), "A")
    with pytest.raises(LayoutError, match="met1 of B .* overlaps A"):
        board.box("met1", Rect(500, 100, 1500, 400), "B")


def test_one_net_may_overlap_itself(kit):
    board = Board(kit, "test")
    board.box("met1", Rect(0, 0, 1000, 300), "A")
    board.box("met1", Rect(500, 100, 1500, 400), "A")


def test_a_routed_shape_without_a_net_is_refused(kit):
    board = Board(kit, "test")
    with pytest.raises(LayoutError, match="has no net"):
        board.box("met3", Rect(0, 0, 1000, 400))


def test_off_grid_and_float_coordinates_are_refused(kit):
    board = Board(kit, "test")
    with pytest.raises(LayoutError, match="grid"):
        board.box("met1", Rect(0, 0, 1002, 300), "A")
    with pytest.raises(LayoutError, match="grid"):
        board.box("met1", Rect(0.0, 0, 1000, 300), "A")


def test_left_edge_packs_disjoint_nets_on_one_track():
    tracks = channel.left_edge([("B", 500, 900), ("A", 0, 300)], 140)
    assert tracks == [[("A", 0, 300), ("B", 500, 900)]]


def test_left_edge_keeps_nets_closer_than_the_space_apart_both_orders():
    for intervals in ([("A", 0, 300), ("B", 430, 900)], [("B", 430, 900), ("A", 0, 300)]):
        assert channel.left_edge(intervals, 140) == [[("A", 0, 300)], [("B", 430, 900)]]
    assert channel.left_edge([("A", 0, 300), ("B", 440, 900)], 140) == [[("A", 0, 300), ("B", 440, 900)]]


def _finger(name, drain, gate, source, w=0):
    return strip.Finger(name, "", {"D": drain, "G": gate, "S": source}, strip.UP, w)


def test_fingers_share_where_nets_meet_and_break_where_not():
    fingers = [_finger("M1", "X", "G", "S"), _finger("M2", "Y", "G", "S"), _finger("M3", "Z", "G", "T")]
    resolved = strip.resolve(fingers)
    assert [(left, right, shares) for _, left, right, shares in resolved] == [
        ("X", "S", False), ("S", "Y", True), ("T", "Z", False)]


def test_source_and_drain_swap_finger_by_finger():
    fingers = [_finger(f"M{index}", "D", "G", "S") for index in range(4)]
    resolved = strip.resolve(fingers)
    assert [left for _, left, _, _ in resolved] == ["S", "D", "S", "D"]
    assert all(shares for _, _, _, shares in resolved[1:])


def test_fingers_of_unequal_width_share_nothing():
    fingers = [_finger("M1", "X", "G", "S", 1000), _finger("M2", "Y", "G", "S", 2000)]
    assert [shares for _, _, _, shares in strip.resolve(fingers)] == [False, False]


def test_an_empty_row_is_refused():
    with pytest.raises(LayoutError, match="no finger"):
        strip.resolve([])


def test_short_gates_get_wider_columns(kit):
    # at l = 0.15 the gate's pad and a column's metal 1 need 0.8 um between their centres
    assert strip.column_width(kit, 150) == 650
    assert strip.column_width(kit, 1000) == 280


def test_a_row_without_a_side_for_a_net_is_refused(kit):
    row = strip.Row("nmos", 1000, 500, [_finger("M1", "X", "G", "S")], {"X": strip.UP, "G": strip.UP})
    with pytest.raises(LayoutError, match="gives no side for net S"):
        strip.draw_row(Board(kit, "test"), row, 0, 0)


def test_a_strip_draws_one_gate_a_finger_and_shares_its_columns(kit):
    import klayout.db as db

    fingers = [_finger("M1", "X", "G", "S"), _finger("M2", "Y", "G", "S"), _finger("M3", "Y", "G", "T")]
    row = strip.Row("nmos", 1000, 500, fingers, {"X": strip.UP, "Y": strip.UP, "S": strip.DOWN, "T": strip.DOWN,
                                                 "G": strip.UP})
    board = Board(kit, "test")
    strip.draw_row(board, row, 0, 0)
    layer = board.layout.layer(*kit.layer("diff"))
    poly = board.layout.layer(*kit.layer("poly"))
    diffusion = db.Region(board.top.begin_shapes_rec(layer)).merged()
    gates = (db.Region(board.top.begin_shapes_rec(poly)) & diffusion).merged()
    assert gates.count() == 3
    # four columns in one strip: X, S, Y and T
    assert diffusion.count() == 1
    assert [pin.net for pin in row.pins if pin.kind == "column"] == ["X", "S", "Y", "T"]
    assert strip.row_width(kit, row) == diffusion.bbox().width()


def test_a_track_past_its_strip_is_refused(kit):
    board = Board(kit, "test")
    sizes = channel.Sizes(kit)
    pin = strip.Pin("A", Rect(0, 0, 260, 1000), strip.UP)
    # the via1 needs 0.085 um of strip beyond it: a track whose via ends 0.085 um from the strip's top passes
    top = 1000 - 85 - sizes.via1 // 2 - sizes.track // 2
    channel._via(board, sizes, pin, top)
    with pytest.raises(LayoutError, match="runs past its strip"):
        channel._via(board, sizes, pin, top + 5)


def test_a_leg_to_a_track_on_the_wrong_side_is_refused(kit):
    sizes = channel.Sizes(kit)
    up = strip.Pin("A", Rect(0, 0, 260, 1000), strip.UP)
    down = strip.Pin("A", Rect(0, 0, 260, 1000), strip.DOWN)
    with pytest.raises(LayoutError, match="lies below its pin"):
        channel._leg(Board(kit, "test"), sizes, up, -2000)
    with pytest.raises(LayoutError, match="lies above its pin"):
        channel._leg(Board(kit, "test"), sizes, down, 3000)
    channel._leg(Board(kit, "test"), sizes, up, 3000)
    channel._leg(Board(kit, "test"), sizes, down, -2000)


def test_a_strap_on_the_wrong_side_is_refused(kit):
    up = strip.Pin("VSS", Rect(0, 0, 260, 1000), strip.UP)
    with pytest.raises(LayoutError, match="lies below its pin"):
        channel._strap(Board(kit, "test"), up, Rect(-1000, 900, 1000, 1200))
    channel._strap(Board(kit, "test"), up, Rect(-1000, 1000, 1000, 1300))


def test_a_kit_without_the_space_of_a_routed_layer_stops_the_drawing(kit):
    rules = {role: rule for role, rule in kit.rules.items() if role != "met3_space"}
    board = Board(replace(kit, rules=rules), "test")
    with pytest.raises(KitError, match="no rule for met3_space"):
        board.box("met3", Rect(0, 0, 1000, 400), "A")


def _composite_row(strapped):
    bottom = _finger("MB", "M", "G", "S", 1000)
    top = _finger("MT", "D", "G", "M", 4000)
    bottom.left, top.left = "S", "M"
    row = strip.Row("nmos", 4000, 500, [bottom, top], {"S": strip.UP, "D": strip.UP, "G": strip.UP, "M": None})
    row.strapped = strapped
    return row


def test_a_forced_left_net_sets_the_finger_order():
    bottom, top = _composite_row(("M",)).fingers
    assert [(left, right) for _, left, right, _ in strip.resolve([bottom, top])] == [("S", "M"), ("M", "D")]


def test_the_middle_columns_of_a_composite_are_strapped(kit):
    import klayout.db as db

    board = Board(kit, "test")
    strip.draw_row(board, _composite_row(("M",)), 0, 0)
    metal = db.Region(board.top.begin_shapes_rec(board.layout.layer(*kit.layer("met1")))).merged()
    # the bottom's source strip, the strapped middle strips and the top's drain strip, each apart from the gate pads
    strips = [polygon for polygon in metal.each() if polygon.bbox().bottom < 1000]
    assert len(strips) == 3


def test_a_strapped_net_with_one_column_is_refused(kit):
    row = _composite_row(("S",))
    with pytest.raises(LayoutError, match="1 column of strapped net S"):
        strip.draw_row(Board(kit, "test"), row, 0, 0)


def test_a_turned_row_aligns_its_fingers_tops(kit):
    import klayout.db as db

    row = _composite_row(("M",))
    row.turned = True
    board = Board(kit, "test")
    strip.draw_row(board, row, 0, 0)
    diffusion = db.Region(board.top.begin_shapes_rec(board.layout.layer(*kit.layer("diff")))).merged()
    assert {polygon.bbox().top for polygon in diffusion.each()} == {4000}


def _private(name):
    return name.startswith("_") and not name.startswith("__")


def _reaches(text):
    """Private names of other modules that a module's source imports or reads through an imported name."""
    tree = ast.parse(text)
    imported, found = set(), []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            for alias in node.names:
                if _private(alias.name):
                    found.append("." * node.level + (f"{node.module}." if node.module else "") + alias.name)
                imported.add(alias.asname or alias.name)
        elif isinstance(node, ast.Import):
            imported.update(alias.asname or alias.name.split(".")[0] for alias in node.names)
    for node in ast.walk(tree):
        if (isinstance(node, ast.Attribute) and _private(node.attr) and isinstance(node.value, ast.Name)
                and node.value.id in imported):
            found.append(f"{node.value.id}.{node.attr}")
    return found


@pytest.mark.parametrize("text, found", [
    ("from .wcell import _Pool, draw\n", [".wcell._Pool"]),
    ("from . import _helpers\n", ["._helpers"]),
    ("from . import wcell\nwcell._um(kit, 1.0)\n", ["wcell._um"]),
    ("import bodweigh.layout.board as board\nboard._keys\n", ["board._keys"]),
    ("from .board import Board\nBoard._keys\n", ["Board._keys"]),
    ("def _um(kit, value):\n    return value\n\n\n_um(kit, 1.0)\n", []),
    ("class Pool:\n    def take(self):\n        return self._left\n", []),
    ("from . import wcell\nwcell.__doc__, wcell.draw\n", []),
])
def test_reaches_into_private_names_are_found(text, found):
    assert _reaches(text) == found


def test_a_garbled_module_fails_the_scan():
    with pytest.raises(SyntaxError):
        _reaches("from .wcell import (_Pool\n")


def test_no_module_of_the_package_reaches_into_another_modules_private_names():
    sources = sorted((ROOT / "bodweigh").rglob("*.py"))
    assert len(sources) > 20
    found = {str(path.relative_to(ROOT)): names for path in sources if (names := _reaches(path.read_text()))}
    assert not found
