import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoatwin import compression, linearity  # noqa: E402
from hoatwin.touchstone import RunError  # noqa: E402

STEP = 4e-12
LEVELS = np.array(compression.LEVELS_DBM)

# gain changes against level: rfout compresses 0.2 dB per dB above -20 dBm (1 dB at -15 dBm), the mixer
# input stays flat and q1's current expands 0.25 dB per dB above -10 dBm (1 dB at -6 dBm)
RFOUT_DB = 20.0 - 0.2 * np.clip(LEVELS + 20, 0, None)
MIXER_DB = 15.0 + 0 * LEVELS
Q1_DB = -30.0 + 0.25 * np.clip(LEVELS + 10, 0, None)


def emf_amplitude(dbm):
    return np.sqrt(8 * linearity.SOURCE_OHM * 10 ** (dbm / 10) / 1000)


def write_record(path, frequency, offered_error_db=0.0):
    time = np.arange(0, len(LEVELS) * compression.DWELL + STEP / 2, STEP)
    level = np.minimum((time / compression.DWELL).astype(int), len(LEVELS) - 1)
    emf = emf_amplitude(LEVELS[level])
    emf[level == 3] *= 10 ** (offered_error_db / 20)
    tone = np.sin(2 * np.pi * frequency * time)
    shifted = np.sin(2 * np.pi * frequency * time - 0.7)
    columns = [time, emf * tone]
    columns.append(10 ** (RFOUT_DB[level] / 20) * emf / 2 * shifted)
    columns.append(10 ** (MIXER_DB[level] / 20) * emf / 2 * shifted)
    columns.append(10 ** (Q1_DB[level] / 20) * emf / 2 * tone)
    path.parent.mkdir(parents=True, exist_ok=True)
    header = "time " + " ".join([compression.EMF, *compression.PROBES.values()])
    np.savetxt(path, np.column_stack(columns), fmt="% .10e", header=header, comments="")


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    return path


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    for bench, (_, frequency, _) in compression.BENCHES.items():
        write_record(folder / "spec" / bench / "tt" / compression.RECORD, frequency)
    return folder


def test_gains_at_each_level(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, 5.25e9)
    gains = compression.level_gains(path, 5.25e9)
    assert np.allclose(gains["rfout"], RFOUT_DB, atol=1e-3)
    assert np.allclose(gains["mixer"], MIXER_DB, atol=1e-3)
    assert np.allclose(gains["q1"], Q1_DB, atol=1e-3)


def test_compression_point_interpolates_and_gives_the_direction():
    assert compression.compression_point(RFOUT_DB) == (pytest.approx(-15.0), -1)
    assert compression.compression_point(Q1_DB) == (pytest.approx(-6.0), 1)
    assert compression.compression_point(MIXER_DB) == (None, 0)
    # halfway between -12.5 (0.5 dB down) and -10 dBm (1.5 dB down)
    halfway = 20.0 - np.interp(LEVELS, [-40, -12.5, -10, -5], [0, 0.5, 1.5, 2.0])
    assert compression.compression_point(halfway)[0] == pytest.approx(-11.25)


def test_summary_of_every_case(runs, limits, tmp_path):
    points = compression.summarise(runs, tmp_path / "out", limits)
    assert set(points) == {("tt", mode, band) for mode in ("high", "low") for band in ("2g44", "5g25")}
    for found in points.values():
        assert found["rfout"] == (pytest.approx(-15.0, abs=0.01), -1)
        assert found["mixer"] == (None, 0)
    table = (tmp_path / "out" / "compression.md").read_text()
    assert "| tt | low | 5g25 | 20.00 | 15.00 | -15.0 | above -5 | -6.0 (expands) |" in table
    assert len((tmp_path / "out" / "compression.csv").read_text().splitlines()) == 1 + 4 * len(LEVELS)


def test_wrong_offered_level_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, 2.44e9, offered_error_db=0.3)
    with pytest.raises(linearity.MeasurementError, match="offers -19.70 dBm in the window of the -20 dBm"):
        compression.level_gains(path, 2.44e9)


def test_missing_run_fails(runs, limits, tmp_path, capsys):
    (runs / "spec" / "compression_5g25_low" / "tt" / compression.RECORD).unlink()
    with pytest.raises(RunError, match="no compression_5g25_low run at tt"):
        compression.summarise(runs, tmp_path / "out", limits)


def test_garbled_record_fails_on_the_command_line(runs, tmp_path, capsys):
    (runs / "spec" / "compression_2g44_high" / "tt" / compression.RECORD).write_text("time v(emf)\n0 x\n")
    assert compression.main([str(runs), str(tmp_path / "out")]) == 1
    assert "hoatwin.compression:" in capsys.readouterr().err
