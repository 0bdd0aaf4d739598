import shutil

import klayout.db as db
import pytest

from bodweigh import kit as kits
from bodweigh import cells, predict, sizing
from bodweigh.layout import mirror
from bodweigh.layout.board import LayoutError


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def built(tmp_path_factory, request):
    kit = kits.load(request.param)
    path = tmp_path_factory.mktemp("gds") / "bw_mirror.gds"
    mirror.draw(kit, cells.mirror(sizing.mirror(kit))).write(path)
    layout = db.Layout()
    layout.read(str(path))
    return kit, layout


def _region(kit, layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer(name))))


def test_one_gate_a_unit(built):
    kit, layout = built
    gates = (_region(kit, layout, "poly") & _region(kit, layout, "diff")).merged()
    assert gates.count() == 8
    unit = sizing.mirror(kit)["unit"]
    sizes = {(box.width(), box.height()) for box in (polygon.bbox() for polygon in gates.each())}
    assert sizes == {(round(unit["l"] * 1000), round(unit["w"] * 1000))}


def test_ports_labelled_on_metal(built):
    kit, layout = built
    found = set()
    for name in ("met1_label", "met2_label", "met3_label"):
        for shape in layout.top_cell().shapes(layout.layer(*kit.layer(name))).each():
            if shape.is_text():
                found.add(shape.text.string)
    assert found == {"IIN", "IOUT", "VSS"}


def test_everything_on_grid(built):
    kit, layout = built
    grid = round(kit.grid / kit.dbu)
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            box = shape.bbox()
            assert all(value % grid == 0 for value in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("w, l, said", [(2.0, 0.1, "0.1 um long"), (0.1, 1.0, "0.1 um wide")])
def test_a_unit_under_the_rules_is_refused(w, l, said):
    kit = kits.load("sky130")
    block = cells.mirror(sizing.mirror(kit))
    block.sizes["unit"] = {"w": w, "l": l}
    with pytest.raises(LayoutError, match=said):
        mirror.draw(kit, block)


def test_prediction_needs_its_inputs(tmp_path):
    kit = kits.load("sky130")
    with pytest.raises(kits.KitError, match="unknown corner"):
        cells.gain(kit, "mirror", "hot", tmp_path)
    with pytest.raises(predict.PredictError, match="fit.json is missing"):
        cells.gain(kit, "mirror", "tt", tmp_path)
    from bench_deck import ROOT
    shutil.copy(ROOT / "build" / kit.name / "fit.json", tmp_path / "fit.json")
    with pytest.raises(predict.PredictError, match="sizing.json is missing"):
        cells.gain(kit, "mirror", "tt", tmp_path)


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def amplifier(tmp_path_factory, request):
    from bodweigh import fit
    from bodweigh.layout import invamp

    kit = kits.load(request.param)
    from bench_deck import ROOT
    sizes = sizing.invamp(kit, fit.read(ROOT / "build" / kit.name, kit))
    path = tmp_path_factory.mktemp("gds") / "bw_invamp.gds"
    invamp.draw(kit, cells.invamp(sizes)).write(path)
    layout = db.Layout()
    layout.read(str(path))
    return kit, layout, sizes


def test_amplifier_gates_and_ports(amplifier):
    kit, layout, sizes = amplifier
    gates = (_region(kit, layout, "poly") & _region(kit, layout, "diff")).merged()
    assert gates.count() == 3 + 4
    well = _region(kit, layout, "nwell")
    assert (gates & well).merged().count() == 4
    found = set()
    for name in ("met1_label", "met2_label", "met3_label"):
        for shape in layout.top_cell().shapes(layout.layer(*kit.layer(name))).each():
            if shape.is_text():
                found.add(shape.text.string)
    assert found == {"VIN", "VOUT", "VDD", "VSS"}
