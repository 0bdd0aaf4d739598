import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def pytest_terminal_summary(terminalreporter):
    import test_prediction

    if test_prediction.REPORT:
        terminalreporter.section("predicted gains against ngspice on the schematic netlists")
        for line in sorted(test_prediction.REPORT):
            terminalreporter.line(line)
