import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

import ngspice_runs
from ngspice_runs import run_deck
from test_rf import inoise_for_nf, write_noise_raw

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoatwin import receiver, rf  # noqa: E402

AC_GRID = np.linspace(2.4e9, 5.35e9, 591)
PASSIVE_GRID = np.linspace(0.1e9, 20e9, 1991)
LOW_GRID = np.linspace(2.40e9, 2.48e9, 9)
HIGH_GRID = np.linspace(5.15e9, 5.35e9, 21)
F_PROBE = 2.44e9
F_BLOCKER = 5.25e9
PROBE_EMF = math.sqrt(8 * 50 * 1e-7)
BLOCKER_EMF = math.sqrt(8 * 50 * 10 ** -4.5)


def run_module(*arguments, environment=None):
    return ngspice_runs.run_module("hoatwin.receiver", *arguments, environment=environment)


def figures(*arguments, environment=None):
    return ngspice_runs.printed_figures("hoatwin.receiver", *arguments, environment=environment)


def assert_fails(*arguments, message):
    done = run_module(*arguments)
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout


def db(value):
    return 20 * math.log10(abs(value))


# rx_ac and rx_passive through ngspice, closed forms

def test_resistive_receiver(tmp_path):
    # 100 ohm series, 50 ohm at mixout: the input is 150 ohm, the mixer input a third of rfin,
    # and backwards mixout sees 37.5 ohm, rfin a third of mixout
    printed = figures("ac", run_deck("rx_divider.sp", tmp_path))
    for name in ("rx_gain_2g44_db", "rx_gain_5g25_db", "rx_gain_low_band_min_db", "rx_gain_high_band_min_db"):
        assert printed[name] == pytest.approx(db(0.25 / 0.5), abs=1e-6), name
    for name in ("rx_s11_low_band_db", "rx_s11_high_band_db", "rx_s11_worst_db"):
        assert printed[name] == pytest.approx(db(0.5), abs=1e-6), name
    assert printed["rx_notch_db"] == pytest.approx(0, abs=1e-6)
    isolation = -db(2 * (37.5 / 87.5) / 3)
    for name in ("rx_isolation_2g44_db", "rx_isolation_3g845_db", "rx_isolation_5g25_db", "rx_isolation_db"):
        assert printed[name] == pytest.approx(isolation, abs=1e-6), name


def test_admittance_sign_and_lowest(tmp_path):
    # 50 ohm beside -40 ohm in series with 1 pF: the conductance falls with frequency and turns negative
    printed = figures("passive", run_deck("rx_admittance.sp", tmp_path))
    omega = 2 * math.pi * 20e9
    branch = -40 * (omega * 1e-12) ** 2 / (1 + (omega * 40e-12) ** 2)
    assert printed["buffer_input_g_min_ms"] == pytest.approx(1e3 * (1 / 50 + branch), rel=1e-6)
    assert printed["buffer_input_g_min_ms"] < 0
    assert printed["buffer_input_g_min_ghz"] == pytest.approx(20)


# rx_ac, synthetic

def write_ac(folder, gain_db, s11, isolation_db, grid=AC_GRID, reverse_grid=None):
    """rx_forward.txt and rx_reverse.txt for a gain (dB) and s11 on the grid, and an isolation (dB)."""
    reverse_grid = grid if reverse_grid is None else reverse_grid
    forward = (np.broadcast_to((s11 + 1) / 2, grid.shape), 0.5 * 10 ** (gain_db / 20) * np.exp(0.3j))
    reverse = (np.broadcast_to(10 ** (-np.asarray(isolation_db) / 20) / 2 * np.exp(-1j), reverse_grid.shape),
               np.full(reverse_grid.shape, 0.4 + 0.1j))
    for name, (v1, v2), points in (("rx_forward.txt", forward, grid), ("rx_reverse.txt", reverse, reverse_grid)):
        table = np.column_stack([points, v1.real, v1.imag, points, v2.real, v2.imag])
        np.savetxt(folder / name, table, fmt="% .10e")


def shaped_gain(grid=AC_GRID):
    """18 dB, a dip to 12 dB at 2.46 GHz, 13 dB above 4.8 GHz with 11 dB at 5.3 GHz, 0 dB at 3.6 GHz."""
    gain = np.where(grid < 4.8e9, 18.0, 13.0)
    gain[np.isclose(grid, 2.46e9)] = 12.0
    gain[np.isclose(grid, 5.3e9)] = 11.0
    gain[np.isclose(grid, 3.6e9)] = 0.0
    gain[np.isclose(grid, 3.0e9)] = 1.0
    return gain


def test_ac_figures(tmp_path):
    s11 = np.full(AC_GRID.shape, 0.1 + 0j)
    s11[np.isclose(AC_GRID, 2.48e9)] = 0.4
    s11[np.isclose(AC_GRID, 5.2e9)] = 0.3j
    s11[np.isclose(AC_GRID, 4.0e9)] = 0.9
    isolation = np.full(AC_GRID.shape, 70.0)
    isolation[np.isclose(AC_GRID, 3.845e9)] = 45.0
    isolation[np.isclose(AC_GRID, 3.85e9)] = 20.0
    write_ac(tmp_path, shaped_gain(), s11, isolation)
    printed = figures("ac", tmp_path)
    assert printed["rx_gain_2g44_db"] == pytest.approx(18, abs=1e-6)
    assert printed["rx_gain_5g25_db"] == pytest.approx(13, abs=1e-6)
    assert printed["rx_gain_low_band_min_db"] == pytest.approx(12, abs=1e-6)
    assert printed["rx_gain_high_band_min_db"] == pytest.approx(11, abs=1e-6)
    assert printed["rx_s11_low_band_db"] == pytest.approx(db(0.4), abs=1e-6)
    assert printed["rx_s11_high_band_db"] == pytest.approx(db(0.3), abs=1e-6)
    assert printed["rx_s11_worst_db"] == pytest.approx(db(0.4), abs=1e-6)
    assert printed["rx_notch_db"] == pytest.approx(18, abs=1e-6)
    assert printed["rx_notch_ghz"] == pytest.approx(3.6)
    assert printed["rx_isolation_2g44_db"] == pytest.approx(70, abs=1e-6)
    assert printed["rx_isolation_3g845_db"] == pytest.approx(45, abs=1e-6)
    assert printed["rx_isolation_5g25_db"] == pytest.approx(70, abs=1e-6)
    assert printed["rx_isolation_db"] == pytest.approx(45, abs=1e-6)


def test_ac_grids_must_agree(tmp_path):
    write_ac(tmp_path, np.full(AC_GRID.shape, 18.0), 0.1, 60.0, reverse_grid=np.linspace(2.4e9, 5.35e9, 296))
    assert_fails("ac", tmp_path, message="different grids")


def test_ac_grid_needs_isolation_points(tmp_path):
    grid = np.linspace(2.4e9, 5.35e9, 296)
    write_ac(tmp_path, np.full(grid.shape, 18.0), 0.1, 60.0, grid=grid)
    assert_fails("ac", tmp_path, message="no point at 3.845 GHz")


def test_ac_missing_reverse(tmp_path):
    write_ac(tmp_path, np.full(AC_GRID.shape, 18.0), 0.1, 60.0)
    (tmp_path / "rx_reverse.txt").unlink()
    assert_fails("ac", tmp_path, message="missing")


def test_passive_zero_probe_voltage(tmp_path):
    table = np.column_stack([PASSIVE_GRID, np.zeros(PASSIVE_GRID.size), np.zeros(PASSIVE_GRID.size),
                             PASSIVE_GRID, np.full(PASSIVE_GRID.size, -0.02), np.zeros(PASSIVE_GRID.size)])
    np.savetxt(tmp_path / "buffer_input.txt", table, fmt="% .10e")
    assert_fails("passive", tmp_path, message="probe voltage is zero")


# rx_noise, synthetic

def write_noise(folder, low_nf_db, high_nf_db, mixer_share, mixer=True):
    for name, grid, nf_db in (("noise_low.raw", LOW_GRID, low_nf_db), ("noise_high.raw", HIGH_GRID, high_nf_db)):
        total = 1e-8
        generators = {"onoise_q.xdut.xlna.xcore.xcascode.xq1_01.qnpn13g2":
                      np.full(grid.size, total * math.sqrt(1 - mixer_share))}
        key = "onoise_q.xmix.xqgm_i.qnpn13g2" if mixer else "onoise_r.xdut.xbuffer.xrterm_1"
        generators[key] = np.full(grid.size, total * math.sqrt(mixer_share))
        write_noise_raw(folder / name, grid, inoise_for_nf(nf_db), generators)


def test_noise_without_the_mixer(tmp_path):
    low = np.linspace(2.0, 3.0, LOW_GRID.size)
    high = np.full(HIGH_GRID.size, 4.0)
    write_noise(tmp_path, low, high, mixer_share=0.25)
    printed = figures("noise", tmp_path)
    assert printed["nf_low_band_db"] == pytest.approx(3.0, abs=1e-6)
    assert printed["nf_high_band_db"] == pytest.approx(4.0, abs=1e-6)
    assert printed["noise_share_2g44_mixer"] == pytest.approx(0.25, abs=1e-4)

    def without(nf_db):
        return 10 * math.log10(1 + 0.75 * (10 ** (nf_db / 10) - 1))

    assert printed["nf_low_band_no_mixer_db"] == pytest.approx(without(3.0), abs=1e-6)
    assert printed["nf_high_band_no_mixer_db"] == pytest.approx(without(4.0), abs=1e-6)


def test_noise_needs_the_mixer(tmp_path):
    write_noise(tmp_path, np.full(LOW_GRID.size, 3.0), np.full(HIGH_GRID.size, 4.0), 0.25, mixer=False)
    assert_fails("noise", tmp_path, message="no noise generator of the mixer load")


@pytest.mark.parametrize("name, group", [
    ("onoise_q.xmix.xqgm_i.qnpn13g2", "mixer"),
    ("onoise_n.xmix.xrfeed_q.nr1", "mixer"),
    ("onoise_q.xdut.xbuffer.xqfollow.qnpn13g2", "buffer"),
    ("onoise_r.xdut.xbuffer.xcbias.r1", "buffer"),
    ("onoise_q.xdut.xlna.xcore.xcascode.xq1_07.qnpn13g2", "q1"),
    ("onoise_n.xdut.xlna.xcore.xcbias.xrbot_19.nr1", "divider"),
])
def test_receiver_noise_groups(name, group):
    assert rf.noise_group(name) == group


# rx_blocker, synthetic

def steps(stop, seed):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 3.9e-12, int(stop / 1e-12)))))
    return time[: np.searchsorted(time, stop) + 1]


def write_waves(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt=" %.10e", delimiter="", header=" ".join(names), comments=" ")


def write_blocker(folder, gain_db=18.0, shift_db=-0.6, current_shift_db=-0.7, blocker_emf=BLOCKER_EMF,
                  long_step_at=None):
    """Both records: the probe's gain to the mixer input moves by shift_db beside the blocker,
    the collector current by current_shift_db."""
    ramp = 5e-9
    runs = (("rx_blocker.txt", 130e-9, blocker_emf, shift_db, current_shift_db, 11),
            ("rx_probe.txt", 35e-9, 0.0, 0.0, 0.0, 12))
    for name, stop, blocker, shift, current_shift, seed in runs:
        time = steps(stop, seed)
        if long_step_at is not None and name == "rx_blocker.txt":
            cut = np.searchsorted(time, long_step_at)
            time = np.concatenate((time[:cut], time[cut:] + 4.5e-12))
        envelope = np.clip(time / ramp, 0, 1)
        probe = np.sin(2 * np.pi * F_PROBE * time)
        tone = np.sin(2 * np.pi * F_BLOCKER * time)
        gain = 10 ** ((gain_db + shift) / 20) / 2
        # the probe's phase through the receiver moves with the blocker too, which must not matter
        mixer = 1.3 + envelope * (gain * PROBE_EMF * np.sin(2 * np.pi * F_PROBE * time + 0.4 + shift)
                                  + 2 * blocker * np.cos(2 * np.pi * F_BLOCKER * time)
                                  + 1e-3 * np.sin(2 * np.pi * (F_BLOCKER - F_PROBE) * time))
        current_amplitude = 0.2 * 10 ** (current_shift / 20) * PROBE_EMF
        current = 2e-3 + envelope * (current_amplitude * np.cos(2 * np.pi * F_PROBE * time)
                                     + 3e-3 * blocker / BLOCKER_EMF * tone)
        columns = {"time": time, "v(emf)": envelope * (PROBE_EMF * probe + blocker * tone),
                   "v(mixout)": mixer, "icoll": current}
        if name == "rx_blocker.txt":
            columns.update({"vce_mixer": 1.2 + 0.25 * envelope * tone, "vbc_mixer": -0.3 + 0.25 * envelope * tone,
                            "vce_follower": 0.8 - 0.3 * envelope * tone, "vce_tail": 1.0 + 0.3 * envelope * tone})
        write_waves(folder / name, columns)


def test_blocker_figures(tmp_path):
    write_blocker(tmp_path)
    printed = figures("blocker", tmp_path)
    assert printed["rx_blocker_gain_change_db"] == pytest.approx(0.6, abs=1e-3)
    assert printed["rx_blocker_gain_shift_db"] == pytest.approx(-0.6, abs=1e-3)
    assert printed["rx_blocker_current_change_db"] == pytest.approx(0.7, abs=1e-3)
    assert printed["rx_blocker_current_shift_db"] == pytest.approx(-0.7, abs=1e-3)
    assert printed["rx_probe_gain_2g44_db"] == pytest.approx(18.0, abs=1e-3)
    assert printed["blocker_peak_at_mixer_v"] == pytest.approx(2 * BLOCKER_EMF, rel=1e-3)
    assert printed["mixer_vce_max_v"] == pytest.approx(1.45, abs=1e-3)
    assert printed["mixer_vbc_max_v"] == pytest.approx(-0.05, abs=1e-3)
    assert printed["follower_vce_min_v"] == pytest.approx(0.5, abs=1e-3)
    assert printed["tail_vce_min_v"] == pytest.approx(0.7, abs=1e-3)


def test_blocker_expansion_prints_its_magnitude(tmp_path):
    write_blocker(tmp_path, shift_db=0.8, current_shift_db=0.3)
    printed = figures("blocker", tmp_path)
    assert printed["rx_blocker_gain_change_db"] == pytest.approx(0.8, abs=1e-3)
    assert printed["rx_blocker_gain_shift_db"] == pytest.approx(0.8, abs=1e-3)
    assert printed["rx_blocker_current_change_db"] == pytest.approx(0.3, abs=1e-3)


def test_blocker_level_is_checked(tmp_path):
    write_blocker(tmp_path, blocker_emf=BLOCKER_EMF * math.sqrt(10))
    assert_fails("blocker", tmp_path, message="-5.00 dBm at the blocker")


def test_blocker_long_step_fails(tmp_path):
    write_blocker(tmp_path, long_step_at=80e-9)
    assert_fails("blocker", tmp_path, message="ps limit")


def test_blocker_missing_probe_run(tmp_path):
    write_blocker(tmp_path)
    (tmp_path / "rx_probe.txt").unlink()
    assert_fails("blocker", tmp_path, message="rx_probe.txt is missing")


# rx_supply, synthetic

def write_supply(folder, stop=20e-9):
    time = np.linspace(0, stop, 1001)
    current = -(6.4e-3 + 0.2e-3 * time / stop)
    write_waves(folder / "rx_supply.txt", {"time": time, "v(vdd)": np.full(time.size, 1.8), "i(vdd)": current,
                                           "v(xdut.xbuffer.fcoll)": np.full(time.size, 1.65),
                                           "v(xdut.xbuffer.femit)": np.full(time.size, 0.98)})


def test_supply_figures(tmp_path):
    write_supply(tmp_path)
    printed = figures("supply", tmp_path)
    assert printed["rx_supply_power_mw"] == pytest.approx(1.8 * 6.5, abs=1e-6)
    assert printed["buffer_vce_follower_v"] == pytest.approx(0.67, abs=1e-9)
    assert printed["buffer_vce_tail_v"] == pytest.approx(0.98, abs=1e-9)
    assert printed["buffer_headroom_v"] == pytest.approx(0.67, abs=1e-9)


def test_supply_short_record(tmp_path):
    write_supply(tmp_path, stop=15e-9)
    assert_fails("supply", tmp_path, message="short of the idle window")


# command line

def test_folder_from_environment(tmp_path):
    write_supply(tmp_path)
    printed = figures("supply", environment={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert printed["buffer_headroom_v"] == pytest.approx(0.67, abs=1e-9)


@pytest.mark.parametrize("arguments", [(), ("sparam",), ("ac", "a", "b")])
def test_usage(arguments):
    done = run_module(*arguments)
    assert done.returncode == 2
    assert "usage" in done.stderr


def test_no_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = run_module("ac", environment=environment)
    assert done.returncode == 2
    assert "SIGNOFF_DIR" in done.stderr
