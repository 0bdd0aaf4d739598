import shutil

import pytest

from bodweigh import cli
from bodweigh import kit as kits


def test_sg13g2_loads():
    kit = kits.load("sg13g2")
    assert kit.rule("poly_space") == 0.18
    assert kit.rule_name("poly_space") == "Gat.b"
    assert kit.layer("poly") == (5, 0)
    assert kit.model("nmos") == "sg13_lv_nmos"
    assert kit.local is None


def test_sky130_loads():
    kit = kits.load("sky130")
    assert kit.rule("poly_space") == 0.21
    assert kit.rule_name("poly_space") == "poly.2"
    assert kit.layer("poly") == (66, 20)
    assert kit.model("nmos") == "sky130_fd_pr__nfet_01v8"


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.load("nokit")


def test_unknown_kit_builds_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["build", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_missing_kit_file(tmp_path):
    with pytest.raises(kits.KitError, match="unknown kit 'sky130'"):
        kits.load("sky130", folder=tmp_path)


def test_garbled_kit_file(tmp_path):
    (tmp_path / "sky130.toml").write_text("name = \"sky130\"\n[rules\npoly_space = \n")
    with pytest.raises(kits.KitError, match="can't be read"):
        kits.load("sky130", folder=tmp_path)


def _copy_without(tmp_path, line_start, name="sky130"):
    text = (kits.KIT_FOLDER / f"{name}.toml").read_text()
    kept = [line for line in text.split("\n") if not line.startswith(line_start)]
    (tmp_path / f"{name}.toml").write_text("\n".join(kept))


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("role", ["poly_space", "via1_size", "latchup_tap_distance"])
def test_missing_rule_is_named(tmp_path, name, role):
    _copy_without(tmp_path, role, name)
    with pytest.raises(kits.KitError, match=f"no rule {role}"):
        kits.load(name, folder=tmp_path)


def test_missing_direct_contact_rule_is_named(tmp_path):
    _copy_without(tmp_path, "met1_contact_enclosure_end", "sg13g2")
    with pytest.raises(kits.KitError, match="no rule met1_contact_enclosure_end"):
        kits.load("sg13g2", folder=tmp_path)


def test_bad_rule_value(tmp_path):
    text = (kits.KIT_FOLDER / "sky130.toml").read_text().replace('poly_space = ["poly.2", 0.21]', 'poly_space = ["poly.2", -0.21]')
    (tmp_path / "sky130.toml").write_text(text)
    with pytest.raises(kits.KitError, match="rule poly_space must be"):
        kits.load("sky130", folder=tmp_path)


def test_missing_layer(tmp_path):
    _copy_without(tmp_path, "met2_pin")
    with pytest.raises(kits.KitError, match="layer met2_pin"):
        kits.load("sky130", folder=tmp_path)


def test_kit_named_for_another_file(tmp_path):
    shutil.copy(kits.KIT_FOLDER / "sky130.toml", tmp_path / "nokit.toml")
    with pytest.raises(kits.KitError, match="names itself 'sky130'"):
        kits.load("nokit", folder=tmp_path)


def test_kit_file_that_is_a_folder(tmp_path):
    (tmp_path / "sky130.toml").mkdir()
    with pytest.raises(kits.KitError, match="sky130.toml is not a file"):
        kits.load("sky130", folder=tmp_path)


def test_rule_past_float_range(tmp_path):
    text = (kits.KIT_FOLDER / "sky130.toml").read_text().replace('poly_space = ["poly.2", 0.21]',
                                                                 f'poly_space = ["poly.2", 1{"0" * 400}]')
    (tmp_path / "sky130.toml").write_text(text)
    with pytest.raises(kits.KitError, match="poly_space"):
        kits.load("sky130", folder=tmp_path)
