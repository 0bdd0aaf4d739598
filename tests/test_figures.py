import pytest

from bodweigh import figures


def test_model_error_magnitude():
    assert figures.model_error_pct(2.1, 2.0) == pytest.approx(5.0)
    assert figures.model_error_pct(1.9, 2.0) == pytest.approx(5.0)


def test_model_error_just_past_the_limit_both_senses():
    assert figures.model_error_pct(2.1002, 2.0) > 5
    assert figures.model_error_pct(1.8998, 2.0) > 5
    assert figures.model_error_pct(2.0998, 2.0) < 5


def test_model_error_refuses_a_zero_prediction():
    with pytest.raises(figures.FigureError):
        figures.model_error_pct(2.0, 0.0)


def test_printed_value():
    assert figures.printed_value("Circuit: x\ngain = 2.0087677214e+00\n", "gain") == pytest.approx(2.0087677214)


@pytest.mark.parametrize("text", ["", "gain = abc\n", "gain = nan\n", "gain = 2.0\ngain = 2.5\n", "again = 2.0\n"])
def test_printed_value_refuses(text):
    with pytest.raises(figures.FigureError):
        figures.printed_value(text, "gain")


def test_post_fails_without_a_log(tmp_path, capsys):
    assert figures.main(["--kit", "sky130", "--block", "mirror", "--corner", "tt", "--run", str(tmp_path)]) == 2
    assert capsys.readouterr().out == ""


def test_post_fails_without_a_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    (tmp_path / "run.log").write_text("gain = 2.0\n")
    assert figures.main(["--kit", "sky130", "--block", "mirror", "--run", str(tmp_path)]) == 2
    assert capsys.readouterr().out == ""


SWEEP = [0.005 * step for step in range(200)]
LINE = [1.5 - 0.9 * volts for volts in SWEEP]


def test_range_slope():
    assert figures.range_slope(SWEEP, LINE, 0.3, 0.6) == pytest.approx(-0.9)


@pytest.mark.parametrize("low, high", [(0.6, 0.3), (0.4, 0.4), (0.3, 0.315), (float("nan"), 0.6)])
def test_range_slope_refuses_an_empty_or_reversed_range(low, high):
    with pytest.raises(figures.FigureError):
        figures.range_slope(SWEEP, LINE, low, high)


def test_read_columns(tmp_path):
    (tmp_path / "good.txt").write_text("v-sweep v(vout)\n0.0 1.5\n0.005 1.49\n")
    assert figures.read_columns(tmp_path / "good.txt") == ([0.0, 0.005], [1.5, 1.49])
    (tmp_path / "bad.txt").write_text("v-sweep v(vout)\n0.0 1.5\n0.005 oops\n")
    with pytest.raises(figures.FigureError):
        figures.read_columns(tmp_path / "bad.txt")
    with pytest.raises(figures.FigureError):
        figures.read_columns(tmp_path / "none.txt")
