import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hoatwin import linearity, model
from ngspice_runs import CASES

CORE = CASES / "model_core.spice"


# core netlist

def test_core_parts_are_grouped_by_nets():
    core = model.parse_core(CORE.read_text())
    assert len(core["mims"]) == 10
    assert ("iref", "base", "1u", "7.6u") in [(a, b, w, l) for _, a, b, w, l in core["resistors"]]
    assert ("erefa", "gnd", "2u", "2.09u") in [(a, b, w, l) for _, a, b, w, l in core["resistors"]]
    assert ("s1", "vb2", "0.5u", "68u") in [(a, b, w, l) for _, a, b, w, l in core["resistors"]]
    assert len(core["wires"]) == 5
    assert model.mim_sizes(core)[0] == ("19.41u", "19.41u")


def test_float_ties_are_not_resistors():
    core = model.parse_core(CORE.read_text())
    assert all(first != "net_2" for _, first, _, _, _ in core["resistors"])


@pytest.mark.parametrize("change, message", [
    (("rfin tank gate emit coll", "tank rfin gate emit coll"), "has ports"),
    (("X17 mid base emit gnd npn13g2 nx=4", "X17 mid base emit gnd pnpMPA a=1"), "no part for pnpmpa"),
    (("Cw0 base emit 4.7e-14", "Cw0 base emit"), "unparsed capacitor"),
    (("Cw0 base emit 4.7e-14", "Cw0 base emit 4.7x"), "unparsed value"),
    (("Rfloat0 net_2 0 1e15", "R1 net_2 0 10"), "unparsed line"),
    ((".subckt hoatwin_core", ".subckt other_core"), "no subcircuit hoatwin_core"),
])
def test_garbled_core_fails(change, message):
    text = CORE.read_text().replace(*change)
    with pytest.raises(model.ModelError, match=message):
        model.parse_core(text)


def test_mims_sum_per_branch():
    core = model.parse_core(CORE.read_text())
    values = {size: 1e-12 * (index + 1) for index, size in enumerate(model.mim_sizes(core))}
    branches = model.mim_branches(core, values)
    assert branches["cdec"] == pytest.approx(2 * values[("66.6u", "66.6u")])
    assert branches["cbe"] == pytest.approx(values[("9.99u", "9.99u")])
    assert branches["cg"] == pytest.approx(values[("34.65u", "34.65u")])


def test_mim_on_an_unknown_branch_fails():
    core = model.parse_core(CORE.read_text().replace("X9 vb2 gnd cap_cmim", "X9 vb2 coll cap_cmim"))
    values = {size: 1e-12 for size in model.mim_sizes(core)}
    with pytest.raises(model.ModelError, match="no mim between vb2 and coll"):
        model.mim_branches(core, values)


def test_missing_mim_branch_fails():
    core = model.parse_core(CORE.read_text().replace("X9 vb2 gnd cap_cmim l=40.8u w=40.8u\n", ""))
    values = {size: 1e-12 for size in model.mim_sizes(core)}
    with pytest.raises(model.ModelError, match="no mim for cvb2"):
        model.mim_branches(core, values)


# resistor network

def test_reduction_of_series_and_parallel_paths():
    branches = [("vdd", "a", 1 / 100.0), ("a", "vb2", 1 / 200.0), ("a", "vb2", 1 / 600.0),
                ("vb2", "gnd", 1 / 1000.0), ("iref", "t", 1 / 50.0), ("t", "bref", 1 / 70.0),
                ("x", "y", 1.0)]
    reduced = model.reduce_network(branches, {"vdd", "vb2", "gnd", "iref"})
    resistance = {tuple(sorted(pair)): 1 / value for pair, value in reduced.items() if abs(value) > 1e-12}
    assert resistance == pytest.approx({("vb2", "vdd"): 250.0, ("gnd", "vb2"): 1000.0})


RESISTORS = {("rppd", "1u", "7.6u"): 2000.0, ("rppd", "2u", "2.1u"): 300.0, ("rsil", "2u", "2.09u"): 12.0,
             ("rhigh", "0.5u", "68u"): 2e5}


def switch_values(core, top, bottom):
    """On-resistances of the divider's top and bottom switch copies."""
    values = {}
    for model_name, size in model.switch_sizes(core):
        values[(model_name, size)] = top if model_name == "sg13_hv_pmos" else bottom
    return values


def test_conducting_switches_follow_en():
    core = model.parse_core(CORE.read_text())

    # the inverter's pmos and the mirror clamp are off with en high, the inverter's nmos is on
    assert sorted((name, drain, source) for name, drain, source, _ in core["switches"]) == [
        ("sg13_hv_nmos", "dbot", "gnd"), ("sg13_hv_nmos", "net_9", "gnd"), ("sg13_hv_pmos", "dtop", "vdd")]
    assert len(model.switch_sizes(core)) == 3


def test_switch_on_a_stray_gate_fails():
    text = CORE.read_text().replace("X24 iref net_9 gnd", "X24 iref base gnd")
    with pytest.raises(model.ModelError, match="gate on base"):
        model.parse_core(text)


def test_resistor_branches_of_the_core():
    core = model.parse_core(CORE.read_text())
    switches = {key: 50.0 for key in model.switch_sizes(core)}
    resistances = model.resistor_branches(core, RESISTORS, switches)

    # 600 ohm and a 50 ohm switch from vdd, 300 ohm and a 50 ohm switch to gnd, each beside 200 kohm
    assert resistances == pytest.approx({"rfeed": 2000.0, "rtop": 1 / (1 / 650.0 + 1 / 4e5),
                                         "rbottom": 1 / (1 / 350.0 + 1 / 2e5)})


def test_switch_copy_sets_its_end_of_the_divider():
    core = model.parse_core(CORE.read_text())
    for top, bottom in ((20.0, 80.0), (80.0, 20.0)):
        resistances = model.resistor_branches(core, RESISTORS, switch_values(core, top, bottom))
        assert resistances["rtop"] == pytest.approx(1 / (1 / (600.0 + top) + 1 / 4e5))
        assert resistances["rbottom"] == pytest.approx(1 / (1 / (300.0 + bottom) + 1 / 2e5))


def test_resistor_the_model_lacks_fails():
    core = model.parse_core(CORE.read_text().replace("X16 erefa gnd gnd rsil", "X16 emit gnd gnd rsil"))
    switches = {key: 50.0 for key in model.switch_sizes(core)}
    with pytest.raises(model.ModelError, match="between emit and gnd"):
        model.resistor_branches(core, RESISTORS, switches)


# wiring

def test_wiring_goes_to_its_branch_or_to_gnd():
    parameters = model.wire_parameters(model.parse_core(CORE.read_text()))
    assert parameters["cw_base_emit"] == pytest.approx(4.7e-14)
    assert parameters["cw_base"] == pytest.approx(1.1e-13 + 2.0e-15)
    assert parameters["cw_coll"] == pytest.approx(7.6e-16)
    assert parameters["cw_notch"] == pytest.approx(7.6e-16)
    assert sum(parameters.values()) == pytest.approx(4.7e-14 + 1.1e-13 + 2 * 7.6e-16 + 2.0e-15)


# hybrid-pi

def unit_admittance(omega, rb, re, gpi, cpi, cmu, gm, go, ccs):
    intrinsic = np.array([[gpi + 1j * omega * (cpi + cmu), -1j * omega * cmu],
                          [gm - 1j * omega * cmu, go + 1j * omega * (cmu + ccs)]])
    z = np.linalg.inv(intrinsic) + np.array([[rb + re, re], [re, re]])
    return np.linalg.inv(z)


def test_hybrid_pi_elements_come_back():
    known = dict(gpi=1.1e-5, cpi=14e-15, cmu=7.8e-15, gm=8.95e-3, go=4e-6, ccs=2.8e-15)
    omega = 2 * math.pi * 2.44e9
    y = unit_admittance(omega, 25.5, 7.1, **known)
    found = model.hybrid_pi(y, omega, 25.5, 7.1)
    assert found == pytest.approx(known, rel=1e-9)


def test_unit_elements_average_both_centres():
    known = dict(gpi=1.1e-5, cpi=14e-15, cmu=7.8e-15, gm=8.95e-3, go=4e-6, ccs=2.8e-15)
    frequency = np.array([0.1e9, 2.44e9, 5.25e9])
    y = np.array([unit_admittance(2 * math.pi * f, 25.5, 7.1, **known) for f in frequency])
    assert model.unit_elements(frequency, y, 25.5, 7.1, "unit") == pytest.approx(known, rel=1e-9)


def test_a_unit_with_negative_capacitance_fails():
    frequency = np.array([2.44e9, 5.25e9])
    y = np.array([unit_admittance(2 * math.pi * f, 25.5, 7.1, 1e-5, 14e-15, -1e-15, 9e-3, 4e-6, 3e-15)
                  for f in frequency])
    with pytest.raises(model.ModelError, match="cmu of the unit"):
        model.unit_elements(frequency, y, 25.5, 7.1, "unit")


def test_cubic_follows_the_dc_law():
    values = {"q1_units": 20.0, "q2_units": 10.0, "q1_gx": 0.05, "q2_gx": 0.05, "q1_gpi": 1e-5,
              "q2_gpi": 2e-5, "card_rbx": 7.0, "card_re": 7.0, "card_nf": 1.0, "card_xrb": 0.9,
              "card_xre": -0.42}
    frequency = np.array([2.44e9, 5.25e9])
    units = {name: np.array([unit_admittance(2 * math.pi * f, 27.0, 7.0, 1e-5, 14e-15, 8e-15, gm,
                                             4e-6, 3e-15) for f in frequency])
             for name, gm in (("q1", 9e-3), ("q2", 18e-3))}
    parameters = model.device_parameters(values, frequency, units, 27.0)
    thermal = model.BOLTZMANN * 300.15 / model.CHARGE
    assert parameters["g1"] == pytest.approx(0.18, rel=1e-6)
    assert parameters["g2"] == pytest.approx(0.18 / (2 * thermal), rel=1e-6)
    assert parameters["g3"] == pytest.approx(0.18 / (6 * thermal ** 2), rel=1e-6)
    assert parameters["xenv"] == pytest.approx(thermal ** 2 / 4, rel=1e-6)
    assert parameters["gm2"] == pytest.approx(0.18, rel=1e-6)
    assert parameters["rb1"] == pytest.approx(27.0 / 20, rel=1e-6)
    assert parameters["gpi1"] == pytest.approx(2e-4)


# simulation outputs

def test_printed_values_are_read_and_checked():
    log = "q1_units = 2.0000003933e+01\nother = 1\n"
    assert model.printed(log, ["q1_units"], "log") == {"q1_units": pytest.approx(20.0000003933)}
    with pytest.raises(model.ModelError, match="no value printed for q2_units"):
        model.printed(log, ["q2_units"], "log")
    with pytest.raises(model.ModelError, match="not a number"):
        model.printed("q1_units = abc\n", ["q1_units"], "log")
    with pytest.raises(model.ModelError, match="not finite"):
        model.printed("q1_units = nan\n", ["q1_units"], "log")


def test_mirror_file_is_checked(tmp_path):
    path = tmp_path / "mirror.txt"
    path.write_text(" 1.0000000000e+07  2.0000000000e+02  1.0000000000e+01\n")
    assert model.mirror_admittance(path) == pytest.approx(1 / (200 + 10j))
    path.write_text(" 2.0000000000e+07  2.0000000000e+02  1.0000000000e+01\n")
    with pytest.raises(model.ModelError, match="one point at"):
        model.mirror_admittance(path)
    path.write_text(" 1.0000000000e+07  2.0000000000e+02\n")
    with pytest.raises(model.rf.MeasurementError, match="columns"):
        model.mirror_admittance(path)
    with pytest.raises(model.rf.MeasurementError, match="missing"):
        model.mirror_admittance(tmp_path / "absent.txt")


def test_s21_of_a_matched_through_is_zero_db(tmp_path):
    path = tmp_path / "s21.txt"
    rows = [f" {f:.10e}  5.0000000000e-01  0.0000000000e+00" for f in (2.44e9, 5.25e9)]
    path.write_text("\n".join(rows) + "\n")
    assert model.centre_values(path) == pytest.approx({"2g44": 0.0, "5g25": 0.0}, abs=1e-12)


def test_s21_grid_without_a_centre_fails(tmp_path):
    path = tmp_path / "s21.txt"
    path.write_text(" 2.4400000000e+09  5.0000000000e-01  0.0000000000e+00\n"
                    " 5.2000000000e+09  5.0000000000e-01  0.0000000000e+00\n")
    with pytest.raises(model.rf.MeasurementError, match="no point at 5.25 GHz"):
        model.centre_values(path)


def test_unknown_parameter_is_not_written(tmp_path):
    with pytest.raises(model.ModelError, match="lacks: cmu3"):
        model.write_parameters(tmp_path / "card.spice", {"cmu3": 1.0}, "tt")


def test_failed_simulation_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "* failing\nv1 a 0 1\n.control\necho \"error: no operating point\"\nquit 1\n.endc\n.end\n"
    with pytest.raises(model.ModelError, match="ngspice failed"):
        model.run_ngspice(tmp_path, "failing", deck)


# verilog-a against the same equations in plain elements

PARAMETERS = {
    "cg": 1.81e-12, "ccouple": 3.31e-12, "cbe": 0.151e-12, "cp": 0.579e-12, "c1": 0.568e-12,
    "cout": 3.01e-12, "cdec": 40.1e-12, "cbypass": 22.1e-12, "cvb2": 5.01e-12,
    "rfeed": 2023.0, "rtop": 2145.0, "rbottom": 6740.0, "rmirror": 175.0, "lmirror": 0.295e-6,
    "rb1": 1.27, "re1": 0.357, "g1": 0.179, "g2": 3.40, "g3": 43.0, "gpi1": 2.2e-4,
    "cpi1": 280e-15, "cmu1": 155e-15, "go1": 1.7e-4, "ccs1": 55.8e-15,
    "rb2": 2.51, "re2": 0.713, "gm2": 0.174, "gpi2": 2.19e-4, "cpi2": 165e-15, "cmu2": 71.2e-15,
    "go2": 7.77e-5, "ccs2": 14.3e-15, "kenv": -300.0, "tenv": 1.3e-9, "xenv": 1.1e-4,
}
WIRES = (["rfin", "tank", "gate", "emit", "coll", "notch", "rfout", "vdd", "iref", "base", "mid", "vb2"]
         + [f"{a}_{b}" for a, b in model.WIRE_PAIRS])

REFERENCE = """.subckt reference rfin tank gate emit coll notch rfout vdd gnd iref en
ccg rfin tank {cg}
ccc gate base {ccouple}
ccbe base emit {cbe}
ccp coll vdd {cp}
cc1 notch vdd {c1}
ccout coll rfout {cout}
ccdec vdd gnd {cdec}
ccbyp iref gnd {cbypass}
ccvb2 vb2 gnd {cvb2}
rfeed iref base {rfeed}
rtop vdd vb2 {rtop}
rbot vb2 gnd {rbottom}
rmir iref loop {rmirror}
lmir loop gnd {lmirror}
rb1 base b1 {rb1}
re1 e1 emit {re1}
benv gnd env i = v(b1,e1)^2/1e-3/1e3
renv env gnd 1e3
cenv env gnd {tenv_capacitance}
bic1 mid e1 i = ({g1}*v(b1,e1) + {g2}*v(b1,e1)^2 + {g3}*v(b1,e1)^3)*exp({kenv}*(1e-3*v(env))^2/(abs(1e-3*v(env)) + {xenv}))
bib1 b1 e1 i = ({gpi1}/{g1})*({g1}*v(b1,e1) + {g2}*v(b1,e1)^2 + {g3}*v(b1,e1)^3)*exp({kenv}*(1e-3*v(env))^2/(abs(1e-3*v(env)) + {xenv}))
ggo1 mid e1 mid e1 {go1}
ccpi1 b1 e1 {cpi1}
ccmu1 b1 mid {cmu1}
cccs1 mid gnd {ccs1}
rb2 vb2 b2 {rb2}
re2 e2 mid {re2}
ggm2 coll e2 b2 e2 {gm2}
ggo2 coll e2 coll e2 {go2}
ggpi2 b2 e2 b2 e2 {gpi2}
ccpi2 b2 e2 {cpi2}
ccmu2 b2 coll {cmu2}
cccs2 coll gnd {ccs2}
{wires}
.ends reference
"""

# distinct loads, so a branch on the wrong port shows
LOADS = {"tank": 1e3, "gate": 2.2e3, "emit": 3.3, "coll": 150.0, "notch": 470.0, "rfout": 50.0,
         "vdd": 10.0, "iref": 5.1e3}

# ac drive behind some loads as well, so every block carries signal
DRIVES = {"gate": "0.7 30", "coll": "0.3 -60", "iref": "0.2"}

PORT_NODES = ("rfin", "tank", "gate", "emit", "coll", "notch", "rfout", "vdd", "iref")


def equivalence_deck(folder):
    parameters = dict(PARAMETERS)
    wires = []
    for index, name in enumerate(WIRES):
        value = (index + 1) * 1.3e-15
        parameters[f"cw_{name}"] = value
        nodes = name.split("_") if "_" in name else [name, "gnd"]
        wires.append(f"cw{index} {nodes[0]} {nodes[1]} {value}")
    model.write_parameters(folder / "model_parameters.spice", parameters, "test")
    reference = REFERENCE.format(wires="\n".join(wires), tenv_capacitance=parameters["tenv"] / 1e3, **parameters)

    lines = ["* model against plain elements", ".include model_parameters.spice", reference]
    for copy, cell in (("m", "hoatwin_core"), ("r", "reference")):
        ports = [f"{copy}_{node}" for node in model.PORTS]
        ports[model.PORTS.index("gnd")] = "0"
        lines.append(f"x{copy} {' '.join(ports)} {cell}")
        lines.append(f"ren_{copy} {copy}_en 0 1k")
        lines.append(f"vsource_{copy} {copy}_emf 0 dc 0 ac 1")
        lines.append(f"rsource_{copy} {copy}_emf {copy}_rfin 50")
        for node, load in LOADS.items():
            lines.append(f"rload_{copy}_{node} {copy}_{node} {copy}_{node}_drive {load}")
            lines.append(f"vdrive_{copy}_{node} {copy}_{node}_drive 0 dc 0 ac {DRIVES.get(node, 0)}")

        # dc through the cubic and the cascode
        lines.append(f"ibias_{copy} 0 {copy}_iref dc 60u")
        lines.append(f"vsupply_{copy} {copy}_supply 0 dc 0.3")
        lines.append(f"rsupply_{copy} {copy}_supply {copy}_vdd 20")
    probes = " ".join(f"v(m_{node}) v(r_{node})" for node in PORT_NODES)
    lines += [".control", f"pre_osdi {model.OSDI}", "op", f"print {probes}",
              "ac lin 3 0.01g 5.25g", f"wrdata ac.txt {probes}", ".endc", ".end", ""]
    return "\n".join(lines)


def test_model_matches_its_equations(tmp_path):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing, run make model")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = equivalence_deck(tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    log = model.run_ngspice(tmp_path, "equivalence", deck)

    names = [f"v({copy}_{node})" for node in PORT_NODES for copy in "mr"]
    values = model.printed(log, names, "equivalence.log")
    for node in PORT_NODES:
        assert values[f"v(m_{node})"] == pytest.approx(values[f"v(r_{node})"], rel=1e-6, abs=1e-12), node
    assert abs(values["v(m_iref)"]) > 1e-3

    table = np.loadtxt(tmp_path / "ac.txt")
    assert table.shape[0] >= 2 and table.shape[1] == 6 * len(PORT_NODES)
    for index, node in enumerate(PORT_NODES):
        modelled = table[:, 6 * index + 1] + 1j * table[:, 6 * index + 2]
        reference = table[:, 6 * index + 4] + 1j * table[:, 6 * index + 5]
        assert np.all(np.abs(reference) > 1e-6), node
        assert np.allclose(modelled, reference, rtol=1e-6, atol=1e-12), node


# envelope

def envelope_deck(folder, amplitude):
    """Q1's vbe driven by a 1 GHz sine through a huge ccouple, with no current in rb1 or re1."""
    parameters = dict(PARAMETERS, g1=1e-12, g2=0.0, g3=0.0, gpi1=0.0, cpi1=0.0, cmu1=0.0, ccouple=1e-6,
                      cbe=1e-18, kenv=0.0, tenv=1e-9)
    model.write_parameters(folder / "model_parameters.spice", parameters, "test")
    return "\n".join([
        "* envelope of a known sine", ".include model_parameters.spice",
        "xm 0 0 gate 0 0 0 0 0 0 0 0 hoatwin_core",
        f"vgate gate 0 dc 0 sin(0 {amplitude} 1g)",
        ".control", f"pre_osdi {model.OSDI}", "tran 1p 20n 0 5p",
        "let envelope = v(n.xm.ncore#env)*1e-3",
        "let settled = mean(envelope[length(envelope)-1000, length(envelope)-1])",
        "print settled", ".endc", ".end", ""])


@pytest.mark.parametrize("amplitude", [0.01, 0.02])
def test_envelope_settles_at_the_mean_square(tmp_path, amplitude):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing, run make model")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    log = model.run_ngspice(tmp_path, "envelope", envelope_deck(tmp_path, amplitude))
    settled = model.printed(log, ["settled"], "envelope.log")["settled"]
    assert settled == pytest.approx(amplitude ** 2 / 2, rel=0.02)


def synthetic_courses(kenv, tenv, xenv=1e-4):
    """Gain-change courses of a probe whose gain falls with the low-passed blocker power."""
    time = np.arange(0, 65e-9, 2e-12)
    ramp = np.minimum(time / 5e-9, 1.0)
    courses = {}
    for level in model.FIT_DBM:
        power = ramp ** 2 * 10 ** ((level + 10) / 10)
        envelope = np.zeros_like(power)
        for index in range(1, len(time)):
            step = (time[index] - time[index - 1]) / tenv
            envelope[index] = envelope[index - 1] + (power[index] - envelope[index - 1]) * (1 - math.exp(-step))
        gain = 18.0 + 0.3 * power + 60 * kenv * xenv * envelope
        emf = model.emf_amplitude(-40.0) * ramp * np.sin(2 * np.pi * 2.44e9 * time)
        out = emf * 10 ** (gain / 20) / 2
        course = linearity.gain_course(time, emf, out, 2.44e9, model.COURSE_CENTRES, model.COURSE_PERIODS,
                                       model.MAX_STEP)
        courses[level] = course - 18.0
    return courses


def test_fit_recovers_a_known_gain_and_corner():
    measured = synthetic_courses(-700.0, 4e-9)
    calls = []

    def simulate(points):
        calls.append(len(points))
        return [synthetic_courses(kenv, tenv) for kenv, tenv in points]

    kenv, tenv, misfit = model.fit_envelope(measured, simulate, 1e-4)
    assert kenv == pytest.approx(-700.0, rel=0.02)
    assert tenv == pytest.approx(4e-9, rel=0.05)
    assert misfit < 0.01
    assert calls[0] == 1 + len(model.ENVELOPE_SCAN)


def test_fit_tells_a_fast_envelope_from_a_slow_one():
    fast = synthetic_courses(-700.0, 1e-9)
    slow = synthetic_courses(-700.0, 10e-9)
    assert fast[-10][0] < slow[-10][0] - 0.05


@pytest.mark.parametrize("measured, simulated, message", [
    ({}, None, "no measured course"),
    ({-20: [0.0, float("nan")], -10: [0.0, 0.1]}, None, "not finite"),
    ({-20: [0.0, 0.1], -10: [0.0, 0.2]}, {-20: [0.0], -10: [0.0, 0.2]}, "in length"),
    ({-20: [0.0, 0.1], -10: [0.0, 0.2]}, {-20: [0.0, float("inf")], -10: [0.0, 0.2]}, "not finite"),
])
def test_garbled_envelope_input_fails(measured, simulated, message):
    with pytest.raises(model.ModelError, match=message):
        model.fit_envelope(measured, lambda points: [simulated for _ in points], 1e-4)


def test_envelope_needs_a_positive_knee():
    with pytest.raises(model.ModelError, match="xenv"):
        model.fit_envelope({-20: [0.0]}, lambda points: [], 0.0)


ESD_HEADER = """* tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option seed=1 noopiter
.temp 105
.param vdd=1.8
"""
ESD_NETLIST = """.subckt hoatwin_core rfin tank gate emit coll notch rfout vdd gnd iref
x1 base emit cap_cmim l=9.99u w=9.99u
.ends hoatwin_core
.subckt hoatwin_esd rfin vdd gnd
xd1 vdd rfin gnd diodevdd_2kv
cw0 rfin gnd 1.7788e-14
.ends hoatwin_esd
"""


def test_esd_cell_carries_the_diode_corner_and_temperature(tmp_path):
    (tmp_path / "header.spice").write_text(ESD_HEADER)
    (tmp_path / "cells.spice").write_text(ESD_NETLIST)
    model.write_esd_cell(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = (tmp_path / model.ESD_CELL).read_text().splitlines()
    assert lines[0].endswith("cornerDIO.lib dio_tt")
    assert lines[1] == ".temp 105"
    assert lines[2] == ".subckt hoatwin_esd rfin vdd gnd"
    assert lines[-1] == ".ends hoatwin_esd"
    assert not any("hoatwin_core" in line or "hbt_typ" in line for line in lines)


@pytest.mark.parametrize("header, netlist, message", [
    (ESD_HEADER.replace("cornerDIO", "cornerRES"), ESD_NETLIST, "cornerDIO.lib"),
    (ESD_HEADER.replace(".temp 105\n", ""), ESD_NETLIST, ".temp"),
    (ESD_HEADER, ESD_NETLIST.split(".subckt hoatwin_esd")[0], "no subcircuit hoatwin_esd"),
])
def test_esd_cell_without_its_parts_fails(tmp_path, header, netlist, message):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(netlist)
    with pytest.raises(model.ModelError, match=message):
        model.write_esd_cell(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_model_runs_need_the_esd_cell(tmp_path):
    with pytest.raises(model.ModelError, match="esd_cell.spice is missing"):
        model.model_settings(tmp_path)


def test_tone_decks_take_at_most_two_tones(tmp_path):
    with pytest.raises(model.ModelError, match="one or two tones, not 3"):
        model.tone_settings(tmp_path, "transistors", [(1e9, -40), (2e9, -40), (3e9, -40)], 100e-9, "h", "n")


def test_missing_probe_run_fails(tmp_path):
    with pytest.raises(model.linearity.MeasurementError, match="missing"):
        model.read_probe_course(tmp_path, "blocker_transistors_none")
