import numpy as np
import pytest

from bodweigh import cli, fit, spice
from bodweigh import kit as kits


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def typical(request, tmp_path_factory):
    kit = kits.load(request.param)
    folder = tmp_path_factory.mktemp(f"fit_{kit.name}")
    corner = kit.corner("tt")
    fits = fit.fit_corner(kit, corner, folder)
    gates, drains, currents = fit.read_sweeps(kit, folder)
    return kit, corner, fits, gates, drains, currents, folder


def test_beta_against_two_points(typical):
    """Two points near the top of the window, in strong inversion. There I_D = beta/2 x^2 / (1 + theta x) with x the
    overdrive, so the slope of sqrt(I_D) squared gives 2 beta (1 + theta x/2)^2 / (1 + theta x)^3. The drain term is
    taken out by hand from two drain voltages."""
    kit, corner, fits, gates, drains, currents, _ = typical
    position = kit.fit["lengths"].index(1.0)
    values = fits["nmos"]["1"]["curve"]
    data = currents["nmos"][0, position]
    top = values["window_vgs"][1]
    second = int(np.argmin(np.abs(gates - top)))
    first = int(np.argmin(np.abs(gates - (top - 0.1))))

    near, far = (int(np.argmin(np.abs(drains - volts))) for volts in (0.4 * corner["vdd"], 0.7 * corner["vdd"]))
    current_near, current_far = data[near, second], data[far, second]
    drain_term = (current_far - current_near) / (current_near * drains[far] - current_far * drains[near])
    reference = int(np.argmin(np.abs(drains - corner["vdd"] / 2)))
    bare = data[reference, [first, second]] / (1 + drain_term * drains[reference])
    hand = 2 * ((np.sqrt(bare[1]) - np.sqrt(bare[0])) / (gates[second] - gates[first])) ** 2

    overdrive = (gates[first] + gates[second]) / 2 - values["vth"]
    degraded = values["theta"] * overdrive
    effective = values["beta"] * (1 + degraded / 2) ** 2 / (1 + degraded) ** 3
    assert effective == pytest.approx(hand, rel=0.15)


def test_threshold_against_ngspice(typical, tmp_path):
    kit, corner, fits, *_ = typical
    values = fits["nmos"]["1"]["curve"]
    gate = round(sum(values["window_vgs"]) / 2, 3)
    model = kit.model("nmos")
    probe = f"@m.x1.m{model}[vth]" if kit.name == "sky130" else f"@n.x1.n{model}[vth]"
    deck = [f"* threshold of {model}", f".lib {fit.model_library(kit)} {kit.models['section'].format(process='tt')}",
            f".temp {corner['temp']}", f"vg g 0 {gate}", f"vd d 0 {corner['vdd'] / 2}",
            f"x1 d g 0 0 {model} w={kit.fit['width']:g}{kit.size_unit} l=1{kit.size_unit}",
            ".control", "op", f"print {probe}", ".endc", ".end"]
    output = spice.run(kit, tmp_path, "vth.sp", "\n".join(deck) + "\n")
    printed = [line for line in output.split("\n") if "[vth]" in line and "=" in line]
    assert printed, output[-1000:]
    own = float(printed[0].split("=")[1])
    assert values["vth"] == pytest.approx(own, rel=0.3)


def test_fits_are_sane(typical):
    kit, corner, fits, *_ = typical
    for device in fit.DEVICES:
        for part in ("hand", "curve"):
            betas = [(values if part == "hand" else values["curve"])["beta"] for values in fits[device].values()]
            assert all(first > second for first, second in zip(betas, betas[1:]))
        for values in fits[device].values():
            assert 0 < values["vth"] < corner["vdd"]
            assert values["curve"]["gamma"] > 0
            assert values["curve"]["residual"] < 0.05


def _sweep(gates, drains, shape):
    shifts = [0.2 * (np.sqrt(0.8 + bias) - np.sqrt(0.8)) for bias in fit.BODY_BIASES]
    return np.array([[[shape(gate - shift, drain) for gate in gates] for drain in drains] for shift in shifts])


GATES = np.round(np.arange(0, 121) * 0.01, 6)
DRAINS = np.round(np.arange(1, 25) * 0.05, 6)


def test_known_device_is_recovered():
    thermal = fit.thermal_voltage(27)
    currents = _sweep(GATES, DRAINS, lambda gate, drain: fit.ekv(gate, 200e-6, 0.4, 1.3, thermal, 0.2) * (1 + 0.1 * drain))
    values = fit.fit_device(currents, GATES, DRAINS, 1.2, 2.0, 1.0, 27)["curve"]
    assert values["beta"] == pytest.approx(200e-6, rel=0.01)
    assert values["vth"] == pytest.approx(0.4, abs=2e-3)
    assert values["n"] == pytest.approx(1.3, rel=0.01)
    assert values["theta"] == pytest.approx(0.2, rel=0.05)
    assert values["lambda_a"] == pytest.approx(0.1, rel=0.01)
    assert values["gamma"] == pytest.approx(0.2, rel=0.02)
    assert values["phi"] == pytest.approx(0.8, rel=0.05)


@pytest.mark.parametrize("shape", [
    lambda gate, drain: 1e-6,
    lambda gate, drain: 1e-6 * (2 - gate),
    lambda gate, drain: float("nan"),
    lambda gate, drain: 0.0,
])
def test_unfittable_sweep_is_refused(shape):
    with pytest.raises(fit.FitError):
        fit.fit_device(_sweep(GATES, DRAINS, shape), GATES, DRAINS, 1.2, 2.0, 1.0)


def test_nokit_fits_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["fit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def _kit_copy(tmp_path, old, new):
    text = (kits.KIT_FOLDER / "sg13g2.toml").read_text()
    assert old in text
    (tmp_path / "sg13g2.toml").write_text(text.replace(old, new))
    return kits.load("sg13g2", folder=tmp_path)


def test_missing_model_file(tmp_path):
    kit = _kit_copy(tmp_path, "cornerMOSlv.lib", "cornerMOSnone.lib")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "fit.json").write_text("{}")
    with pytest.raises(fit.FitError, match="model file .* is missing"):
        fit.fit_kit(kit, tmp_path / "build")
    assert (tmp_path / "build" / "fit.json").read_text() == "{}"


def test_failed_ngspice_run(tmp_path):
    kit = _kit_copy(tmp_path, 'model = "sg13_lv_nmos"', 'model = "nokit_nmos"')
    with pytest.raises(fit.FitError, match="ngspice failed"):
        fit.fit_kit(kit, tmp_path / "build")
    assert not (tmp_path / "build" / "fit.json").exists()


def test_unreadable_sweep_file(tmp_path):
    kit = kits.load("sg13g2")
    for index in range(len(fit.BODY_BIASES)):
        (tmp_path / f"sweep{index}.txt").write_text("v(d) i(vn0)\n0.1 garbage\n")
    with pytest.raises(fit.FitError):
        fit.read_sweeps(kit, tmp_path)


SQUARE_LAW_CURRENTS = (0.625e-6, 2.5e-6, 5e-6)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("corner_name", ["tt", "ss_hot_low"])
def test_square_law_by_hand_against_ngspice(name, corner_name, tmp_path):
    """A deck of its own sweeps a W = 2 um, L = 1 um device at V_DS = vdd/2. At the V_GS that carries each current there,
    the table's beta and V_Th in the plain square law must give that current within 10 %."""
    from bench_deck import ROOT

    kit = kits.load(name)
    corner = kit.corner(corner_name)
    fits = fit.read(ROOT / "build" / name, kit)["corners"][corner_name]["devices"]
    vdd = corner["vdd"]
    deck = [f"* square law of {name}", f".lib {fit.model_library(kit)} {kit.models['section'].format(process=corner['process'])}",
            f".temp {corner['temp']}", "vg g 0 0", f"vdn dn 0 {vdd / 2}", f"vdp dp 0 {-vdd / 2}", "egp gp 0 g 0 -1",
            f"xn dn g 0 0 {kit.model('nmos')} w=2{kit.size_unit} l=1{kit.size_unit}",
            f"xp dp gp 0 0 {kit.model('pmos')} w=2{kit.size_unit} l=1{kit.size_unit}",
            ".control", f"dc vg 0 {vdd} 0.002", "set wr_singlescale", "wrdata square.txt -i(vdn) i(vdp)", ".endc", ".end"]
    spice.run(kit, tmp_path, "square.sp", "\n".join(deck) + "\n")
    rows = np.loadtxt(tmp_path / "square.txt")
    for column, device in ((1, "nmos"), (2, "pmos")):
        values = fits[device]["1"]
        for current in SQUARE_LAW_CURRENTS:
            gate = np.interp(np.log(current), np.log(np.abs(rows[:, column])), rows[:, 0])
            hand = values["beta"] / 2 * (gate - values["vth"]) ** 2
            assert hand == pytest.approx(current, rel=0.10), f"{device} at {current * 1e6:g} uA"
