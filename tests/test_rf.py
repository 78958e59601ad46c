import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

import ngspice_runs
from ngspice_runs import run_deck

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoatwin import rf  # noqa: E402

CASES = ROOT / "tests" / "cases"
Z0 = 50.0
T0 = 290.0
BOLTZMANN = 1.380649e-23
GRID = np.linspace(0.1e9, 20e9, 1991)
LOW_GRID = np.linspace(2.40e9, 2.48e9, 9)
HIGH_GRID = np.linspace(5.15e9, 5.35e9, 21)

# tee arms (port-1 series, port-2 series, shunt) and temperature in kelvin of each resistive deck
RESISTIVE = {
    "tee_forward": ((27.0, 82.0, 150.0), 378.15),
    "tee_reverse": ((82.0, 27.0, 150.0), 378.15),
    "divider_forward": ((68.0, 0.0, 33.0), 290.0),
    "divider_reverse": ((0.0, 68.0, 33.0), 290.0),
    "pad_cold": ((50 / 3, 50 / 3, 200 / 3), 233.15),
}


# closed forms

def tee_sparameters(series_1, series_2, shunt):
    z11, z22, z12 = series_1 + shunt, series_2 + shunt, shunt
    delta = (z11 + Z0) * (z22 + Z0) - z12 ** 2
    return np.array([
        [((z11 - Z0) * (z22 + Z0) - z12 ** 2) / delta, 2 * z12 * Z0 / delta],
        [2 * z12 * Z0 / delta, ((z11 + Z0) * (z22 - Z0) - z12 ** 2) / delta],
    ])


def tee_noise_factor(series_1, series_2, shunt, temperature):
    """F of a resistive tee at one temperature between a 50 ohm source at T0 and a noiseless 50 ohm load."""
    right = series_2 + Z0
    node = 1 / (1 / (Z0 + series_1) + 1 / shunt + 1 / right)
    to_output = Z0 / right
    gain = node / (Z0 + series_1) * to_output
    series_2_gain = Z0 / (1 / (1 / (Z0 + series_1) + 1 / shunt) + series_2 + Z0)
    shunt_gain = node * to_output
    excess = series_1 * gain ** 2 + series_2 * series_2_gain ** 2 + shunt_gain ** 2 / shunt
    return 1 + temperature * excess / (T0 * Z0 * gain ** 2)


def amplifier_sparameters(reverse=False):
    rin, rfeedback, gm, rout = 100.0, 1e3, 40e-3, 200.0
    y = np.array([[1 / rin + 1 / rfeedback, -1 / rfeedback],
                  [gm - 1 / rfeedback, 1 / rout + 1 / rfeedback]])
    if reverse:
        y = y[::-1, ::-1]
    identity = np.eye(2)
    return (identity - Z0 * y) @ np.linalg.inv(identity + Z0 * y)


def textbook_mu(s):
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def db(value):
    return 20 * math.log10(abs(value))


# running ngspice and the module

def run_module(*arguments, environment=None):
    return ngspice_runs.run_module("hoatwin.rf", *arguments, environment=environment)


def figures(*arguments, environment=None):
    return ngspice_runs.printed_figures("hoatwin.rf", *arguments, environment=environment)


def assert_fails(*arguments, message):
    done = run_module(*arguments)
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout


# synthetic inputs in the formats that the decks write

def write_port_files(folder, s, grid=GRID):
    columns = {
        "port1.txt": ((s[:, 0, 0] + 1) / 2, s[:, 1, 0] / 2),
        "port2.txt": (s[:, 0, 1] / 2, (s[:, 1, 1] + 1) / 2),
    }
    for name, (v1, v2) in columns.items():
        table = np.column_stack([grid, v1.real, v1.imag, grid, v2.real, v2.imag])
        np.savetxt(folder / name, table, fmt="% .10e")


def flat_sparameters(s11=0.1, s21=0.5, s12=0.5, s22=0.2, grid=GRID):
    s = np.empty((grid.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return s


def write_noise_raw(path, grid, inoise, generator_densities, plotname="Noise Spectral Density Curves"):
    onoise = np.sqrt(sum(density ** 2 for name, density in generator_densities.items() if "_rb" not in name))
    vectors = {"frequency": grid, "inoise_spectrum": inoise, **generator_densities, "onoise_spectrum": onoise}
    lines = ["Title: * synthetic", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {grid.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(vectors)]
    lines.append("Values:")
    for point in range(grid.size):
        values = [vector[point] for vector in vectors.values()]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def inoise_for_nf(nf_db):
    return np.sqrt((10 ** (np.asarray(nf_db) / 10) - 1) * 4 * BOLTZMANN * T0 * Z0)


def write_noise_files(folder, low_nf_db, high_nf_db):
    # the q1 total holds its rb part, which must not be counted twice
    for name, grid, nf_db in (("noise_low.raw", LOW_GRID, low_nf_db), ("noise_high.raw", HIGH_GRID, high_nf_db)):
        generators = {
            "onoise_r.xdut.xlg.rseries": np.full(grid.size, 3e-9),
            "onoise_q.xdut.xcore.xcascode.xq1_01.qnpn13g2": np.full(grid.size, 4e-9),
            "onoise_q.xdut.xcore.xcascode.xq1_01.qnpn13g2_rb": np.full(grid.size, 2e-9),
        }
        write_noise_raw(folder / name, grid, inoise_for_nf(nf_db), generators)


# resistive two-ports through ngspice

@pytest.mark.parametrize("deck", RESISTIVE)
def test_resistive_sparameters(deck, tmp_path):
    arms, _ = RESISTIVE[deck]
    network = rf.read_sparam(run_deck(f"{deck}.sp", tmp_path))
    expected = tee_sparameters(*arms)
    assert np.allclose(network.f, GRID, rtol=0, atol=1)
    assert np.allclose(network.s, expected[None], rtol=0, atol=1e-8)


@pytest.mark.parametrize("deck", RESISTIVE)
def test_resistive_figures(deck, tmp_path):
    arms, _ = RESISTIVE[deck]
    printed = figures("sparam", run_deck(f"{deck}.sp", tmp_path))
    s = tee_sparameters(*arms)
    assert printed["s21_2g44_db"] == pytest.approx(db(s[1, 0]), abs=1e-4)
    assert printed["s21_5g25_db"] == pytest.approx(db(s[1, 0]), abs=1e-4)
    for name in ("s11_low_band_db", "s11_high_band_db", "s11_worst_db"):
        if abs(s[0, 0]) < 1e-9:
            assert printed[name] < -120, name
        else:
            assert printed[name] == pytest.approx(db(s[0, 0]), abs=1e-4), name
    assert printed["notch_depth_db"] == pytest.approx(0, abs=1e-4)
    assert printed["mu_min"] == pytest.approx(textbook_mu(s), rel=1e-5)
    assert printed["mu_min_active"] == pytest.approx(textbook_mu(s), rel=1e-5)
    if abs(s[1, 1]) > 1e-6:
        assert printed["inv_s22_at_mu_min_active"] == pytest.approx(1 / abs(s[1, 1]), rel=1e-5)
    assert printed["s21_low_band_min_db"] == pytest.approx(db(s[1, 0]), abs=1e-4)
    assert printed["s21_high_band_min_db"] == pytest.approx(db(s[1, 0]), abs=1e-4)


@pytest.mark.parametrize("deck", RESISTIVE)
def test_resistive_noise_figure(deck, tmp_path):
    arms, temperature = RESISTIVE[deck]
    printed = figures("noise", run_deck(f"{deck}.sp", tmp_path))
    expected = 10 * math.log10(tee_noise_factor(*arms, temperature))
    for name in ("nf_low_band_db", "nf_high_band_db", "nf_2g44_db", "nf_5g25_db"):
        assert printed[name] == pytest.approx(expected, abs=1e-4), name
    assert printed["noise_share_2g44_other"] == pytest.approx(1)


def test_port_orders_differ(tmp_path):
    # the cases are asymmetric enough that swapped ports fail the closed forms
    for forward, reverse in (("tee_forward", "tee_reverse"), ("divider_forward", "divider_reverse")):
        s_forward = tee_sparameters(*RESISTIVE[forward][0])
        s_reverse = tee_sparameters(*RESISTIVE[reverse][0])
        assert abs(s_forward[0, 0] - s_forward[1, 1]) > 0.1
        assert np.allclose(s_reverse, s_forward[::-1, ::-1])
        ratio = tee_noise_factor(*RESISTIVE[forward][0], T0) / tee_noise_factor(*RESISTIVE[reverse][0], T0)
        assert abs(10 * math.log10(ratio)) > 0.1

    networks = {}
    for deck in ("tee_forward", "tee_reverse"):
        folder = tmp_path / deck
        folder.mkdir()
        networks[deck] = rf.read_sparam(run_deck(f"{deck}.sp", folder))
    assert np.allclose(networks["tee_reverse"].s, networks["tee_forward"].s[:, ::-1, ::-1], rtol=0, atol=1e-8)


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_gain_stage_sparameters(order, tmp_path):
    network = rf.read_sparam(run_deck(f"amplifier_{order}.sp", tmp_path))
    expected = amplifier_sparameters(reverse=order == "reverse")
    assert abs(expected[1, 0] - expected[0, 1]) > 0.5
    assert np.allclose(network.s, expected[None], rtol=0, atol=1e-8)
    printed = figures("sparam", tmp_path)
    assert printed["s21_2g44_db"] == pytest.approx(db(expected[1, 0]), abs=1e-4)
    assert printed["mu_min"] == pytest.approx(textbook_mu(expected), rel=1e-5)


def test_port_voltages_land_in_their_own_slots(tmp_path):
    s = flat_sparameters(s11=0.1 + 0.2j, s21=-0.3 + 0.4j, s12=0.05 - 0.01j, s22=-0.6 - 0.1j)
    write_port_files(tmp_path, s)
    network = rf.read_sparam(tmp_path)
    assert np.allclose(network.s, s, rtol=0, atol=1e-9)


def test_matched_pad_noise_figure(tmp_path):
    loss = 4.0
    temperature = 233.15
    assert tee_noise_factor(*RESISTIVE["pad_cold"][0], temperature) == pytest.approx(1 + (loss - 1) * temperature / T0)
    printed = figures("noise", run_deck("pad_cold.sp", tmp_path))
    expected = 10 * math.log10(1 + (loss - 1) * temperature / T0)
    assert printed["nf_low_band_db"] == pytest.approx(expected, abs=1e-4)
    assert printed["nf_high_band_db"] == pytest.approx(expected, abs=1e-4)


# lossless reciprocal two-ports

def test_series_capacitor_mu_is_one(tmp_path):
    network = rf.read_sparam(run_deck("series_cap.sp", tmp_path))
    impedance = 1 / (2j * math.pi * network.f * 1e-12)
    assert np.allclose(network.s[:, 0, 0], impedance / (impedance + 2 * Z0), rtol=0, atol=1e-8)
    assert np.allclose(network.s[:, 1, 0], 2 * Z0 / (impedance + 2 * Z0), rtol=0, atol=1e-8)
    assert np.allclose(rf.edwards_sinsky_mu(network.s), 1, rtol=0, atol=1e-6)
    printed = figures("sparam", tmp_path)
    assert printed["mu_min"] == pytest.approx(1, abs=1e-6)


def test_lc_section_mu_is_one(tmp_path):
    network = rf.read_sparam(run_deck("lc.sp", tmp_path))
    mu = rf.edwards_sinsky_mu(network.s)
    assert np.all(mu > 1 - 1e-6)
    assert np.all(mu < 1 + 1e-3)
    printed = figures("sparam", tmp_path)
    assert printed["mu_min"] == pytest.approx(1, abs=1e-3)
    assert printed["inv_s22_at_mu_min"] >= printed["mu_min"] - 1e-6


# kit resistor noise

def test_rppd_makes_thermal_noise(tmp_path):
    run_deck("rppd.sp", tmp_path, kit=True)
    network = rf.read_sparam(tmp_path)
    centre = int(np.argmin(abs(network.f - 2.44e9)))
    resistance = 2 * Z0 * (1 / network.s[centre, 1, 0] - 1)
    assert abs(resistance.imag) < 1e-2 * resistance.real
    assert 300 < resistance.real < 900

    temperature = 300.15
    frequency, vectors = rf.read_noise_raw(tmp_path / "noise_low.raw")
    index = int(np.argmin(abs(frequency - 2.44e9)))
    assert vectors["inoise_spectrum"][index] ** 2 == pytest.approx(4 * BOLTZMANN * temperature * resistance.real, rel=1e-3)

    printed = figures("noise", tmp_path)
    expected = 10 * math.log10(1 + resistance.real * temperature / (Z0 * T0))
    assert printed["nf_2g44_db"] == pytest.approx(expected, abs=1e-3)
    assert printed["nf_5g25_db"] == pytest.approx(expected, abs=1e-2)


# worst-case picks, both orders

@pytest.mark.parametrize("worse", ["low", "high"])
def test_s11_worst_band(worse, tmp_path):
    s = flat_sparameters()
    peaks = {"low": (2.48e9, 0.4, 5.15e9, 0.3), "high": (2.40e9, 0.3, 5.35e9, 0.4)}[worse]
    low_edge, low_peak, high_edge, high_peak = peaks
    for frequency, value in ((low_edge, low_peak), (high_edge, high_peak),
                             (2.39e9, 0.9), (2.49e9, 0.9), (5.14e9, 0.9), (5.36e9, 0.9)):
        s[np.argmin(abs(GRID - frequency)), 0, 0] = value
    write_port_files(tmp_path, s)
    printed = figures("sparam", tmp_path)
    assert printed["s11_low_band_db"] == pytest.approx(db(low_peak), abs=1e-6)
    assert printed["s11_high_band_db"] == pytest.approx(db(high_peak), abs=1e-6)
    assert printed["s11_worst_db"] == pytest.approx(db(0.4), abs=1e-6)


@pytest.mark.parametrize("deeper", ["near_3g", "near_4g5"])
def test_notch_depth_lowest(deeper, tmp_path):
    s = flat_sparameters(s21=4.0)
    dips = {"near_3g": ((3.0e9, 0.05), (4.5e9, 0.1)), "near_4g5": ((3.0e9, 0.1), (4.5e9, 0.05))}[deeper]
    for frequency, value in dips + ((2.99e9, 0.001), (4.51e9, 0.001)):
        s[np.argmin(abs(GRID - frequency)), 1, 0] = value
    write_port_files(tmp_path, s)
    printed = figures("sparam", tmp_path)
    assert printed["notch_depth_db"] == pytest.approx(db(4.0) - db(0.05), abs=1e-6)


@pytest.mark.parametrize("dip", ["low", "high"])
def test_mu_min_lowest(dip, tmp_path):
    # with s11 = 0, mu = 1 / (|s22| + |s21 s12|)
    s = flat_sparameters(s11=0.0)
    gains = {"low": ((1e9, 0.8), (18e9, 0.7)), "high": ((1e9, 0.7), (18e9, 0.8))}[dip]
    for frequency, value in gains:
        index = np.argmin(abs(GRID - frequency))
        s[index, 1, 0] = s[index, 0, 1] = value
    write_port_files(tmp_path, s)
    printed = figures("sparam", tmp_path)
    assert printed["mu_min"] == pytest.approx(1 / (0.2 + 0.64), rel=1e-6)
    assert printed["mu_min_ghz"] == pytest.approx({"low": 1.0, "high": 18.0}[dip])
    assert printed["inv_s22_at_mu_min"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("dip", ["low", "high"])
def test_mu_min_active_lowest(dip, tmp_path):
    # with s11 = 0, mu = 1 / (|s22| + |s21 s12|); the dips below 1 GHz are left out of the active span
    s = flat_sparameters(s11=0.0)
    gains = {"low": ((1e9, 0.8), (18e9, 0.7)), "high": ((1e9, 0.7), (18e9, 0.8))}[dip]
    for frequency, value in gains + ((0.5e9, 0.9), (0.99e9, 0.82)):
        index = np.argmin(abs(GRID - frequency))
        s[index, 1, 0] = s[index, 0, 1] = value
    s[np.argmin(abs(GRID - 0.5e9)), 1, 1] = 0.1
    write_port_files(tmp_path, s)
    printed = figures("sparam", tmp_path)
    assert printed["mu_min"] == pytest.approx(1 / (0.1 + 0.81), rel=1e-6)
    assert printed["mu_min_ghz"] == pytest.approx(0.5)
    assert printed["inv_s22_at_mu_min"] == pytest.approx(10.0, rel=1e-6)
    assert printed["mu_min_active"] == pytest.approx(1 / (0.2 + 0.64), rel=1e-6)
    assert printed["mu_min_active_ghz"] == pytest.approx({"low": 1.0, "high": 18.0}[dip])
    assert printed["inv_s22_at_mu_min_active"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("order", ["low_edge", "high_edge"])
def test_s21_band_minima(order, tmp_path):
    # the points just outside each band are deeper still and must be left out
    s = flat_sparameters(s21=4.0)
    dips = {
        "low_edge": ((2.40e9, 2.0), (2.48e9, 3.0), (5.15e9, 1.5), (5.35e9, 2.5)),
        "high_edge": ((2.40e9, 3.0), (2.48e9, 2.0), (5.15e9, 2.5), (5.35e9, 1.5)),
    }[order]
    for frequency, value in dips + ((2.39e9, 0.1), (2.49e9, 0.1), (5.14e9, 0.1), (5.36e9, 0.1)):
        s[np.argmin(abs(GRID - frequency)), 1, 0] = value
    write_port_files(tmp_path, s)
    printed = figures("sparam", tmp_path)
    assert printed["s21_low_band_min_db"] == pytest.approx(db(2.0), abs=1e-6)
    assert printed["s21_high_band_min_db"] == pytest.approx(db(1.5), abs=1e-6)
    assert printed["s21_2g44_db"] == pytest.approx(db(4.0), abs=1e-6)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_nf_band_maxima(order, tmp_path):
    low = np.linspace(2.0, 2.6, LOW_GRID.size)
    high = np.linspace(3.5, 3.1, HIGH_GRID.size)
    if order == "falling":
        low, high = low[::-1], high[::-1]
    write_noise_files(tmp_path, low, high)
    printed = figures("noise", tmp_path)
    assert printed["nf_low_band_db"] == pytest.approx(2.6, abs=1e-9)
    assert printed["nf_high_band_db"] == pytest.approx(3.5, abs=1e-9)
    assert printed["nf_2g44_db"] == pytest.approx(2.3, abs=1e-9)
    assert printed["nf_5g25_db"] == pytest.approx(3.3, abs=1e-9)
    assert printed["noise_share_2g44_q1"] == pytest.approx(16 / 25)
    assert printed["noise_share_5g25_input_coils"] == pytest.approx(9 / 25)


# noise source groups

@pytest.mark.parametrize("name, group", [
    ("onoise_r.xdut.xlg.rseries", "input_coils"),
    ("onoise_r.xdut.xls.rlead_a", "input_coils"),
    ("onoise_r.xdut.xle.rparallel", "emitter_coil"),
    ("onoise_r.xdut.xlp.rseries", "load_coils"),
    ("onoise_r.xdut.xl1.rparallel", "load_coils"),
    ("onoise_q.xdut.xcore.xcascode.xq1_07.qnpn13g2", "q1"),
    ("onoise_r.xdut.xcore.xcascode.xq1_07.rsub", "q1"),
    ("onoise_q.xdut.xcore.xcascode.xq2_10.qnpn13g2", "q2"),
    ("onoise_n.xdut.xcore.xmirror.xrb.nr1", "rb"),
    ("onoise_n.xdut.xcore.xmirror.xrtwin_05.nr1", "mirror"),
    ("onoise_q.xdut.xcore.xmirror.xqref_1.qnpn13g2", "mirror"),
    ("onoise_n.xdut.xcore.xcbias.xrbot_19.nr1", "divider"),
    ("onoise_r.xdut.xcore.xinput.xcg.r1", "capacitors"),
    ("onoise_r.xdut.xcore.xload.xcdec_3.r1", "capacitors"),
    ("onoise_rfeed", "supply"),
    ("onoise_q.xdut.xcore.x71.qnpn13g2", "core"),
    ("onoise_r.xnet.ra", "other"),
])
def test_noise_groups(name, group):
    assert rf.noise_group(name) == group


def test_generator_parts_are_left_out():
    vectors = {name: np.ones(1) for name in (
        "onoise_spectrum",
        "onoise_n.xdut.xcore.xmirror.xrb.nr1",
        "onoise_n.xdut.xcore.xmirror.xrb.nr1_body thermal noise",
        "onoise_q.xdut.xcore.xcascode.xq1_01.qnpn13g2",
        "onoise_q.xdut.xcore.xcascode.xq1_01.qnpn13g2_rbi",
        "onoise_r.xdut.xls.rlead_a",
        "onoise_r.xdut.xls.rlead_a_thermal",
    )}
    assert sorted(rf.generators(vectors)) == [
        "onoise_n.xdut.xcore.xmirror.xrb.nr1",
        "onoise_q.xdut.xcore.xcascode.xq1_01.qnpn13g2",
        "onoise_r.xdut.xls.rlead_a",
    ]


# command line and bad inputs

def test_folder_from_environment(tmp_path):
    write_port_files(tmp_path, flat_sparameters())
    printed = figures("sparam", environment={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert printed["s21_2g44_db"] == pytest.approx(db(0.5), abs=1e-6)


def test_no_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    for mode in ("sparam", "noise"):
        done = run_module(mode, environment=environment)
        assert done.returncode != 0
        assert "SIGNOFF_DIR" in done.stderr
        assert " = " not in done.stdout


def test_missing_port_file(tmp_path):
    write_port_files(tmp_path, flat_sparameters())
    (tmp_path / "port2.txt").unlink()
    assert_fails("sparam", tmp_path, message="port2.txt: missing")


def test_empty_port_file(tmp_path):
    write_port_files(tmp_path, flat_sparameters())
    (tmp_path / "port1.txt").write_text("")
    assert_fails("sparam", tmp_path, message="port1.txt: empty")


def test_garbled_port_file(tmp_path):
    write_port_files(tmp_path, flat_sparameters())
    path = tmp_path / "port1.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:30] + " garbage"
    path.write_text("\n".join(lines) + "\n")
    assert_fails("sparam", tmp_path, message="port1.txt: not a numeric table")


def test_port_file_with_wrong_columns(tmp_path):
    write_port_files(tmp_path, flat_sparameters())
    path = tmp_path / "port2.txt"
    table = np.loadtxt(path)
    np.savetxt(path, table[:, :4])
    assert_fails("sparam", tmp_path, message="4 columns, expected 6")


def test_port_files_on_different_grids(tmp_path):
    write_port_files(tmp_path, flat_sparameters())
    path = tmp_path / "port2.txt"
    table = np.loadtxt(path)
    table[:, 0] += 1e6
    table[:, 3] += 1e6
    np.savetxt(path, table)
    assert_fails("sparam", tmp_path, message="different frequency grids")


def test_grid_without_band_centre(tmp_path):
    grid = GRID + 5e6
    write_port_files(tmp_path, flat_sparameters(grid=grid), grid=grid)
    assert_fails("sparam", tmp_path, message="no point at 2.44 GHz")


@pytest.mark.parametrize("missing", [1e9, 2.48e9, 5.15e9])
def test_grid_without_span_edge(missing, tmp_path):
    grid = np.delete(GRID, np.argmin(abs(GRID - missing)))
    write_port_files(tmp_path, flat_sparameters(grid=grid), grid=grid)
    assert_fails("sparam", tmp_path, message=f"no point at {missing / 1e9:g} GHz")


def test_missing_noise_file(tmp_path):
    write_noise_files(tmp_path, np.full(LOW_GRID.size, 2.0), np.full(HIGH_GRID.size, 3.0))
    (tmp_path / "noise_high.raw").unlink()
    assert_fails("noise", tmp_path, message="noise_high.raw: missing")


def test_empty_noise_file(tmp_path):
    write_noise_files(tmp_path, np.full(LOW_GRID.size, 2.0), np.full(HIGH_GRID.size, 3.0))
    (tmp_path / "noise_low.raw").write_text("")
    assert_fails("noise", tmp_path, message="noise_low.raw: empty")


def test_garbled_noise_file(tmp_path):
    write_noise_files(tmp_path, np.full(LOW_GRID.size, 2.0), np.full(HIGH_GRID.size, 3.0))
    path = tmp_path / "noise_low.raw"
    path.write_text(path.read_text().replace("e-09", "e-O9", 1))
    assert_fails("noise", tmp_path, message="values that are not numbers")


def test_truncated_noise_file(tmp_path):
    write_noise_files(tmp_path, np.full(LOW_GRID.size, 2.0), np.full(HIGH_GRID.size, 3.0))
    path = tmp_path / "noise_high.raw"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert_fails("noise", tmp_path, message="noise_high.raw")


def test_repeated_part_of_an_instance_is_kept_apart(tmp_path):
    # two parts of the q1 instance under one name, as the kit's psp103 names its two flicker sources
    for name, grid in (("noise_low.raw", LOW_GRID), ("noise_high.raw", HIGH_GRID)):
        generators = {
            "onoise_q.xdut.xcore.xcascode.xq1_01.qnpn13g2": np.full(grid.size, 4e-9),
            "onoise_q.xdut.xcore.xcascode.xq1_01.qnpn13g2_rb": np.full(grid.size, 2e-9),
            "onoise_q.xdut.xcore.xcascode.xq1_01.qnpn13g2_rbi": np.full(grid.size, 1e-9),
        }
        write_noise_raw(tmp_path / name, grid, inoise_for_nf(np.full(grid.size, 2.0)), generators)
        path = tmp_path / name
        path.write_text(path.read_text().replace("qnpn13g2_rbi\t", "qnpn13g2_rb\t"))
    frequency, vectors = rf.read_noise_raw(tmp_path / "noise_low.raw")
    assert "onoise_q.xdut.xcore.xcascode.xq1_01.qnpn13g2_rb#2" in vectors
    assert list(rf.generators(vectors)) == ["onoise_q.xdut.xcore.xcascode.xq1_01.qnpn13g2"]
    assert figures("noise", tmp_path)["nf_2g44_db"] == pytest.approx(2.0, abs=1e-9)


def test_repeated_instance_is_refused(tmp_path):
    write_noise_files(tmp_path, np.full(LOW_GRID.size, 2.0), np.full(HIGH_GRID.size, 3.0))
    path = tmp_path / "noise_low.raw"
    path.write_text(path.read_text().replace("onoise_r.xdut.xlg.rseries", "onoise_q.xdut.xcore.xcascode.xq1_01.qnpn13g2"))
    assert_fails("noise", tmp_path, message="repeats a name")


def test_integrated_noise_plot_is_refused(tmp_path):
    write_noise_files(tmp_path, np.full(LOW_GRID.size, 2.0), np.full(HIGH_GRID.size, 3.0))
    path = tmp_path / "noise_low.raw"
    path.write_text(path.read_text().replace("Noise Spectral Density Curves", "Integrated Noise"))
    assert_fails("noise", tmp_path, message="is not a noise spectrum")
