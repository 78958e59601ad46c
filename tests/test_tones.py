import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoatwin import tones  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_LOW = 2.44e9
F_HIGH = 5.25e9
EMF_AMPLITUDE = 0.02
HEADER = ("time", "v(emf)", "v(rfout)", "v(vdd)", "i(vdd)")


def random_steps(stop, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 3.9e-12, int(stop / 1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[: np.searchsorted(time, stop) + 1]


def ramp(time):
    return np.clip((time - 20e-9) / 5e-9, 0, 1)


def output_amplitude(gain_db):
    return math.sqrt(2 * 50 * 1e-6 * 10 ** (gain_db / 10))


def write_case(folder, gains=(14.0, 9.0), time=None, vdd=1.8, idle_current=-5.47e-3,
               emf_amplitude=EMF_AMPLITUDE, idle_emf=0.0, stop=176e-9):
    folder.mkdir(parents=True, exist_ok=True)
    if time is None:
        time = random_steps(stop)
    if callable(idle_current):
        current = idle_current(time)
    else:
        current = np.full_like(time, idle_current)

    envelope = ramp(time)
    since = time - 20e-9
    emf = emf_amplitude * envelope * (np.sin(2 * np.pi * F_LOW * since) + np.sin(2 * np.pi * F_HIGH * since))
    emf = emf + idle_emf * (time < 20e-9) * np.sin(2 * np.pi * 1e9 * time)

    # the tones settle from four times their final size, so a window placed early reads high
    settling = 1 + 3 * np.exp(-np.clip(time - 25e-9, 0, None) / 4e-9)
    low = output_amplitude(gains[0]) * np.sin(2 * np.pi * F_LOW * since + 0.7)
    high = output_amplitude(gains[1]) * np.sin(2 * np.pi * F_HIGH * since - 1.9)

    # dc, a harmonic and mixing products, all on bins of the whole-period window
    spurs = (1e-3 + 2e-3 * np.cos(2 * np.pi * 2 * F_LOW * since)
             + 1.5e-3 * np.sin(2 * np.pi * (F_HIGH - 2 * F_LOW) * since)
             + 1e-3 * np.cos(2 * np.pi * (F_LOW + F_HIGH) * since))
    rfout = envelope * (settling * (low + high) + spurs)

    # the tones pull more current and ripple it, which the idle figure must ignore
    current = current - envelope * (0.4e-3 + 1e-3 * np.sin(2 * np.pi * F_LOW * since))

    table = np.column_stack((time, emf, rfout, np.full_like(time, vdd), current))
    path = folder / "tones.txt"
    np.savetxt(path, table, fmt=" %.10e", delimiter="", header=" ".join(HEADER), comments=" ")
    return path


def run(folder, capsys):
    code = tones.main([str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, captured


def assert_fails(folder, capsys, message):
    code, figures, captured = run(folder, capsys)
    assert code != 0
    assert figures == {}
    assert " = " not in captured.out
    assert message in captured.err


def test_known_tones(tmp_path, capsys):
    write_case(tmp_path, gains=(14.0, 9.0))
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert set(figures) == {"supply_power_mw", "gain_2g44_db", "gain_5g25_db", "gain_min_db"}
    assert figures["supply_power_mw"] == pytest.approx(1.8 * 5.47, abs=1e-3)
    assert figures["gain_2g44_db"] == pytest.approx(14.0, abs=0.01)
    assert figures["gain_5g25_db"] == pytest.approx(9.0, abs=0.01)
    assert figures["gain_min_db"] == pytest.approx(9.0, abs=0.01)


def test_loss_reads_negative(tmp_path, capsys):
    write_case(tmp_path, gains=(-3.0, -6.0))
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["gain_2g44_db"] == pytest.approx(-3.0, abs=0.01)
    assert figures["gain_5g25_db"] == pytest.approx(-6.0, abs=0.01)


@pytest.mark.parametrize("gains", [(8.5, 11.0), (12.0, 9.5)], ids=["low_band_weaker", "high_band_weaker"])
def test_gain_min_takes_weaker_tone(tmp_path, capsys, gains):
    write_case(tmp_path, gains=gains)
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["gain_2g44_db"] == pytest.approx(gains[0], abs=0.01)
    assert figures["gain_5g25_db"] == pytest.approx(gains[1], abs=0.01)
    assert figures["gain_min_db"] == pytest.approx(min(gains), abs=0.01)


def test_idle_power_is_time_weighted(tmp_path, capsys):
    # dense steps in the first half of the idle window would pull a plain sample mean to 9.63 mW
    dense = np.arange(0, 10e-9, 1e-12)
    sparse = np.arange(10e-9, 176.004e-9, 3.5e-12)
    time = np.concatenate((dense, sparse))

    def current(t):
        return -(5e-3 + 1e-3 * np.clip(t / 20e-9, 0, 1))

    write_case(tmp_path, time=time, vdd=1.71, idle_current=current)
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["supply_power_mw"] == pytest.approx(1.71 * 5.5, abs=2e-3)


@pytest.mark.parametrize("where", [10e-9, 40e-9, 120e-9])
def test_long_step_fails(tmp_path, capsys, where):
    time = random_steps(176e-9)
    cut = np.searchsorted(time, where)
    time = np.concatenate((time[:cut], time[cut:] + 4.5e-12))
    write_case(tmp_path, time=time)
    assert_fails(tmp_path, capsys, "ps limit")


def test_window_holds_whole_periods(monkeypatch):
    monkeypatch.setattr(tones, "WINDOW", 100.05e-9)
    with pytest.raises(tones.MeasurementError, match="periods"):
        tones.check_record(np.arange(0, 180e-9, 4e-12))


def test_source_level_is_checked(tmp_path, capsys):
    write_case(tmp_path, emf_amplitude=EMF_AMPLITUDE * math.sqrt(10))
    assert_fails(tmp_path, capsys, "-20.00 dBm")


def test_source_must_be_idle_first(tmp_path, capsys):
    write_case(tmp_path, idle_emf=1e-3)
    assert_fails(tmp_path, capsys, "not idle")


def test_short_record_fails(tmp_path, capsys):
    write_case(tmp_path, stop=150e-9)
    assert_fails(tmp_path, capsys, "before the DFT window closes")


def test_cut_last_line_fails(tmp_path, capsys):
    path = write_case(tmp_path)
    text = path.read_text()
    path.write_text(text[: text.rstrip().rfind(" ")])
    assert_fails(tmp_path, capsys, "fields")


@pytest.mark.parametrize("token", ["1.2e-0x", "nan"])
def test_garbled_value_fails(tmp_path, capsys, token):
    path = write_case(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[30000].split()
    fields[2] = token
    lines[30000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, capsys, "line 30001")


def test_missing_file_fails(tmp_path, capsys):
    assert_fails(tmp_path, capsys, "missing")


@pytest.mark.parametrize("case, message", [
    ("tones_empty", "empty"),
    ("tones_garbled", "not numeric"),
    ("tones_no_current", "no column i(vdd)"),
    ("tones_header_only", "fewer than two"),
])
def test_bad_case_fails(capsys, case, message):
    assert_fails(CASES / case, capsys, message)


def module(args, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "hoatwin.tones", *args], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_module_reads_signoff_dir(tmp_path):
    write_case(tmp_path, gains=(13.0, 10.0))
    result = module([], folder=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["gain_min_db"]) == pytest.approx(10.0, abs=0.01)


def test_module_without_folder_fails():
    result = module([])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_module_on_missing_file_fails(tmp_path):
    result = module([str(tmp_path)])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr
