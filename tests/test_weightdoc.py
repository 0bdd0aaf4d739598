import json
import math

import pytest

from bench_deck import ROOT
from bodweigh import cells, gates, weightbench, weightdoc, window, wiring
from bodweigh import kit as kits
from bodweigh.layout import floorplan, wcell

LIMITS = ROOT / "signoff" / "weight_sky130.limits.toml"


def _values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


HEADER = "row,where,value,unit,netlist\n"


def test_rows_are_read_by_corner(tmp_path):
    lines = ["gain_error,tt,0.9,%,layout", "gain_error,fs,1.2,%,layout",
             'gain_sigma,"tt, sigma/mean of 30 samples",0.008,,layout']
    path = _values(tmp_path, HEADER + "\n".join(lines) + "\n")
    assert weightdoc.read_rows(path, "layout") == {"gain_error": {"tt": 0.9, "fs": 1.2}, "gain_sigma": {"tt": 0.008}}


def test_a_figure_of_the_other_netlists_fails(tmp_path):
    path = _values(tmp_path, HEADER + "gain_error,tt,0.9,%,layout\ngain_error,fs,1.2,%,schematic\n")
    with pytest.raises(window.WindowError, match="not of the layout netlists"):
        weightdoc.read_rows(path, "layout")


def _rows(tmp_path, order, values, netlist):
    lines = [f"{row},{corner},{value},,{netlist}" for row, pair in values.items()
             for corner, value in zip(order, pair)]
    folder = tmp_path / netlist / "-".join(order)
    folder.mkdir(parents=True)
    return weightdoc.read_rows(_values(folder, HEADER + "\n".join(lines) + "\n"), netlist)


@pytest.mark.parametrize("order", [("tt", "fs"), ("fs", "tt")])
def test_worst_corner_in_either_order(tmp_path, order):
    rows = _rows(tmp_path, order, {"bandwidth": (22.5, 19.0), "gain_error": (0.7, 1.3)}, "schematic")
    table = "\n".join(weightdoc._rows_section({"sg13g2": rows}))
    assert f"19 ({order[1]})" in table and f"1.3 ({order[1]})" in table


@pytest.mark.parametrize("order", [("tt", "fs"), ("fs", "tt")])
def test_extracted_and_schematic_worst_corners_in_either_order(tmp_path, order):
    extracted = _rows(tmp_path, order, {"bandwidth": (16.7, 14.8), "gain_error": (0.6, 0.8)}, "layout")
    schematic = _rows(tmp_path, order[::-1], {"bandwidth": (19.4, 17.3), "gain_error": (0.7, 0.9)}, "schematic")
    table = "\n".join(weightdoc._rows_section({"sky130": extracted}, {"sky130": schematic}))
    assert f"| 14.8 ({order[1]}) | 17.3 ({order[0]}) |" in table
    assert f"| 0.8 ({order[1]}) | 0.9 ({order[0]}) |" in table
    assert "| 16.7 / 17.3 | 14.8 / 19.4 |" in table


def test_an_extracted_figure_without_its_schematic_pair_fails(tmp_path):
    extracted = _rows(tmp_path, ("tt", "fs"), {"gain_error": (0.6, 0.8)}, "layout")
    schematic = _rows(tmp_path, ("tt",), {"gain_error": (0.7,)}, "schematic")
    with pytest.raises(window.WindowError, match="no extracted and schematic pair at fs"):
        weightdoc._rows_section({"sky130": extracted}, {"sky130": schematic})


@pytest.mark.parametrize("text", ["", "row,where,value\n", HEADER + "gain_error,tt,x,%,layout\n",
                                  HEADER + "gain_error,tt,nan,%,layout\n", HEADER + "gain_error,tt,0.9,%\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(window.WindowError):
        weightdoc.read_rows(_values(tmp_path, text), "layout")


def test_missing_values_fail(tmp_path):
    with pytest.raises(window.WindowError, match="run signoff"):
        weightdoc.read_rows(tmp_path / "values.csv", "layout")


def test_a_missing_schematic_run_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(window.WindowError, match="run signoff sim signoff/weight_sky130.toml dc --schematic"):
        weightdoc.read_schematic_rows("signoff/weight_sky130.toml", "sky130")


@pytest.mark.parametrize("text", ["", "[[cell]]\nlayout = \"x.gds\"\n", "[[cell"])
def test_a_configuration_without_cells_fails(tmp_path, text):
    path = tmp_path / "weight.toml"
    path.write_text(text)
    with pytest.raises(window.WindowError, match="gives no list of cells"):
        weightdoc.drawn_cells(path)


def test_drawn_cells_are_those_with_a_layout(tmp_path):
    assert weightdoc.drawn_cells(ROOT / "signoff" / "weight_sky130.toml") == ["bw_wcell", "bw_mux4", "bw_weight"]
    assert weightdoc.drawn_cells(ROOT / "signoff" / "weight_sg13g2.toml") == ["bw_wcell", "bw_cascode2", "bw_mux4",
                                                                              "bw_weight"]
    path = tmp_path / "weight.toml"
    path.write_text('[[cell]]\nname = "bw_wcell"\nlayout = ""\n')
    assert weightdoc.drawn_cells(path) == []


def _report(tmp_path, areas, leave=None):
    def check(text):
        return {"items": [{"name": cell, "status": "pass", "text": text} for cell in areas if (cell, text) != leave]}

    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {f"{cell}.area_um2": area for cell, area in areas.items()},
                                "checks": {"drc": check("no violation"), "lvs": check("164 devices match"),
                                           "pex": check("537 fF of wiring")}}))
    return path


def _drawn_areas():
    sizes = json.loads((ROOT / "build" / "sky130" / "sizing.json").read_text())["blocks"]
    kit = kits.load("sky130")
    boards = {"bw_weight": wcell.draw_weight(kit, cells.weight(sizes)),
              "bw_wcell": wcell.draw(kit, cells.wcell(sizes["wcell"])),
              "bw_mux4": wcell.draw_mux(kit, cells.mux4(sizes["mux4"]))}
    return {cell: sum(board.areas.values()) for cell, board in boards.items()}


def _read_layout(report):
    return weightdoc.read_layout(kits.load("sky130"), ROOT / "build" / "sky130", report, LIMITS)


@pytest.mark.parametrize("scale, ok", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_layout_area_held_against_the_signoff_figure(tmp_path, scale, ok):
    areas = _drawn_areas()
    report = _report(tmp_path, {**areas, "bw_weight": areas["bw_weight"] * scale})
    if ok:
        found = _read_layout(report)
        assert found["cells"]["bw_weight"]["drawn_um2"] == pytest.approx(areas["bw_weight"])
        assert found["limit_um2"] == 3000
        assert set(found["cells"]["bw_weight"]["areas"]) == set(floorplan.AREAS)
        text = "\n".join(weightdoc._layout_section({"sky130": found}))
        assert f"leaving {3000 - areas['bw_weight'] * scale:.0f} um2" in text
        assert "| bw_mux4 | pass, no violation |" in text
    else:
        with pytest.raises(window.WindowError, match="bw_weight is .* run make and signoff again"):
            _read_layout(report)


@pytest.mark.parametrize("cell", ["bw_wcell", "bw_mux4"])
def test_each_part_is_held_against_its_signoff_figure(tmp_path, cell):
    areas = _drawn_areas()
    with pytest.raises(window.WindowError, match=f"{cell} is .* run make and signoff again"):
        _read_layout(_report(tmp_path, {**areas, cell: areas[cell] * 1.011}))


@pytest.mark.parametrize("leave", [("bw_mux4", "no violation"), ("bw_weight", "537 fF of wiring")])
def test_a_report_without_a_check_of_a_cell_fails(tmp_path, leave):
    with pytest.raises(window.WindowError, match="gives no area, DRC, LVS and extraction"):
        _read_layout(_report(tmp_path, _drawn_areas(), leave))


@pytest.mark.parametrize("area", ["2829", None, -1.0, float("nan")])
def test_a_garbled_area_fails(tmp_path, area):
    areas = _drawn_areas()
    with pytest.raises(window.WindowError, match="as the area of bw_weight"):
        _read_layout(_report(tmp_path, {**areas, "bw_weight": area}))


def test_a_report_without_the_cells_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {}, "checks": {}}')
    with pytest.raises(window.WindowError, match="gives no area, DRC, LVS and extraction"):
        _read_layout(report)
    with pytest.raises(window.WindowError, match="gives no area, DRC, LVS and extraction"):
        _read_layout(tmp_path / "none.json")


def _netlists(tmp_path, inp, inn, outputs=True):
    for cell in ("bw_weight", "bw_wcell"):
        lines = [f".subckt {cell} INP INN OUTP OUTN", f"C1 INP 0 {inp}f", f"C2 INN 0 {inn}f", "C3 INP INN 1f"]
        if outputs:
            lines += ["C4 OUTP 0 20f", "C5 OUTN VSS 21f"]
        (tmp_path / f"{cell}.spice").write_text("\n".join(lines + [".ends", ""]))
    return tmp_path


@pytest.mark.parametrize("inp, inn", [(10.0, 11.09), (11.09, 10.0)])
def test_inputs_just_inside_the_balance_pass(tmp_path, inp, inn):
    found = weightdoc.read_wiring(_netlists(tmp_path, inp, inn))
    assert found["bw_weight"]["INP"] == pytest.approx((inp + 1) * 1e-15)
    text = "\n".join(weightdoc._wiring_section({"sky130": found}))
    assert "| SKY130 | bw_wcell | " + f"{inp + 1:.1f} | {inn + 1:.1f} | 20.0 | 21.0 | 9.9 % |" in text


@pytest.mark.parametrize("inp, inn", [(10.0, 11.11), (11.11, 10.0)])
def test_inputs_just_past_the_balance_fail(tmp_path, inp, inn):
    with pytest.raises(window.WindowError, match="10.1% apart, more than 10%"):
        weightdoc.read_wiring(_netlists(tmp_path, inp, inn))


def test_a_netlist_without_outputs_or_missing_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no capacitance on OUTP, OUTN"):
        weightdoc.read_wiring(_netlists(tmp_path, 10, 10, outputs=False))
    with pytest.raises(wiring.WiringError, match="can't be read"):
        weightdoc.read_wiring(tmp_path / "none")


def test_hand_bandwidth_takes_the_wiring():
    bare = gates.hand_bandwidth(58e-6, 474.8e-15)
    assert bare == pytest.approx(58e-6 / (2 * math.pi * 574.8e-15) / 1e6)
    assert gates.hand_bandwidth(58e-6, 474.8e-15, 52e-15) == pytest.approx(58e-6 / (2 * math.pi * 626.8e-15) / 1e6)


@pytest.mark.parametrize("conductance, capacitance, line", [(0.0, 4e-13, 0.0), (58e-6, float("nan"), 0.0),
                                                              (58e-6, 4e-13, -1e-15), (58e-6, 4e-13, None)])
def test_hand_bandwidth_refuses_garbled_figures(conductance, capacitance, line):
    with pytest.raises(gates.GateError):
        gates.hand_bandwidth(conductance, capacitance, line)


def test_input_node_without_a_fit_fails(tmp_path):
    with pytest.raises(gates.GateError, match="holds no fit and wcell sizing"):
        gates.input_node(kits.load("sky130"), tmp_path, "tt", tmp_path / "run")


@pytest.mark.parametrize("values, count", [((2.1, 1.9), 1), ((1.9, 2.1), 1), ((1.9, 2.0), 0)])
def test_mux_corners_over_the_bound_are_counted(tmp_path, values, count):
    rows = _rows(tmp_path, ("tt", "fs"), {"gain_error": (0.6, 0.8), "mux_on_resistance": values}, "schematic")
    text = "\n".join(weightdoc._mux_section({"sg13g2": rows}, {}, {"sg13g2": 2.0}))
    assert f"exceeds the row's 2 kOhm at {count} of 2 corners" in text


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = \"area\"\n", "[[spec]]\nname = \"gain\"\nmax = 1\n", "[[spec"])
def test_a_limits_file_without_an_area_bound_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(window.WindowError, match="gives no area row"):
        weightdoc.area_limit(path)


@pytest.mark.parametrize("order", [("tt", "fs"), ("fs", "tt")])
def test_sizer_bandwidth_ratio_spans_the_corners_in_either_order(tmp_path, order):
    rows = _rows(tmp_path, order, {"bandwidth": (24.0, 18.0), "gain_error": (0.7, 1.3)}, "schematic")
    corner = {"bandwidth_mhz": 20.0, "headroom_v": 0.3, "systematic_error_pct": [1.0]}
    sizings = {"sg13g2": {"predicted": {"gain_sigma_pct": 0.8, "corners": {"tt": corner, "fs": corner}}}}
    text = "\n".join(weightdoc._sizer_section({"sg13g2": rows}, sizings))
    assert "reads 0.90 to 1.20 times the sizer's on SG13G2" in text


def _lvs_record(tmp_path, **changes):
    entry = {"verdict": "match", "layout": {"devices": 4, "nets": 6}, "schematic": {"devices": 4, "nets": 6},
             "dummies_left_out": 2}
    data = {"kit": "sg13g2", "deck": "sg13g2.lvs", "klayout": "0.30.8",
            "cells": {cell: dict(entry) for cell in weightdoc.LVS_CELLS}}
    data.update(changes)
    path = tmp_path / "lvs.json"
    path.write_text(json.dumps(data))
    return path


def test_the_klayout_lvs_record_is_read_and_printed(tmp_path):
    found = weightdoc.read_klayout_lvs(kits.load("sg13g2"), _lvs_record(tmp_path))
    assert found["cells"]["bw_weight"]["layout"] == (4, 6)
    text = "\n".join(weightdoc._klayout_lvs_section({"sg13g2": found}))
    assert "| bw_weight | match | 4 and 6 | 4 and 6 | 2 |" in text


@pytest.mark.parametrize("changes, said", [
    ({"kit": "sky130"}, "not the KLayout LVS record of sg13g2"),
    ({"cells": {}}, "no complete verdict of bw_wcell"),
    ({"cells": {cell: {"verdict": "maybe", "layout": {"devices": 1, "nets": 1}, "schematic": {"devices": 1, "nets": 1},
                       "dummies_left_out": 0} for cell in weightdoc.LVS_CELLS}}, "the verdict 'maybe'"),
])
def test_a_wrong_klayout_lvs_record_fails(tmp_path, changes, said):
    with pytest.raises(window.WindowError, match=said):
        weightdoc.read_klayout_lvs(kits.load("sg13g2"), _lvs_record(tmp_path, **changes))


def test_a_missing_or_garbled_klayout_lvs_record_fails(tmp_path):
    kit = kits.load("sg13g2")
    with pytest.raises(window.WindowError, match="is missing"):
        weightdoc.read_klayout_lvs(kit, tmp_path / "lvs.json")
    (tmp_path / "lvs.json").write_text("{garbled")
    with pytest.raises(window.WindowError, match="can't be read"):
        weightdoc.read_klayout_lvs(kit, tmp_path / "lvs.json")


@pytest.mark.parametrize("weight, said", [(900.0, "100 um2 less than"), (1100.0, "100 um2 more than")])
def test_the_joined_drawing_is_set_against_the_cells_apart(weight, said):
    found = {"bw_wcell": {"drawn_um2": 800.0}, "bw_mux4": {"drawn_um2": 200.0}}
    assert said in weightdoc._joined_text(found, weight)


def test_row_limits_read_both_senses_and_the_project_row():
    limits = weightdoc.row_limits(LIMITS, ROOT / "signoff" / "weight_sky130.toml")
    assert limits["gain_error"] == ("max", 3.0)
    assert limits["bandwidth"] == ("min", 5.0)
    assert limits["line_headroom"] == ("min", 0.2)


@pytest.mark.parametrize("text, said", [
    ('[[spec]]\nname = "gain_error"\nmax = 3\nmin = 0\n', "no single finite max or min"),
    ('[[spec]]\nname = "gain_error"\n', "no single finite max or min"),
    ('[[spec]]\nname = "gain_error"\nmax = "3"\n', "no single finite max or min"),
    ('kind = "analog"\n', "hold no rows"),
    ('[[spec]\n', "can't be read"),
])
def test_garbled_row_limits_fail(tmp_path, text, said):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(window.WindowError, match=said):
        weightdoc.row_limits(path)


@pytest.mark.parametrize("side, bound, value, expected", [
    ("max", 3.0, 1.14, 1.86), ("max", 3.0, 3.01, -0.01), ("min", 5.0, 15.3, 10.3), ("min", 0.2, 0.19, -0.01)])
def test_margin_is_positive_inside_and_negative_just_past(side, bound, value, expected):
    assert weightdoc.margin(side, bound, value) == pytest.approx(expected)


def test_margin_table_gives_every_corner():
    rows = {"gain_error": {"tt": 1.0, "fs": 2.9}, "bandwidth": {"tt": 15.0, "fs": 4.9}}
    limits = {"sky130": {"gain_error": ("max", 3.0), "bandwidth": ("min", 5.0)}}
    text = "\n".join(weightdoc._margin_section({"sky130": rows}, limits))
    assert "| gain error, worst weight and select code at both window ends | at most 3 % | 2 | 0.1 |" in text
    assert "| -3 dB bandwidth at weight 1 | at least 5 MHz | 10 | -0.1 |" in text
    rows["area"] = {"the bounding box of bw_weight": 3001.0}
    limits["sky130"]["area"] = ("max", 3000.0)
    text = "\n".join(weightdoc._margin_section({"sky130": rows}, limits))
    assert "| area, bounding box of bw_weight | at most 3000 um2 | -1 | -1 |" in text


def _sample(folder, number, text):
    run = folder / f"tt_sample_{number}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_samples_are_read_in_the_order_of_their_number(tmp_path):
    for number, value in ((10, 1.01), (2, 0.99), (1, 1.0)):
        _sample(tmp_path, number, f"Circuit: bench\ngain_w1 = {value}\n")
    assert weightdoc.read_samples(tmp_path) == [1.0, 0.99, 1.01]


@pytest.mark.parametrize("text, said", [("nothing printed\n", "prints 0 values"),
                                        ("gain_w1 = 1.0\ngain_w1 = 1.1\n", "prints 2 values"),
                                        ("gain_w1 = nan\n", "prints gain_w1 = nan"),
                                        ("gain_w1 = x\n", "prints gain_w1 = x")])
def test_a_garbled_sample_fails(tmp_path, text, said):
    _sample(tmp_path, 1, "gain_w1 = 1.0\n")
    _sample(tmp_path, 2, text)
    with pytest.raises(window.WindowError, match=said):
        weightdoc.read_samples(tmp_path)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(window.WindowError, match="holds no Monte Carlo samples"):
        weightdoc.read_samples(tmp_path)
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(window.WindowError, match="run.log is missing"):
        weightdoc.read_samples(tmp_path)


def test_missing_dc_runs_fail(tmp_path):
    with pytest.raises(window.WindowError, match="holds no runs of the dc bench"):
        weightdoc.read_dc_runs(tmp_path / "dc")
    (tmp_path / "dc" / "tt").mkdir(parents=True)
    with pytest.raises(window.WindowError, match="ngspice wrote no"):
        weightdoc.read_dc_runs(tmp_path / "dc")


def _window_data(line_zero, window_ends=(1.1, 1.55)):
    corners = {name: {"low": {"line_zero_v": value}} for name, value in line_zero.items()}
    return {"window": list(window_ends), "corners": corners}


@pytest.mark.parametrize("values, verdict", [({"tt": 1.2, "ss_cold_low": 1.5}, "inside"),
                                             ({"tt": 1.5, "ss_cold_low": 1.2}, "inside"),
                                             ({"tt": 1.2, "ss_cold_low": 1.56}, "not inside"),
                                             ({"tt": 1.56, "ss_cold_low": 1.2}, "not inside"),
                                             ({"tt": 1.09, "ss_cold_low": 1.2}, "not inside")])
def test_line_voltages_are_held_against_the_window_in_either_order(values, verdict):
    text = "\n".join(weightdoc._line_section({"sky130": _window_data(values)}, {}))
    low, high = min(values.values()), max(values.values())
    assert f"the line voltages span {low:.3f} to {high:.3f} V, {verdict} the window" in text


def test_extracted_line_voltages_count_and_a_missing_corner_is_named():
    data = _window_data({"tt": 1.2, "ss_cold_low": 1.3})
    text = "\n".join(weightdoc._line_section({"sky130": data}, {"sky130": {"tt": 1.6}}))
    assert "| tt | 1.200 | 1.600 |" in text
    assert "| ss_cold_low | 1.300 | not run |" in text
    assert "not inside the window" in text


def _fake_run(folder, voltages=(1.1, 1.125)):
    folder.mkdir(parents=True)
    for run in window.WEIGHT_RUNS:
        code = float(weightbench.RUNS[run][0])
        rows = []
        for voltage in voltages:
            for sweep in [index * 0.25 - 1.25 for index in range(11)]:
                current = code * weightbench.SWEEP_GAIN * sweep
                rows.append(f"{sweep} {voltage} {-current / 2 - 5e-6} {current / 2 - 5e-6} -5e-6 1.2")
        (folder / f"weight_{run}.txt").write_text("sweep vo vmp vmn vdd in0p\n" + "\n".join(rows) + "\n")


def test_the_plot_is_written(tmp_path):
    figures = {voltage: {"gain": 1.0, "gain_error_pct": 0.5, "nonlinearity_pct": 0.02, "supply_ua": 15.0,
                         "line_zero_v": 1.2, "line_v": 1.3} for voltage in (1.1, 1.125)}
    tables = {run: figures for run in weightbench.RUNS}
    _fake_run(tmp_path / "tt")
    data = {"window": [1.1, 1.125], "target_pct": 1.5}
    path = weightdoc.plot("sky130", data, {"tt": tables}, {"ss_cold_low": tables}, [1.0, 1.01, 0.99],
                          tmp_path / "tt", tmp_path / "doc" / "plot.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_plot_without_its_transfer_runs_fails(tmp_path):
    with pytest.raises(window.WindowError, match="ngspice wrote no"):
        weightdoc.plot("sky130", {"window": [1.1, 1.3], "target_pct": 1.5}, {}, {}, [1.0], tmp_path / "tt",
                       tmp_path / "plot.png")


CASES = ROOT / "tests" / "cases" / "weightdoc"


def _settle_case(name="settle.json"):
    return json.loads((CASES / name).read_text())


def test_settling_sets_the_extracted_time_before_the_schematic_one_and_gives_the_schematic_peak_alone():
    text = "\n".join(weightdoc._settling_section({"sky130": _settle_case()}))
    assert "| tt | 78.6 / 73.1 | 1.62 | 45.7 / 44.0 | 1.18 |" in text
    assert "| fs | 79.0 / 18.9 | 0.97 | 45.3 / 13.7 | 0.41 |" in text
    assert not any(peak in text for peak in ("1.74", "1.25", "1.03", "0.52"))
    assert "The spike on the extracted netlists is narrower than the bench's 1 ns step, so its height is not " \
           "given." in text


def test_the_extracted_peak_is_not_read():
    data = _settle_case()
    del data["extracted_corners"]["fs"]["peak_pct"]
    assert "| fs | 79.0 / 18.9 | 0.97 | 45.3 / 13.7 | 0.41 |" in "\n".join(weightdoc._settling_section({"sky130": data}))


def test_the_bench_steps_by_the_1_ns_the_settling_section_names():
    """The datasheet says the bench's step is 1 ns: the settling bench's tran line caps its step there."""
    (line,) = [line for line in weightbench.SETTLING.read_text().splitlines() if line.split()[:1] == ["tran"]]
    assert line.split()[4] == "1n"


def test_settling_gives_the_later_peaks_of_the_extracted_netlists_from_least_to_greatest():
    text = "\n".join(weightdoc._settling_section({"sky130": _settle_case()}))
    assert "is 0.8 to 1.4 % after the up edge on SKY130 and 0.3 to 0.8 % after the down edge on SKY130" in text
    data = _settle_case()
    corners = data["extracted_corners"]
    corners["tt"]["later_peak_pct"], corners["fs"]["later_peak_pct"] = corners["fs"]["later_peak_pct"], \
        corners["tt"]["later_peak_pct"]
    assert "is 0.8 to 1.4 % after the up edge" in "\n".join(weightdoc._settling_section({"sky130": data}))


@pytest.mark.parametrize("later", [None, {"up": 1.0}, {"up": 1.0, "down": -0.1}, {"up": 1.0, "down": "0.5"}])
def test_an_extracted_corner_without_its_later_peaks_fails(later):
    data = _settle_case()
    data["extracted_corners"]["fs"]["later_peak_pct"] = later
    with pytest.raises(window.WindowError, match="at fs extracted gives no later_peak_pct of the"):
        weightdoc._settling_section({"sky130": data})


def test_settling_without_an_extracted_corner_fails_and_without_extraction_prints_the_schematic():
    data = _settle_case()
    data["extracted_corners"] = {}
    with pytest.raises(window.WindowError, match="holds no corner tt"):
        weightdoc._settling_section({"sky130": data})
    del data["extracted_corners"], data["extracted"]
    assert "| tt | 73.1 | 1.62 | 44.0 | 1.18 |" in "\n".join(weightdoc._settling_section({"sky130": data}))


def test_settling_of_a_kit_without_extraction_prints_the_schematic_figures():
    text = "\n".join(weightdoc._settling_section({"sg13g2": _settle_case("settle_sg13g2.json")}))
    assert "| tt | 76.7 | 1.51 | 45.7 | 1.09 |" in text
    assert "spike" not in text


@pytest.mark.parametrize("edge", ["up", "down"])
def test_settling_without_a_peak_fails(edge):
    data = _settle_case()
    del data["corners"]["fs"]["peak_pct"][edge]
    with pytest.raises(window.WindowError, match=f"build/sky130/settle.json at fs gives no peak_pct of "
                                                 f"the {edge} edge: run bodweigh settle again"):
        weightdoc._settling_section({"sky130": data})


def test_a_settling_record_from_before_the_peaks_fails():
    older = _settle_case("settle_sg13g2.json")
    del older["corners"]["tt"]["peak_pct"]
    with pytest.raises(window.WindowError, match="at tt gives no peak_pct of the up edge: run bodweigh settle again"):
        weightdoc._settling_section({"sg13g2": older})


@pytest.mark.parametrize("peak", ["1.2", None, -0.01, float("nan"), True])
def test_a_garbled_peak_fails(peak):
    data = _settle_case()
    data["corners"]["tt"]["peak_pct"]["down"] = peak
    with pytest.raises(window.WindowError, match="peak_pct of the down edge"):
        weightdoc._settling_section({"sky130": data})


def test_a_settling_time_that_is_missing_or_garbled_fails():
    data = _settle_case()
    del data["corners"]["tt"]["settle_up_ns"]
    with pytest.raises(window.WindowError, match="gives no settling time of the up edge"):
        weightdoc._settling_section({"sky130": data})
    data["corners"]["tt"] = "73.1"
    with pytest.raises(window.WindowError, match="gives no settling time of the up edge"):
        weightdoc._settling_section({"sky130": data})


@pytest.mark.parametrize("data", [[], {"kit": "sg13g2", "corners": {}}, {"kit": "sky130"},
                                  {"kit": "sky130", "corners": {}, "extracted_corners": []}])
def test_a_settling_record_of_another_shape_or_kit_fails(data):
    with pytest.raises(window.WindowError, match="build/sky130/settle.json is not the settling record of sky130"):
        weightdoc._settling_section({"sky130": data})


def test_a_missing_or_garbled_settle_json_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(window, "read", lambda build, kit: {})
    (tmp_path / "build" / "sky130").mkdir(parents=True)
    assert weightdoc.main(["doc"]) == 2
    said = capsys.readouterr().err
    assert said == "bodweigh.weightdoc: build/sky130/settle.json is missing: run bodweigh settle sky130 from the " \
                   "checkout's root\n"
    (tmp_path / "build" / "sky130" / "settle.json").write_text("{garbled")
    assert weightdoc.main(["doc"]) == 2
    assert "build/sky130/settle.json can't be read" in capsys.readouterr().err
    (tmp_path / "build" / "sky130" / "settle.json").write_text((CASES / "settle_sg13g2.json").read_text())
    assert weightdoc.main(["doc"]) == 2
    assert "build/sky130/settle.json is not the settling record of sky130" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


# unselected lines

def _probe_deck(probe, kit_name="sky130"):
    kit = kits.load(kit_name)
    ends = window.read(ROOT / "build" / kit_name, kit)["window"]
    return weightdoc.probe_deck(kit, kit.corner("tt"), ROOT / "build" / kit_name, ends, probe)


@pytest.mark.parametrize("probe", weightdoc.PROBES)
def test_probe_decks_keep_line_0_and_sweep_the_window(probe):
    text = _probe_deck(probe)
    assert text.count("dc vsweep -1.25 1.25 0.25 vo 1.1 1.6625 0.225") == 4
    assert "weight_s1.txt" not in text and text.rstrip().endswith(".endc\n.end")
    assert "wrdata lines_w1.txt v(vo) v(in1p) v(in1n) v(in2p) v(in2n) v(in3p) v(in3n)" in text
    driven = probe in ("ideal", "pmos")
    assert ("r2n in2n hold2n 1e12\n" in text) == driven and ("r2n in2n hold2n 1\n" in text) != driven
    assert ("ic3p vdd in3p dc 2.5u" in text) == (probe == "ideal")
    assert ("x3p in3p ref3p vdd vdd line_driver\nir3p ref3p 0 dc 2.5u" in text) == (probe == "pmos")
    assert ("crossing_driver_sky130.sp" in text) == (probe == "pmos")
    assert "ic0p vdd in0p dc 2.5u" in text and "r0p in0p hold0p 1e12" in text


def test_an_unknown_probe_or_a_bench_without_its_lines_fails(monkeypatch, tmp_path):
    with pytest.raises(window.WindowError, match="'nokit' is not a probe"):
        _probe_deck("nokit")
    deck = tmp_path / "weight_dc.sp"
    deck.write_text(weightbench.DECK.read_text().replace("r2n in2n hold2n 1\n", "r2n in2n hold2n 2\n"))
    monkeypatch.setattr(weightbench, "DECK", deck)
    monkeypatch.setattr(weightbench.deck, "__defaults__", (deck,))
    with pytest.raises(window.WindowError, match="holds 'r2n in2n hold2n 1' 0 times, not once"):
        _probe_deck("ideal")


def test_a_probe_without_its_netlists_fails(tmp_path):
    kit = kits.load("sky130")
    with pytest.raises(window.WindowError, match="bw_wcell.spice is missing, so the dc bench can't be set up"):
        weightdoc.probe_deck(kit, kit.corner("tt"), tmp_path, (1.1, 1.55), "held")


def test_only_a_kit_with_an_ngbehavior_line_has_a_run_without_it():
    sky130 = weightdoc.probe_kit(kits.load("sky130"), "no_hsa")
    assert "set ngbehavior=hsa" not in sky130.models["init"]
    assert "set ngbehavior=hsa" in kits.load("sky130").models["init"]
    assert weightdoc.probe_kit(kits.load("sg13g2"), "no_hsa") is None
    assert weightdoc.probe_kit(kits.load("sg13g2"), "ideal") == kits.load("sg13g2")


def _probe_run(folder, lines):
    _fake_run(folder, (1.1, 1.325, 1.55))
    rows = []
    for voltage in (1.1, 1.325, 1.55):
        for sweep in [index * 0.25 - 1.25 for index in range(11)]:
            rows.append(f"{sweep} {voltage} " + " ".join(str(value) for value in lines))
    (folder / "lines_w1.txt").write_text("sweep vo " + " ".join(weightdoc.UNSELECTED) + "\n" + "\n".join(rows) + "\n")
    return folder


@pytest.mark.parametrize("lines", [(2.31, 0.9, 0.9, 0.9, 0.9, 1.2), (1.2, 0.9, 0.9, 0.9, 0.9, 2.31)])
def test_the_highest_unselected_line_is_read_in_either_order(tmp_path, lines):
    found = weightdoc.read_probe(_probe_run(tmp_path / "ideal", lines), (1.1, 1.55))
    assert sorted(found) == [1.1, 1.325, 1.55]
    assert found[1.325]["unselected_v"] == pytest.approx(2.31)
    assert found[1.325]["output_ua"] == pytest.approx(5.0)
    assert found[1.325]["line_zero_v"] == pytest.approx(1.2)
    assert found[1.1]["gain_error_pct"]["w0.25"] == pytest.approx(0.0, abs=1e-9)


def test_a_probe_without_its_line_voltages_or_garbled_fails(tmp_path):
    folder = _probe_run(tmp_path / "held", (0.9,) * 6)
    text = (folder / "lines_w1.txt").read_text().split("\n")
    (folder / "lines_w1.txt").write_text("\n".join(text[:5] + [text[5] + " 0.9"] + text[6:]))
    with pytest.raises(window.WindowError, match="lines_w1.txt can't be read"):
        weightdoc.read_probe(folder, (1.1, 1.55))
    (folder / "lines_w1.txt").unlink()
    with pytest.raises(window.WindowError, match="ngspice wrote no .*lines_w1.txt"):
        weightdoc.read_probe(folder, (1.1, 1.55))
    with pytest.raises(window.WindowError, match="ngspice wrote no"):
        weightdoc.read_probe(tmp_path / "none", (1.1, 1.55))


def _probe_figures(unselected, output, error):
    return {voltage: {"gain_error_pct": {"w0.25": error - 0.01, "w1": error}, "output_ua": output,
                      "line_zero_v": 1.226, "unselected_v": unselected} for voltage in (1.1, 1.325, 1.55)}


def _probes():
    return {"sky130": {"held": _probe_figures(0.9, 2.5, 0.8016), "no_hsa": _probe_figures(0.9, 2.5, 0.8177),
                       "ideal": _probe_figures(2.3126, 9.9386, 1.1012), "pmos": _probe_figures(1.8, 2.5, 0.8019)}}


def test_the_unselected_lines_are_tabled_by_drive():
    text = "\n".join(weightdoc._unselected_section(_probes()))
    assert "| SKY130 | ideal 2.5 uA sources from VDD | 1.325 | 2.313 | 1.226 | 9.94 | 1.101 |" in text
    assert "| SKY130 | PMOS mirror line drivers at 2.5 uA | 1.550 | 1.800 | 1.226 | 2.50 | 0.802 |" in text
    assert "lift the unselected lines to 2.31 V, 0.51 V above VDD, and the PMOS drivers stop at 1.80 V" in text


def test_the_ngbehavior_figure_is_given_where_the_kit_has_the_line():
    text = "\n".join(weightdoc._setup_section(["sky130", "sg13g2"], _probes()))
    assert "reads 0.8177 % against 0.8016 % with it" in text
    assert "| SKY130 | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` | `{process}` | `{process}_mm` | " \
           "`set ngbehavior=hsa` |" in text
    assert "psp103.osdi" in text
    probes = _probes()
    del probes["sky130"]["no_hsa"]
    assert "ngbehavior=hsa` the" not in "\n".join(weightdoc._setup_section(["sky130"], probes))


def test_unselected_lines_on_ideal_sources_rise_past_vdd_and_a_pmos_driver_stops_at_it(tmp_path):
    kit = kits.load("sky130")
    ends = window.read(ROOT / "build" / "sky130", kit)["window"]
    found = weightdoc.probe(kit, ROOT / "build" / "sky130", ends, tmp_path)
    assert set(found) == set(weightdoc.PROBES)
    for voltage in found["held"]:
        assert found["held"][voltage]["output_ua"] == pytest.approx(2.5, abs=0.01)
        assert found["pmos"][voltage]["unselected_v"] <= 1.8 + 1e-3
        assert found["pmos"][voltage]["output_ua"] == pytest.approx(2.5, abs=0.01)
        assert found["ideal"][voltage]["unselected_v"] > 1.8 + 0.3
        assert found["ideal"][voltage]["output_ua"] > 3 * 2.5


# gain by weight

def _gain_tables(gain=1.0, runs=weightdoc.GAIN_RUNS):
    figures = {voltage: {"gain": gain, "gain_error_pct": abs(gain - 1) * 100} for voltage in (1.1, 1.55)}
    return {run: figures for run, _ in runs}


def test_the_gain_of_every_weight_is_tabled_at_both_ends():
    windows = {"sky130": {"window": [1.1, 1.55]}}
    text = "\n".join(weightdoc._gain_section(windows, {"sky130": {"tt": _gain_tables(0.9903648)}}))
    assert "| corner | output (V) | 1/4 | 1/2 | 1 | 2 | 1 on line 1 | 1 on line 2 | 1 on line 3 |" in text
    assert "| tt | 1.550 | " + " | ".join(["0.99036 (0.9635)"] * 7) + " |" in text


@pytest.mark.parametrize("order", [("fs", "tt"), ("tt", "fs")])
def test_the_gain_table_follows_the_corners_of_the_window(order):
    windows = {"sky130": {"window": [1.1, 1.55], "corners": {"tt": {}, "fs": {}}}}
    runs = {corner: _gain_tables(gain) for corner, gain in zip(order, (0.99, 0.98))}
    text = "\n".join(weightdoc._gain_section(windows, {"sky130": runs}))
    assert text.index("| tt | 1.100 |") < text.index("| fs | 1.100 |")


def test_a_gain_table_without_a_run_or_an_end_fails():
    windows = {"sky130": {"window": [1.1, 1.55]}}
    with pytest.raises(window.WindowError, match="the dc run of sky130 at fs holds no run s3"):
        weightdoc._gain_section(windows, {"sky130": {"fs": _gain_tables(runs=weightdoc.GAIN_RUNS[:-1])}})
    with pytest.raises(window.WindowError, match="swept no output voltage of 1.2 V"):
        weightdoc._gain_section({"sky130": {"window": [1.1, 1.2]}}, {"sky130": {"tt": _gain_tables()}})


def _away(tmp_path, data=None):
    folder = tmp_path / "build" / "sg13g2" / "va"
    folder.mkdir(parents=True)
    (folder / "away.json").write_text(json.dumps(data) if data is not None else (CASES / "away.json").read_text())
    return tmp_path / "build"


def test_the_views_say_the_model_holds_at_tt_only(tmp_path):
    text = "\n".join(weightdoc._views_section({"sg13g2": weightdoc.read_away("sg13g2", _away(tmp_path))}))
    assert "holds at tt only" in text and "`build/KIT/va/away.json`" in text
    assert "| SG13G2 | ss_hot_low | +13.8 to +14.9 | +0.309 |" in text
    assert "| SG13G2 | ff_hot_low | +18.3 to +19.3 | -0.092 |" in text
    assert "| SG13G2 |" not in "\n".join(weightdoc._views_section({}))


def test_a_missing_or_garbled_record_of_the_model_away_from_tt_fails(tmp_path):
    with pytest.raises(window.WindowError, match="away.json is missing: run bodweigh vamodel sg13g2 --compare"):
        weightdoc.read_away("sg13g2", tmp_path / "build")
    build = _away(tmp_path)
    (build / "sg13g2" / "va" / "away.json").write_text("{garbled")
    with pytest.raises(window.WindowError, match="can't be read as JSON"):
        weightdoc.read_away("sg13g2", build)


@pytest.mark.parametrize("change, said", [
    (lambda data: data.pop("fs"), "does not give the model at ss_hot_low"),
    (lambda data: data.update(tt=data["fs"]), "does not give the model at ss_hot_low"),
    (lambda data: data["sf"].update(bandwidth_pct=[3.9, 2.6]), "gives no bandwidth range and gain at sf"),
    (lambda data: data["sf"].update(bandwidth_pct=[2.6]), "gives no bandwidth range and gain at sf"),
    (lambda data: data["sf"].update(gain_pct="0.1"), "gives no bandwidth range and gain at sf"),
    (lambda data: data.update(sf=[]), "gives no bandwidth range and gain at sf"),
])
def test_a_record_of_the_model_away_from_tt_of_another_shape_fails(tmp_path, change, said):
    data = json.loads((CASES / "away.json").read_text())
    change(data)
    with pytest.raises(window.WindowError, match=said):
        weightdoc.read_away("sg13g2", _away(tmp_path, data))


@pytest.mark.parametrize("stop, status", [(KeyboardInterrupt(), 130), ("SIGTERM", 143), ("SIGHUP", 129)])
def test_a_stop_ends_with_its_status_and_writes_no_datasheet(tmp_path, monkeypatch, capsys, stop, status):
    from bodweigh import spice

    def stopped(argv):
        raise stop if isinstance(stop, BaseException) else spice.Stopped(stop)

    monkeypatch.setattr(weightdoc, "_main", stopped)
    try:
        assert weightdoc.main([str(tmp_path / "doc")]) == status
    finally:
        # the stop marks every later run of this process as stopped until a step starts again
        spice.start()
    assert "the datasheet was left as it was" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_help_is_printed_and_writes_no_datasheet(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert weightdoc.main(["--help"]) == 0
    assert "folder of bw_weight.md" in capsys.readouterr().out
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("argv, said", [
    ([""], "the folder of the datasheet is named by an empty string"),
    (["doc", "other"], "unrecognized arguments: other"),
    (["--out", "doc"], "unrecognized arguments: --out"),
])
def test_a_bad_argument_is_refused_before_any_run(tmp_path, monkeypatch, capsys, argv, said):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(window, "read", lambda *arguments: pytest.fail("the datasheet read its inputs"))
    assert weightdoc.main(argv) == 2
    errors = capsys.readouterr().err
    assert errors.count("\n") == 1 and said in errors
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("target, said", [
    ("plain_file", "folder plain_file is not a folder"),
    ("markdown_folder", "can't take markdown_folder/bw_weight.md: it is a folder, not a file"),
    ("plot_folder", "can't take plot_folder/bw_weight_sg13g2.png: it is a folder, not a file"),
])
def test_a_folder_that_cannot_take_the_datasheet_is_refused_before_any_run(tmp_path, monkeypatch, capsys, target,
                                                                          said):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(window, "read", lambda *arguments: pytest.fail("the datasheet read its inputs"))
    if target == "plain_file":
        (tmp_path / target).write_text("a file\n")
    elif target == "markdown_folder":
        (tmp_path / target / "bw_weight.md").mkdir(parents=True)
    else:
        (tmp_path / target / "bw_weight_sg13g2.png").mkdir(parents=True)
    assert weightdoc.main([target]) == 2
    errors = capsys.readouterr().err
    assert errors.count("\n") == 1 and said in errors, errors
