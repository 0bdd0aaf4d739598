import pytest

from bodweigh import weightdoc, window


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
