import math
import sys
from pathlib import Path

import numpy as np
import pytest

import ngspice_runs

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoatwin import power  # noqa: E402
from hoatwin.linearity import MeasurementError  # noqa: E402

VDD = 1.8
EMF_0DBM = math.sqrt(8 * 50 * 1e-3)


def write_waves(path, time, columns):
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def run_module(*arguments):
    return ngspice_runs.run_module("hoatwin.power", *arguments)


# standby

def write_standby(folder, current):
    time = np.arange(0, 500.5e-9, 1e-9)
    write_waves(folder / power.STANDBY_FILE, time,
                {"v(vdd)": np.full_like(time, VDD), "i(vdd)": -current(time)})
    return folder


def test_standby_reads_the_supply_current(tmp_path):
    figures = power.standby_figures(write_standby(tmp_path, lambda time: np.full_like(time, 0.7e-6)))
    assert figures["standby_current_ua"] == pytest.approx(0.7, rel=1e-9)
    assert figures["standby_drift_ua"] == pytest.approx(0, abs=1e-9)


def test_standby_keeps_the_sign_of_a_current_fed_back(tmp_path):
    figures = power.standby_figures(write_standby(tmp_path, lambda time: np.full_like(time, -0.7e-6)))
    assert figures["standby_current_ua"] == pytest.approx(-0.7, rel=1e-9)


def test_standby_drift_between_the_halves(tmp_path):
    # 0.6 uA at 100 ns rising to 0.8 uA at 500 ns: halves of 0.65 and 0.75 uA
    figures = power.standby_figures(write_standby(tmp_path, lambda time: 0.6e-6 + 0.5 * (time - 100e-9)))
    assert figures["standby_current_ua"] == pytest.approx(0.7, rel=1e-6)
    assert figures["standby_drift_ua"] == pytest.approx(0.1, rel=1e-6)


def test_standby_short_record_fails(tmp_path):
    time = np.arange(0, 300e-9, 1e-9)
    write_waves(tmp_path / power.STANDBY_FILE, time, {"v(vdd)": np.full_like(time, VDD), "i(vdd)": -np.ones_like(time)})
    with pytest.raises(MeasurementError, match="short of the window"):
        power.standby_figures(tmp_path)


@pytest.mark.parametrize("garble, message", [
    (lambda text: "", "is empty"),
    (lambda text: text.replace("i(vdd)", "i(vcc)"), "no column i(vdd)"),
    (lambda text: text.replace("e-07", "e-0x", 1), "not numeric"),
])
def test_garbled_standby_fails(tmp_path, garble, message):
    path = write_standby(tmp_path, lambda time: np.full_like(time, 0.7e-6)) / power.STANDBY_FILE
    path.write_text(garble(path.read_text()))
    done = run_module("standby", tmp_path)
    assert done.returncode == 1
    assert message in done.stderr
    assert " = " not in done.stdout


def test_missing_standby_fails(tmp_path):
    done = run_module("standby", tmp_path)
    assert done.returncode == 1
    assert "is missing" in done.stderr


# power_cycle

RISE = power.WAKE_EDGE + 0.5e-9
FALL = power.SLEEP_EDGE + 0.5e-9


def settle(time, start, tau, initial, final):
    after = np.clip(time - start, 0, None)
    return final + (initial - final) * np.exp(-after / tau)


def write_cycle(folder, taus, sleep_tau=10e-9, edges=(RISE, FALL)):
    """A wake and sleep with each bias settling exponentially, taus in ns for ic1, vb2 and the tail."""
    time = np.arange(0, power.CYCLE_STOP + 1e-9, 0.1e-9)
    rise, fall = edges
    en = VDD * np.clip(np.minimum(time - rise, fall - time) / 1e-9 + 0.5, 0, 1)
    awake = time < fall
    ic1 = np.where(awake, settle(time, rise, 1e-9 * taus[0], 0.0, 4.8e-3), 0.0)
    vb2 = np.where(awake, settle(time, rise, 1e-9 * taus[1], 1.17, 1.355), 1.3)
    tail = np.where(awake, settle(time, rise, 1e-9 * taus[2], 0.0, 0.15), 0.0)
    supply = np.where(awake, 6.4e-3 * (ic1 / 4.8e-3), settle(time, fall, sleep_tau, 6.4e-3, 0.0) + 0.5e-6)
    write_waves(folder / power.CYCLE_FILE, time, {
        "v(vdd)": np.full_like(time, VDD), "i(vdd)": -supply, "v(en)": en, power.IC1: ic1, power.VB2: vb2,
        power.FCOLL: VDD - tail})
    return folder


@pytest.mark.parametrize("taus, slowest", [((40, 5, 20), 0), ((20, 5, 40), 2), ((5, 100, 20), 1)])
def test_wake_is_the_slowest_bias(tmp_path, taus, slowest):
    figures = power.cycle_figures(write_cycle(tmp_path, taus))

    # ic1 and the tail start at zero, so each enters its 6% band after tau*ln(1/0.06);
    # vb2 starts 0.185 V from its final value of 1.355 V
    expected = [taus[0] * math.log(1 / 0.06), taus[1] * math.log(0.185 / (0.06 * 1.355)),
                taus[2] * math.log(1 / 0.06)]
    for name, value in zip(("ic1", "vb2", "tail"), expected):
        assert figures[f"wake_{name}_ns"] == pytest.approx(value, abs=0.02), name
    assert figures["wake_time_ns"] == pytest.approx(expected[slowest], abs=0.02)
    assert figures["final_ic1"] == pytest.approx(4.8e-3, rel=1e-6)


def test_sleep_ends_under_ten_microamps(tmp_path):
    figures = power.cycle_figures(write_cycle(tmp_path, (40, 5, 20), sleep_tau=10e-9))
    assert figures["sleep_time_ns"] == pytest.approx(10 * math.log(6.4e-3 / 9.5e-6), abs=0.02)
    assert figures["asleep_current_ua"] == pytest.approx(0.5, rel=1e-3)


def test_unsettled_wake_is_a_bound_over_the_limit(tmp_path):
    figures = power.cycle_figures(write_cycle(tmp_path, (5000, 5, 20)))
    assert figures["wake_time_ns"] > 1000


def test_slow_sleep_is_a_bound_over_the_limit(tmp_path):
    figures = power.cycle_figures(write_cycle(tmp_path, (40, 5, 20), sleep_tau=500e-9))
    assert figures["sleep_time_ns"] > 1000


def test_swapped_edges_fail(tmp_path):
    write_cycle(tmp_path, (40, 5, 20), edges=(FALL, RISE))
    with pytest.raises(MeasurementError, match="en"):
        power.cycle_figures(tmp_path)


# off_state

@pytest.fixture
def short_off_state(monkeypatch):
    monkeypatch.setattr(power, "OFF_STATE_WAKE", 40e-9)
    monkeypatch.setattr(power, "OFF_STATE_STOP", 60e-9)
    monkeypatch.setattr(power, "TONE_WINDOW", (5e-9, 25e-9))


def write_off_state(folder, tone, peaks, emf=EMF_0DBM):
    """A record whose named junctions swing to the given peaks, everything else at rest."""
    time = np.arange(0, power.OFF_STATE_STOP + 1e-12, power.MAX_STEP)
    frequency = power.OFF_STATE_TONES[tone]
    wave = np.sin(2 * np.pi * frequency * time)
    nets = {net: np.zeros_like(time) for net in power.OFF_STATE_COLUMNS}
    nets["v(emf)"] = emf * wave
    nets["v(en)"] = np.where(time >= power.OFF_STATE_WAKE, VDD, 0.0)

    # q1 base against its grounded emitter, q2 collector above mid, tail collector on femit
    q1_collector, q1_base, _ = power.DEVICES["q1"]
    q2_collector, _, q2_emitter = power.DEVICES["q2"]
    nets[q1_base] = peaks.get("q1_vbe", 0.0) * wave
    nets[q1_collector] = nets[q1_base] + 0.0
    nets[q2_emitter] = nets[q1_collector]
    nets[q2_collector] = nets[q2_emitter] + peaks.get("q2_vce", 0.0) * (0.5 + 0.5 * wave)
    nets[power.DEVICES["q2"][1]] = nets[q2_emitter]
    tail_collector = power.DEVICES["tail"][0]
    nets[tail_collector] = np.full_like(time, peaks.get("tail_vce", 0.0))
    for net in (power.DEVICES["follower"][1], power.DEVICES["follower"][0]):
        nets[net] = nets[tail_collector]
    write_waves(folder / power.OFF_STATE_FILES[tone], time, {name: nets[name] for name in power.OFF_STATE_COLUMNS})


def test_off_state_margin_of_known_swings(tmp_path, short_off_state):
    write_off_state(tmp_path, "2g44", {"q1_vbe": 0.7, "q2_vce": 1.3})
    write_off_state(tmp_path, "5g25", {"tail_vce": 1.45})
    figures = power.off_state_figures(tmp_path)
    assert figures["peak_q1_vbe_v"] == pytest.approx(0.7, abs=2e-3)
    assert figures["peak_q2_vce_v"] == pytest.approx(1.3, abs=2e-3)
    assert figures["margin_tail_v"] == pytest.approx(1.6 - 1.45, abs=1e-9)
    assert figures["off_state_margin_2g44_v"] == pytest.approx(1.6 - 1.3, abs=2e-3)
    assert figures["off_state_margin_5g25_v"] == pytest.approx(1.6 - 1.45, abs=1e-9)
    assert figures["off_state_margin_v"] == pytest.approx(1.6 - 1.45, abs=1e-9)


def test_off_state_worst_of_either_tone(tmp_path, short_off_state):
    write_off_state(tmp_path, "2g44", {"tail_vce": 1.45})
    write_off_state(tmp_path, "5g25", {"q1_vbe": 0.7, "q2_vce": 1.3})
    figures = power.off_state_figures(tmp_path)
    assert figures["off_state_margin_2g44_v"] == pytest.approx(1.6 - 1.45, abs=1e-9)
    assert figures["off_state_margin_v"] == pytest.approx(1.6 - 1.45, abs=1e-9)


def test_off_state_over_the_limit_is_negative(tmp_path, short_off_state):
    write_off_state(tmp_path, "2g44", {"q2_vce": 1.9})
    write_off_state(tmp_path, "5g25", {})
    assert power.off_state_figures(tmp_path)["off_state_margin_v"] == pytest.approx(1.6 - 1.9, abs=2e-3)


def test_off_state_tone_level_is_checked(tmp_path, short_off_state):
    write_off_state(tmp_path, "2g44", {}, emf=2 * EMF_0DBM)
    write_off_state(tmp_path, "5g25", {})
    with pytest.raises(MeasurementError, match="offers 6.02 dBm"):
        power.off_state_figures(tmp_path)


def test_off_state_missing_run_fails(tmp_path, short_off_state):
    write_off_state(tmp_path, "2g44", {})
    with pytest.raises(MeasurementError, match="off_state_5g25.txt is missing"):
        power.off_state_figures(tmp_path)


# make wake

@pytest.fixture
def short_wake(monkeypatch):
    monkeypatch.setattr(power, "WAKE_EDGE_TONES", 20e-9)
    monkeypatch.setattr(power, "WAKE_STOP", 250e-9)


def write_wake(folder, taus, gains_db=(18.0, 13.0), emf=0.02):
    """Both tones, each output amplitude rising to its gain with its own time constant after en rises."""
    time = np.arange(0, power.WAKE_STOP + 1e-12, power.MAX_STEP)
    rise = power.WAKE_EDGE_TONES
    after = np.clip(time - rise, 0, None)
    emf_wave = np.zeros_like(time)
    out = np.zeros_like(time)
    for (name, frequency), tau, gain in zip(power.WAKE_TONES.items(), taus, gains_db):
        wave = np.sin(2 * np.pi * frequency * time)
        emf_wave += emf * wave
        amplitude = emf / 2 * 10 ** (gain / 20) * (1 - 0.99 * np.exp(-after / tau))
        out += amplitude * wave
    en = VDD * np.clip((time - rise) / 1e-9 + 0.5, 0, 1)
    write_waves(folder / power.WAKE_FILE, time,
                {"v(emf)": emf_wave, "v(mixout)": out, "v(en)": en, "v(vdd)": np.full_like(time, VDD)})
    return folder


@pytest.mark.parametrize("taus", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_wake_gains_held_after_the_slower_tone(tmp_path, short_wake, taus):
    figures = power.write_wake(write_wake(tmp_path, taus), tmp_path / "out")

    # 1 - 0.99 exp(-t/tau) reaches 10^(-0.5/20) after tau ln(0.99/(1 - 10^(-1/40)))
    held = max(taus) * math.log(0.99 / (1 - 10 ** (-0.5 / 20)))
    assert figures["wake_gain_held_ns"] == pytest.approx(1e9 * held, abs=2.5)
    assert figures["wake_final_2g44_db"] == pytest.approx(18.0, abs=0.01)
    assert figures["wake_final_5g25_db"] == pytest.approx(13.0, abs=0.01)
    assert (tmp_path / "out" / "wake.png").stat().st_size > 0
    assert "| final | 18.00 | 13.00 |" in (tmp_path / "out" / "wake.md").read_text()


def test_wake_still_settling_fails(tmp_path, short_wake):
    write_wake(tmp_path, (10e-9, 400e-9))
    with pytest.raises(MeasurementError, match="still more than 0.5 dB"):
        power.write_wake(tmp_path, tmp_path / "out")


def test_wake_tone_level_is_checked(tmp_path, short_wake):
    write_wake(tmp_path, (10e-9, 20e-9), emf=0.04)
    with pytest.raises(MeasurementError, match="offers -23.98 dBm"):
        power.write_wake(tmp_path, tmp_path / "out")


def test_usage_without_a_bench():
    assert run_module().returncode == 2
