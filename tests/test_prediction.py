import pytest

from bench_deck import ROOT, run_bench
from bodweigh import figures
from bodweigh import kit as kits
from bodweigh import predict

KITS = ("sky130", "sg13g2")
CASES = [(name, corner["name"]) for name in KITS for corner in kits.load(name).corners]
LIMIT_PCT = 5.0
REPORT = []


@pytest.mark.parametrize("name, corner", CASES)
def test_mirror_prediction_against_ngspice(name, corner, tmp_path):
    kit = kits.load(name)
    folder = ROOT / "build" / name
    if not (folder / "fit.json").is_file():
        pytest.fail(f"{folder / 'fit.json'} is missing: run make first")
    predicted = predict.gain(kit, "mirror", corner, folder)
    output = run_bench(kit, kit.corner(corner), "benches/mirror_dc.sp", [folder / "spice" / "bw_mirror.spice"], tmp_path)
    measured = figures.printed_value(output, "gain")
    error = figures.model_error_pct(measured, predicted)
    REPORT.append(f"mirror {name:7s} {corner:13s} predicted {predicted:.4f} schematic {measured:.4f} error {error:.2f} %")
    assert error <= LIMIT_PCT
