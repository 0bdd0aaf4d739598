import json

import pytest

from bench_deck import ROOT
from bodweigh import kit as kits
from bodweigh import weightbench, weightdoc, window

CORNERS = ("cold", "tt", "hot")


def _errors(saturation, vdd=1.8, passing=0.7, failing=40.0):
    """Made-up worst gain errors of one corner that meet the target from its saturation voltage up."""
    count = round((vdd - 0.05 - 0.2) / 0.025)
    voltages = [round(0.2 + index * 0.025, 4) for index in range(count + 1)]
    return {voltage: passing if voltage >= saturation - 1e-9 else failing for voltage in voltages}


def _tables(errors, vdd):
    figures = {voltage: {"gain": 1.0, "gain_error_pct": value, "nonlinearity_pct": 0.02, "supply_ua": 15.0,
                         "line_zero_v": vdd - 0.6, "line_v": vdd - 0.5} for voltage, value in errors.items()}
    return {run: figures for run in weightbench.RUNS}


@pytest.mark.parametrize("saturations", [{"cold": 0.95, "tt": 0.9, "hot": 0.875},
                                         {"cold": 0.875, "tt": 0.9, "hot": 0.95}])
def test_window_starts_where_the_last_corner_saturates(saturations):
    errors = {name: _errors(voltage) for name, voltage in saturations.items()}
    assert window.pick(errors, CORNERS) == (0.95, 1.75)

    # a window 25 mV lower fails
    value, corner, voltage = window.worst(errors, CORNERS, 0.95 - 0.025)
    assert value > window.TARGET
    assert corner == max(saturations, key=saturations.get)
    assert voltage == 0.925


def test_window_skips_a_failing_point_inside_it():
    errors = {name: _errors(0.9) for name in CORNERS}
    errors["tt"][1.0] = 1.6
    assert window.pick(errors, CORNERS) == (1.025, 1.75)


@pytest.mark.parametrize("failing, picked", [(1.3, (1.325, 1.75)), (1.35, (0.9, 1.325)), (1.325, (0.9, 1.3))])
def test_the_wider_of_two_windows_wins_and_the_lower_of_two_alike(failing, picked):
    errors = {name: _errors(0.9) for name in CORNERS}
    errors["hot"][failing] = 1.6
    assert window.pick(errors, CORNERS) == picked


@pytest.mark.parametrize("high, picked", [(1.2, (1.0, 1.2)), (1.175, None)])
def test_a_window_of_the_least_width_passes_and_one_step_less_fails(high, picked):
    errors = {name: {voltage: (0.7 if 1.0 - 1e-9 <= voltage <= high + 1e-9 else 1.6) for voltage in _errors(0.9)}
              for name in CORNERS}
    if picked:
        assert window.pick(errors, CORNERS) == picked
    else:
        with pytest.raises(window.WindowError, match="no 0.2 V output window meets 1.5 %"):
            window.pick(errors, CORNERS)


def test_missing_corner_is_named():
    errors = {name: _errors(0.9) for name in ("cold", "tt")}
    with pytest.raises(window.WindowError, match="corner hot has no gain errors"):
        window.pick(errors, CORNERS)


def test_no_passing_window_names_the_best():
    errors = {name: _errors(0.9) for name in CORNERS}
    errors["cold"] = {voltage: 1.55 + abs(voltage - 1.3) for voltage in errors["cold"]}
    with pytest.raises(window.WindowError, match="the best of them, 1.200 to 1.400 V, reaches 1.65 % at cold"):
        window.pick(errors, CORNERS)


def test_window_must_fit_under_every_supply():
    errors = {"tt": _errors(0.9), "hot": _errors(0.9, vdd=1.08)}
    with pytest.raises(window.WindowError, match="from 0.900 V .* runs past the sweep of hot, which ends at 1.025 V"):
        window.pick(errors, ("tt", "hot"))


def test_garbled_errors_fail():
    errors = {name: _errors(0.9) for name in CORNERS}
    errors["tt"][1.0] = float("nan")
    with pytest.raises(window.WindowError, match="corner tt has a gain error of nan at 1 V"):
        window.pick(errors, CORNERS)


@pytest.fixture
def written(tmp_path):
    kit = kits.load("sky130")
    tables = {corner["name"]: _tables(_errors(0.9 + 0.025 * index, corner["vdd"]), corner["vdd"])
              for index, corner in enumerate(kit.corners)}
    data = window.summarize(kit, tables)
    window.write(data, tmp_path)
    return kit, data, tmp_path


def test_window_file_reads_back(written):
    kit, data, folder = written
    assert window.read(folder, kit) == data
    assert data["window"] == [1.05, 1.575]
    assert data["corners"]["tt"]["low"]["line_headroom_v"] == pytest.approx(0.5)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(kit="sg13g2"), "was measured for kit 'sg13g2', not 'sky130'"),
    (lambda data: data.update(window=[1.05, 1.2]), "does not rise by 0.2 V"),
    (lambda data: data.update(window=[1.25, 1.05]), "does not rise by 0.2 V"),
    (lambda data: data.update(window=[0.9, 1.1]), "but its gain errors give 1.05 to 1.575 V"),
    (lambda data: data.update(window=["1.05", 1.25]), "not a pair of finite numbers"),
    (lambda data: data["corners"].pop("ss_cold_low"), "has no corner ss_cold_low"),
    (lambda data: data["corners"]["tt"]["high"].pop("supply_ua"), "corner tt supply_ua at the high end is None"),
    (lambda data: data["corners"]["tt"]["worst_error_pct"].update({"1.1": "x"}), "gain error of 'x' at 1.1 V"),
])
def test_wrong_window_file_fails(written, change, message):
    kit, data, folder = written
    change(data)
    (folder / "window.json").write_text(json.dumps(data))
    with pytest.raises(window.WindowError, match=message):
        window.read(folder, kit)


def test_missing_or_garbled_window_file_fails(written):
    kit, _, folder = written
    (folder / "window.json").write_text('{"kit": "sky130", "window": [')
    with pytest.raises(window.WindowError, match="window.json can't be read"):
        window.read(folder, kit)
    (folder / "window.json").unlink()
    with pytest.raises(window.WindowError, match="window.json is missing"):
        window.read(folder, kit)


def test_datasheet_refuses_a_wrong_window(written, tmp_path):
    _, data, _ = written
    assert "| SKY130 | 1.050 to 1.575 |" in weightdoc.write({"sky130": data}, tmp_path / "doc").read_text()
    data["corners"].pop("tt")
    with pytest.raises(window.WindowError, match="the window of sky130 has no corner tt"):
        weightdoc.write({"sky130": data}, tmp_path / "doc")


def test_bench_window_meets_the_target_at_its_low_end(tmp_path):
    kit = kits.load("sg13g2")
    tables = weightbench.run(kit, kit.corner("tt"), ROOT / "build" / kit.name, tmp_path)
    low, high = window.pick({"tt": window.corner_errors(tables)}, ("tt",))
    for run in window.WEIGHT_RUNS + window.SELECT_RUNS:
        assert weightbench.at(tables[run], low)["gain_error_pct"] <= 1.5
    assert max(weightbench.at(tables[run], low - 0.025)["gain_error_pct"] for run in weightbench.RUNS) > 1.5
    assert high <= kit.corner("tt")["vdd"] - 0.05 + 1e-9
