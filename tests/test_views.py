import importlib.util
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LEF = ROOT / "build" / "lef"
SYMBOLS = ROOT / "xschem"
CELLS = ["hoatwin_core", "hoatwin_buffer", "hoatwin_esd"]
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lef = load(ROOT / "layout" / "lef.py", "lef")
symbols = load(SYMBOLS / "symbols.py", "symbols")


def subcircuit_ports(cell):
    found = []
    for path in sorted((ROOT / "ip").glob("*.spice")):
        for line in path.read_text().splitlines():
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
                found.append([field for field in fields[2:] if "=" not in field])
    if len(found) != 1:
        raise ValueError(f"{cell} is defined {len(found)} times in ip/")
    return found[0]


def symbol_pins(text):
    pins = re.findall(r"^B 5 [^{]*\{([^}]*)\}", text, re.MULTILINE)
    if not pins:
        raise ValueError("the symbol has no pin")
    attributes = [dict(item.split("=", 1) for item in pin.split()) for pin in pins]
    return [(pin["name"], pin["dir"]) for pin in attributes]


def lef_pins(text):
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.MULTILINE | re.DOTALL):
        direction = re.search(r"DIRECTION (\w+) ;", body)
        pins[name] = direction.group(1) if direction else None
    if not pins:
        raise ValueError("the lef has no pin")
    return pins


def disagreements(ports, symbol, abstract):
    found = []
    if [name for name, _ in symbol] != ports:
        found.append(f"symbol pins {[name for name, _ in symbol]} against ports {ports}")
    if set(abstract) != set(ports):
        found.append(f"lef pins {sorted(abstract)} against ports {sorted(ports)}")
    for name, direction in symbol:
        if name in abstract and symbols.XSCHEM_DIRECTION[abstract[name]] != direction:
            found.append(f"{name} is {direction} on the symbol and {abstract[name]} in the lef")
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_ports_symbol_and_lef_agree(cell):
    path = LEF / f"{cell}.lef"
    assert path.exists(), f"{path} is missing: run make layout"
    symbol = symbol_pins((SYMBOLS / f"{cell}.sym").read_text())
    assert disagreements(subcircuit_ports(cell), symbol, lef_pins(path.read_text())) == []


@pytest.mark.parametrize("cell", CELLS)
def test_committed_symbol_is_the_generated_one(cell):
    assert (SYMBOLS / f"{cell}.sym").read_text() == symbols.symbol(cell, symbols.PINS[cell])


def test_a_swapped_or_missing_pin_is_reported():
    ports = ["rfin", "vdd", "gnd"]
    symbol = [("rfin", "inout"), ("vdd", "inout"), ("gnd", "inout")]
    abstract = {"rfin": "INOUT", "vdd": "INOUT", "gnd": "INOUT"}
    assert disagreements(ports, symbol, abstract) == []
    assert disagreements(ports, [symbol[1], symbol[0], symbol[2]], abstract)
    assert disagreements(ports, symbol, {"rfin": "INOUT", "vdd": "INOUT"})
    assert disagreements(ports, symbol, {**abstract, "rfin": "INPUT"})


def test_garbled_views_fail():
    with pytest.raises(ValueError):
        symbol_pins("v {xschem version=3.4.7 file_version=1.2}\nG {}\n")
    with pytest.raises(ValueError):
        lef_pins("MACRO x\n  CLASS BLOCK ;\nEND x\n")
    with pytest.raises(ValueError):
        subcircuit_ports("no_such_cell")


def covered(rectangles, x, y):
    return any(x1 < x < x2 and y1 < y < y2 for x1, y1, x2, y2 in rectangles)


def run_probe(case, folder):
    if shutil.which(KLAYOUT_PYTHON) is None:
        pytest.fail(f"{KLAYOUT_PYTHON}, the python with klayout, is not there")
    out = folder / f"{case}.lef"
    done = subprocess.run([KLAYOUT_PYTHON, str(CASES / "lef_cell.py"), case, str(out)],
                          capture_output=True, text=True, timeout=120)
    return done, out


def test_writer_known_pins_and_obstructions(tmp_path):
    done, out = run_probe("known", tmp_path)
    assert done.returncode == 0, done.stderr
    abstract = json.loads(done.stdout)
    assert abstract["box"] == [0, 0, 20000, 10000]
    assert sorted(abstract["pins"]) == ["a", "b"]
    assert abstract["pins"]["b"] == [[[10000, 6000, 14000, 10000]]]

    # pin a is its 4 by 4 um box and the subcell's 3 by 2 um stack, 1 by 2 um of them shared
    (pin,) = abstract["pins"]["a"]
    assert sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in pin) == 20_000_000
    assert covered(pin, 5000, 2000) and covered(pin, 1000, 3500)
    assert not covered(pin, 5000, 500)
    obstructions = abstract["obstructions"]
    assert sorted(obstructions) == ["Metal1", "Metal2", "TopMetal1", "TopMetal2"]
    assert obstructions["Metal1"] == [[500, 7000, 6000, 7500]]
    assert obstructions["TopMetal1"] == [[3000, 1000, 6000, 3000]]
    assert obstructions["TopMetal2"] == [[10000, 0, 14000, 4000]]

    # the l of metal2, 8 by 1 um and 1 by 3 um
    assert sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in obstructions["Metal2"]) == 11_000_000
    assert covered(obstructions["Metal2"], 8500, 8500) and not covered(obstructions["Metal2"], 7500, 8500)
    text = out.read_text()
    assert "  CLASS BLOCK ;\n" in text
    assert "  SIZE 20 BY 10 ;\n" in text
    assert "        RECT 10 6 14 10 ;\n" in text
    assert "      RECT 0.5 7 6 7.5 ;\n" in text
    assert lef_pins(text) == {"a": "INOUT", "b": "INOUT"}


def test_writer_missing_label_drops_the_pin_and_is_caught(tmp_path):
    done, out = run_probe("missing", tmp_path)
    assert done.returncode == 0, done.stderr
    abstract = json.loads(done.stdout)
    assert "b" not in abstract["pins"]
    assert [10000, 6000, 14000, 10000] in abstract["obstructions"]["TopMetal2"]
    symbol = [("a", "inout"), ("b", "inout")]
    assert disagreements(["a", "b"], symbol, lef_pins(out.read_text()))


@pytest.mark.parametrize("case, message", [("unlabelled", "no TopMetal2 pin label"),
                                           ("stray", "label c at 7000,9000 is on no TopMetal2 shape"),
                                           ("shared", "labels a and d share one TopMetal2 shape")])
def test_writer_refuses_bad_labels(tmp_path, case, message):
    done, out = run_probe(case, tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()


def test_directions_and_uses():
    assert lef.direction("hoatwin_core", "rfin") == "INPUT"
    assert lef.direction("hoatwin_core", "rfout") == "OUTPUT"
    assert lef.direction("hoatwin_buffer", "rfout") == "INPUT"
    assert lef.direction("hoatwin_esd", "rfin") == "INOUT"
    assert lef.direction("hoatwin_core", "tank") == "INOUT"
    assert (lef.use("vdd"), lef.use("gnd"), lef.use("en")) == ("POWER", "GROUND", "SIGNAL")


def test_lef_text_places_an_offset_cell_at_its_origin():
    cell = {"name": "probe", "dbu": 0.001, "box": (-5000, 2000, 15000, 12000),
            "pins": {"vdd": [[(-5000, 2000, -1000, 4000)]]}, "obstructions": {"Metal1": [(0, 3000, 1000, 3500)]}}
    text = lef.lef_text(cell)
    assert "  ORIGIN 5 -2 ;\n" in text
    assert "  SIZE 20 BY 10 ;\n" in text
    assert "    USE POWER ;\n" in text
    assert "        RECT -5 2 -1 4 ;\n" in text
    assert text.rstrip().endswith("END LIBRARY")
