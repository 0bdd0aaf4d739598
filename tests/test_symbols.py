import os
import re
import shutil
import subprocess

import pytest

from bench_deck import HANG_SECONDS, ROOT
from bodweigh import cells, cli, netlist, sizing, symbols
from bodweigh import kit as kits

BUILD = ROOT / "build"
FOLDER = ROOT / "symbols"
KITS = ("sky130", "sg13g2")
CELLS = {"bw_weight": "weight", "bw_wcell": "wcell", "bw_mux4": "mux4", "bw_mirror": "mirror", "bw_invamp": "invamp"}
OUTPUTS = {"bw_weight": ("OUTP", "OUTN"), "bw_wcell": ("OUTP", "OUTN"), "bw_mux4": ("INP", "INN"),
           "bw_mirror": ("IOUT",), "bw_invamp": ("VOUT",)}
LOGIC = ("S0", "S1", "W0", "W1", "VIN")
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*\bname=(\S+)", re.M)
# lines in xschem's log that say a symbol was not read whole
REFUSALS = ("not found", "malformed", "SKIP RECORD", "missing fields", "IS MISSING", "no type attribute",
            "missing all or name")


class NetlistError(Exception):
    pass


def _subckt(kit_name, cell):
    kit = kits.load(kit_name)
    block = cells.BLOCKS[CELLS[cell]].describe(sizing.read_all(BUILD / kit_name, kit)["blocks"])
    line = next(line for line in netlist.subcircuit(kit, block).splitlines() if line.startswith(".subckt "))
    return line.split()[2:]


def _netlisted(folder, cell, tmp_path):
    """The nets of the instance line that xschem writes for a schematic holding one instance of folder's symbol,
    with an iopin named after each of the symbol's own pins on its end."""
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not installed on this machine, so the symbols can't be netlisted")
    symbol = folder / f"{cell}.sym"
    text = symbol.read_text(errors="replace") if symbol.is_file() else ""

    # a missing or garbled symbol still gets its schematic, so that xschem itself says what it can't read
    placed = [f"C {{{cell}.sym}} 0 0 0 0 {{name=x1}}"]
    for index, (left, top, right, bottom, name) in enumerate(PIN.findall(text)):
        x, y = (float(left) + float(right)) / 2, (float(top) + float(bottom)) / 2
        placed.append(f"C {{iopin.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab={name}}}")
    work = tmp_path / cell
    (work / "out").mkdir(parents=True)
    (work / "top.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                                  + "\n".join(placed) + "\n")
    (work / "xschemrc").write_text(f"set XSCHEM_LIBRARY_PATH {{}}\nappend XSCHEM_LIBRARY_PATH :{folder.resolve()}\n"
                                   "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n")

    # xschem makes ~/.xschem on its first run, so it gets a home of its own, and no display
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment["HOME"] = str(work)
    run = subprocess.run([xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(work / "xschemrc"),
                          "-o", str(work / "out"), "-N", "top.spice", str(work / "top.sch")],
                         cwd=work, env=environment, capture_output=True, text=True, errors="replace", timeout=HANG_SECONDS)
    log = run.stdout + run.stderr
    refused = [line for line in log.splitlines() if any(word in line for word in REFUSALS)]
    if run.returncode or refused:
        raise NetlistError(f"xschem exited with {run.returncode} on {symbol}: "
                           + "; ".join(refused or log.splitlines()[-3:]))
    spice = (work / "out" / "top.spice").read_text()
    if re.search(rf"(?mi)^\.subckt\s+{cell}\b", spice):
        raise NetlistError(f"xschem's netlist of {symbol} defines a subcircuit {cell} of its own")
    instances = [line.split() for line in spice.splitlines() if line.startswith("x1 ")]
    if len(instances) != 1 or instances[0][-1] != cell:
        raise NetlistError(f"xschem's netlist of {symbol} holds no one instance of {cell}")
    return instances[0][1:-1]


def _disagreements(folder, cell, tmp_path):
    nets = _netlisted(folder, cell, tmp_path)
    wanted = {kit: _subckt(kit, cell) for kit in KITS}
    return [f"{kit}: {' '.join(nets)} against .subckt {cell} {' '.join(ports)}" for kit, ports in wanted.items()
            if nets != ports]


def test_the_committed_symbols_are_the_generated_ones():
    made = symbols.texts(BUILD)
    assert sorted(path.name for path in FOLDER.glob("*.sym")) == sorted(made)
    for name, text in made.items():
        assert (FOLDER / name).read_text() == text, f"symbols/{name} is not what bodweigh symbols writes now"


def test_the_command_writes_the_committed_symbols(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["symbols", "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith("bw_")
    for path in tmp_path.glob("*.sym"):
        assert path.read_text() == (FOLDER / path.name).read_text()
    assert len(list(tmp_path.glob("*.sym"))) == len(CELLS)


def test_every_symbol_says_it_is_generated():
    for cell in CELLS:
        assert "written by bodweigh symbols" in (FOLDER / f"{cell}.sym").read_text()


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_the_pins_sit_on_the_grid_by_their_role(cell):
    text = (FOLDER / f"{cell}.sym").read_text()
    pins = {name: ((float(left) + float(right)) / 2, (float(top) + float(bottom)) / 2)
            for left, top, right, bottom, name in PIN.findall(text)}
    assert all(x % 10 == 0 and y % 10 == 0 for x, y in pins.values())
    lowest, highest = min(y for _, y in pins.values()), max(y for _, y in pins.values())
    sides = {"left": [], "right": []}
    for name, (x, y) in pins.items():
        if name == "VDD":
            assert x == 0 and y == lowest
        elif name == "VSS":
            assert x == 0 and y == highest
        else:
            assert (x > 0) == (name in OUTPUTS[cell]), f"{name} of {cell} is on the wrong side"
            sides["right" if x > 0 else "left"].append(y)
    for rows in sides.values():
        assert [later - earlier for earlier, later in zip(rows, rows[1:])] == [20] * (len(rows) - 1)
    directions = dict(re.findall(r"\{name=(\S+) dir=(\S+)\}", text))
    assert all(directions[name] == "in" for name in pins if name in LOGIC)
    assert all(directions[name] == "inout" for name in pins if name not in LOGIC and name != "VOUT")


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_xschem_netlists_the_ports_in_the_order_of_both_kits(cell, tmp_path):
    assert _disagreements(FOLDER, cell, tmp_path) == []


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_two_swapped_pins_disagree(cell, tmp_path):
    folder = tmp_path / "symbols"
    folder.mkdir()
    text = (FOLDER / f"{cell}.sym").read_text()
    names = re.findall(r"\{name=(\S+) dir=", text)
    trade = {names[0]: names[-1], names[-1]: names[0]}
    swapped = re.sub(r"\{name=(\S+) dir=", lambda found: f"{{name={trade.get(found[1], found[1])} dir=", text)
    (folder / f"{cell}.sym").write_text(swapped)
    assert _disagreements(folder, cell, tmp_path) != []


def test_a_subcircuit_symbol_without_a_schematic_is_refused(tmp_path):
    folder = tmp_path / "symbols"
    folder.mkdir()
    text = (FOLDER / "bw_mirror.sym").read_text().replace("K {type=primitive", "K {type=subcircuit")
    (folder / "bw_mirror.sym").write_text(text)
    with pytest.raises(NetlistError, match="defines a subcircuit bw_mirror of its own"):
        _netlisted(folder, "bw_mirror", tmp_path)


def test_a_missing_symbol_fails(tmp_path):
    folder = tmp_path / "symbols"
    folder.mkdir()
    with pytest.raises(NetlistError, match="not found|IS MISSING"):
        _disagreements(folder, "bw_weight", tmp_path)


@pytest.mark.parametrize("cut", [0.3, 0.6, 0.97])
def test_a_garbled_symbol_fails(cut, tmp_path):
    folder = tmp_path / "symbols"
    folder.mkdir()
    text = (FOLDER / "bw_weight.sym").read_text()
    (folder / "bw_weight.sym").write_text(text[:int(len(text) * cut)])
    with pytest.raises(NetlistError):
        _disagreements(folder, "bw_weight", tmp_path)


def test_a_symbol_of_other_bytes_fails(tmp_path):
    folder = tmp_path / "symbols"
    folder.mkdir()
    (folder / "bw_mirror.sym").write_bytes(bytes(range(256)))
    with pytest.raises(NetlistError):
        _disagreements(folder, "bw_mirror", tmp_path)


def test_ports_that_differ_between_kits_stop_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    described = cells.mirror
    calls = []

    def mirror(sizes):
        block = described(sizes)
        calls.append(block.cell)
        if len(calls) == 2:
            block.ports = block.ports[1:] + block.ports[:1]
        return block

    monkeypatch.setattr(cells, "mirror", mirror)
    assert cli.main(["symbols", "--out", str(tmp_path)]) == 2
    said = capsys.readouterr().err
    assert "bw_mirror has the ports IIN IOUT VSS on sky130" in said and "one symbol can't serve both kits" in said
    assert list(tmp_path.iterdir()) == []
