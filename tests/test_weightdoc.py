import json

import pytest

from bench_deck import ROOT
from bodweigh import cells, weightdoc, window
from bodweigh import kit as kits
from bodweigh.layout import wcell

LIMITS = ROOT / "signoff" / "weight_sky130.limits.toml"


def _values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_rows_are_read_by_corner(tmp_path):
    lines = ["row,where,value,unit,netlist", "gain_error,tt,0.9,%,schematic", "gain_error,fs,1.2,%,schematic"]
    path = _values(tmp_path, "\n".join(lines) + "\n")
    assert weightdoc.read_rows(path) == {"gain_error": {"tt": 0.9, "fs": 1.2}}


@pytest.mark.parametrize("order", [("tt", "fs"), ("fs", "tt")])
def test_worst_corner_in_either_order(tmp_path, order):
    lines = [f"bandwidth,{order[0]},22.5,MHz,schematic", f"bandwidth,{order[1]},19.0,MHz,schematic",
             f"gain_error,{order[0]},0.7,%,schematic", f"gain_error,{order[1]},1.3,%,schematic"]
    rows = weightdoc.read_rows(_values(tmp_path, "row,where,value,unit,netlist\n" + "\n".join(lines) + "\n"))
    table = "\n".join(weightdoc._rows_section({"sky130": rows}))
    assert f"19 ({order[1]})" in table and f"1.3 ({order[1]})" in table


@pytest.mark.parametrize("text", ["", "row,where\n", "row,where,value,unit,netlist\ngain_error,tt,x,%,schematic\n",
                                  "row,where,value,unit,netlist\ngain_error,tt,nan,%,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(window.WindowError):
        weightdoc.read_rows(_values(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(window.WindowError, match="run signoff"):
        weightdoc.read_rows(tmp_path / "values.csv")


def _report(tmp_path, area):
    def check(text):
        return {"items": [{"name": "bw_wcell", "status": "pass", "text": text}]}

    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"bw_wcell.area_um2": area},
                                "checks": {"drc": check("no violation"), "lvs": check("104 devices match"),
                                           "pex": check("368 fF of wiring")}}))
    return path


def _drawn_area():
    sizes = json.loads((ROOT / "build" / "sky130" / "sizing.json").read_text())["blocks"]
    return sum(wcell.draw(kits.load("sky130"), cells.wcell(sizes["wcell"])).areas.values())


@pytest.mark.parametrize("scale, ok", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_layout_area_held_against_the_signoff_figure(tmp_path, scale, ok):
    area = _drawn_area()
    report = _report(tmp_path, area * scale)
    limits = LIMITS
    if ok:
        found = weightdoc.read_layout(kits.load("sky130"), ROOT / "build" / "sky130", report, limits)
        assert found["drawn_um2"] == pytest.approx(area)
        assert found["limit_um2"] == 3000
        text = "\n".join(weightdoc._layout_section({"sky130": found}))
        assert f"{3000 - area:.0f} um2 remain for bw_mux4" in text
        assert "DRC: pass, no violation" in text
    else:
        with pytest.raises(window.WindowError, match="run make and signoff again"):
            weightdoc.read_layout(kits.load("sky130"), ROOT / "build" / "sky130", report, limits)


def test_a_report_without_the_cell_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {}, "checks": {}}')
    limits = LIMITS
    with pytest.raises(window.WindowError, match="gives no bw_wcell area"):
        weightdoc.read_layout(kits.load("sky130"), ROOT / "build" / "sky130", report, limits)
    with pytest.raises(window.WindowError, match="gives no bw_wcell area"):
        weightdoc.read_layout(kits.load("sky130"), ROOT / "build" / "sky130", tmp_path / "none.json", limits)


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = \"area\"\n", "[[spec]]\nname = \"gain\"\nmax = 1\n", "[[spec"])
def test_a_limits_file_without_an_area_bound_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(window.WindowError, match="gives no area row"):
        weightdoc.area_limit(path)
