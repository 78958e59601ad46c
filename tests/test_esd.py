import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


esd_netlist = load_script("esd_netlist")


def device_lines(text):
    return sorted(line for line in text.splitlines() if line.startswith("xd"))


@pytest.mark.parametrize("case", ["esd_lvs.cir", "esd_lvs_swapped.cir"])
def test_diodes_are_written_in_the_kit_pin_order(case):
    devices = esd_netlist.lvs_devices((CASES / case).read_text())
    text = esd_netlist.netlist(devices, [("rfin", "gnd", 1e-15)], "test.gds")
    models = sorted(line.split()[-1] for line in device_lines(text))
    assert models == ["diodevdd_2kv", "diodevss_2kv"]
    for line in device_lines(text):
        assert line.split()[1:4] == ["vdd", "rfin", "gnd"]


def test_an_unknown_device_fails():
    with pytest.raises(ValueError, match="nmoscl_2"):
        esd_netlist.lvs_devices((CASES / "esd_lvs_clamp.cir").read_text())


def test_a_netlist_without_diodes_fails():
    with pytest.raises(ValueError, match="no esd diode"):
        esd_netlist.lvs_devices("* empty\n.SUBCKT hoatwin_esd gnd vdd rfin\n.ENDS\n")


def test_magic_capacitances_keep_their_unit():
    capacitors = esd_netlist.magic_capacitors((CASES / "esd_magic.spice").read_text())
    values = {(first, second): value for first, second, value in capacitors}
    assert values[("vdd", "rfin")] == pytest.approx(13.8359e-15)
    assert values[("rfin", "gnd")] == pytest.approx(17.788e-15)
    assert values[("vdd", "gnd")] == pytest.approx(33.0111e-15)


def test_capacitance_on_a_net_that_is_no_port_fails():
    with pytest.raises(ValueError, match="no port"):
        esd_netlist.magic_capacitors((CASES / "esd_magic_floating.spice").read_text())


def test_a_garbled_capacitance_fails():
    with pytest.raises(ValueError, match="capacitance"):
        esd_netlist.magic_capacitors((CASES / "esd_magic_garbled.spice").read_text())


def test_no_capacitance_fails():
    with pytest.raises(ValueError, match="no capacitance"):
        esd_netlist.magic_capacitors("* nothing\n.end\n")


def test_the_netlist_carries_every_capacitor():
    devices = esd_netlist.lvs_devices((CASES / "esd_lvs.cir").read_text())
    capacitors = esd_netlist.magic_capacitors((CASES / "esd_magic.spice").read_text())
    text = esd_netlist.netlist(devices, capacitors, "test.gds")
    values = [float(line.split()[3]) for line in text.splitlines() if line.startswith("cw")]
    assert sum(values) == pytest.approx(64.635e-15, rel=1e-4)
    assert text.splitlines()[2] == ".subckt hoatwin_esd rfin vdd gnd"


def test_instances_keep_the_schematic_names():
    devices = esd_netlist.lvs_devices((CASES / "esd_lvs.cir").read_text())
    text = esd_netlist.netlist(devices, [("rfin", "gnd", 1e-15)], "test.gds")
    names = {line.split()[-1]: line.split()[0] for line in device_lines(text)}
    assert names == {"diodevdd_2kv": "xdvdd", "diodevss_2kv": "xdvss"}
    repeated = esd_netlist.netlist(devices + devices, [("rfin", "gnd", 1e-15)], "test.gds")
    assert sorted(line.split()[0] for line in device_lines(repeated)) == [
        "xdvdd_1", "xdvdd_2", "xdvss_1", "xdvss_2"]
