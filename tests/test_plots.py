import hashlib
import json
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoatwin import mismatch, model, plots, rf, sweeps  # noqa: E402
from test_rf import write_noise_raw as write_raw_noise  # noqa: E402
from hoatwin.crossings import CrossingError  # noqa: E402
from hoatwin.touchstone import RunError  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "hoatwin.limits.toml"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
T0 = 290.0
BOLTZMANN = 1.380649e-23
Z0 = 50.0

GRID = np.linspace(0.1e9, 20e9, 200)
LOW_GRID = np.linspace(2.40e9, 2.48e9, 9)
HIGH_GRID = np.linspace(5.15e9, 5.35e9, 21)

# NF of each band, unequal so that swapped bands show
LOW_NF_DB = 3.0
HIGH_NF_DB = 4.5

# S21 at 2.44 and 5.25 GHz of four samples, the lowest of both in sample 3
GAINS = ((19.0, 13.5), (19.5, 14.0), (18.0, 13.0), (20.0, 14.5))

# model S21 off the transistors by the first figure below 4 GHz and by the second above, at each corner
MODEL_GRID = np.linspace(0.1e9, 10e9, 991)
MODEL_ERRORS_DB = ((0.2, 0.5), (0.5, 0.2), (0.1, 0.9), (0.9, 0.1), (0.3, 0.4))

# two-tone waves at tt, 4 ps steps: output tone and product amplitudes in volts at rfout
TONE_AMPLITUDE = 0.1
LOWER_PRODUCT = 1e-4
UPPER_PRODUCT = 3e-5

# blocker sweep gains that move 0.1 dB per dB from -30 dBm, up at tt and down at slow_cold, and
# 0.05 dB per dB at fast_hot, where the model follows the transistors only up to -15 dBm
BLOCKER_LEVELS = np.arange(-30, 1, 2)
BLOCKER_SLOPES = {"slow_cold": -0.1, "fast_hot": 0.05}
BLOCKER_ERRORS_DB = {"fast_hot": (0.1, 0.2, 0.8)}

# receiver gain over the wide sweep, a different flat value at each corner
RX_GAINS_DB = (18.0, 17.0, 15.0, 19.0, 16.0)


# synthetic run folders in the formats that the benches write

def write_netlist(runs, case="touchstone_extracted.spice"):
    (runs / "netlists").mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, runs / "netlists" / "hoatwin_core.spice")


def write_port_files(folder, s11, s21, s12, s22):
    folder.mkdir(parents=True)
    ones = np.ones(GRID.size)
    for name, (v1, v2) in (("port1.txt", ((s11 + 1) / 2, s21 / 2)), ("port2.txt", (s12 / 2, (s22 + 1) / 2))):
        table = np.column_stack([GRID, ones * v1.real, ones * v1.imag, GRID, ones * v2.real, ones * v2.imag])
        np.savetxt(folder / name, table, fmt="% .10e")


def inoise_for_nf(nf_db, size):
    return np.full(size, np.sqrt((10 ** (nf_db / 10) - 1) * 4 * BOLTZMANN * T0 * Z0))


def write_noise_raw(path, grid, nf_db):
    inoise = inoise_for_nf(nf_db, grid.size)
    write_raw_noise(path, grid, inoise, {"onoise_xdut": inoise * 10})


def write_model_s21(folder, error_db):
    transistors = np.full(MODEL_GRID.size, 0.5 + 0.1j)
    modelled = transistors * 10 ** (np.where(MODEL_GRID < 4e9, *error_db) / 20)
    for name, values in (("s21_transistors.txt", transistors), ("s21_model.txt", modelled)):
        np.savetxt(folder / name, np.column_stack([MODEL_GRID, values.real, values.imag]), fmt="% .10e")


def write_two_tone(folder, name, scale):
    time = np.arange(60_001) * model.MAX_STEP
    f1, f2 = model.TWO_TONE
    emf = model.emf_amplitude(model.TWO_TONE_DBM)
    source = emf * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
    out = (TONE_AMPLITUDE * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
           + scale * LOWER_PRODUCT * np.sin(2 * np.pi * (2 * f1 - f2) * time)
           + scale * UPPER_PRODUCT * np.cos(2 * np.pi * (2 * f2 - f1) * time))
    np.savetxt(folder / f"{name}.txt", np.column_stack([time, source, out]), fmt="% .10e",
               header="time v(emf) v(rfout)", comments="")


def write_blocker(folder, slope):
    gains = 18.0 + slope * (BLOCKER_LEVELS + 30)
    lines = [plots.BLOCKER_HEADER, "none,18.000000"]
    lines += [f"{level},{gain:.6f}" for level, gain in zip(BLOCKER_LEVELS, gains)]
    (folder / "blocker.csv").write_text("\n".join(lines) + "\n")


def write_model_log(folder, errors_db):
    lines = [f"blocker_error_m{-level}_db = {error}" for level, error in zip(model.CHECK_DBM, errors_db)]
    lines += [f"blocker_transistors_m{-level}_db = {-0.01 * (30 + level)}" for level in model.CHECK_DBM]
    (folder / "command.log").write_text("s21_error_2g44_db = 0.02\n" + "\n".join(lines) + "\n")


def write_rx_wide(folder, gain_db):
    folder.mkdir(parents=True)
    mixer = 0.5 * 10 ** (gain_db / 20)
    ones = np.ones(MODEL_GRID.size)
    table = np.column_stack([MODEL_GRID, ones * 0.5, ones * 0, MODEL_GRID, ones * mixer, ones * 0])
    np.savetxt(folder / "rx_wide.txt", table, fmt="% .10e")


def card_text(corner):
    return f"* hoatwin_core model at corner {corner}, written by hoatwin.model from the transistor core\n"


def write_model_bench(runs, waves):
    for index, corner in enumerate(CORNERS):
        folder = runs / "spec" / "model" / corner
        folder.mkdir(parents=True)
        write_model_s21(folder, MODEL_ERRORS_DB[index])
        write_blocker(folder, BLOCKER_SLOPES.get(corner, 0.1))
        write_model_log(folder, BLOCKER_ERRORS_DB.get(corner, (0.1, 0.2, 0.3)))
        (folder / sweeps.CARD).write_text(card_text(corner))
    for path in waves.glob("two_tone_*.txt"):
        shutil.copy(path, runs / "spec" / "model" / "tt")


def sweep_rows(offset):
    rows = []
    for level in sweeps.LEVELS_DBM:
        tone = level + 18 + offset
        lower, upper = 3 * level + 33, 3 * level + 30
        rows.append((level, level, level, tone, tone, lower, upper, level + (tone - lower) / 2))
    return rows


def write_linearity(folder, runs):
    for index, corner in enumerate(CORNERS):
        (folder / corner).mkdir(parents=True)
        sweeps.write_sweep(folder / corner / sweeps.SWEEP, sweep_rows(index))
        shutil.copy(runs / "spec" / "model" / corner / sweeps.CARD, folder / corner / sweeps.CARD)
        (folder / corner / sweeps.ORIGIN).write_text(f"{runs / 'spec' / 'model' / corner}\n")
    return folder


def write_power_cycle(folder, scale):
    # ic1 and vb2 rise with a 20 ns time constant after en rises at 50 ns, scaled for each corner
    folder.mkdir(parents=True)
    time = np.arange(0, 2.45e-6 + 1e-9, 1e-9)
    rise = np.where(time > 50e-9, 1 - np.exp(-(time - 50e-9) / 20e-9), 0.0)
    ones = np.ones(time.size)
    table = np.column_stack([time, 1.8 * ones, -rise * 6e-3, 1.8 * (time > 50e-9), scale * 5e-3 * rise,
                             1.17 + 0.19 * rise, 1.8 - 0.15 * rise])
    header = "time v(vdd) i(vdd) v(en) i(l.xdut.xlna.xle.llead_a) v(xdut.xlna.xcore.vb2) v(xdut.xbuffer.fcoll)"
    np.savetxt(folder / "power_cycle.txt", table, fmt="% .10e", header=header, comments="")


def head(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, check=True, cwd=ROOT).stdout


def write_report(runs, changed=None):
    # the hashes of two committed files as a signoff run records them, one through a bench's include
    inputs = {}
    for recorded, path in (("benches/../ip/coil.spice", "ip/coil.spice"), ("benches/sparam.sp", "benches/sparam.sp")):
        content = head("show", f"HEAD:{path}")
        if path == changed:
            content += b"* changed\n"
        inputs[recorded] = hashlib.sha256(content).hexdigest()
    inputs["build/gds/hoatwin_core.gds"] = "0" * 64
    (runs / "report.json").write_text(json.dumps({"name": "hoatwin", "inputs": inputs}))


def write_run(runs, waves):
    write_netlist(runs)
    write_report(runs)
    for index, corner in enumerate(CORNERS):
        write_power_cycle(runs / "spec" / "power_cycle" / corner, 1 + 0.1 * index)
    write_model_bench(runs, waves)
    for corner, gain_db in zip(CORNERS, RX_GAINS_DB):
        write_rx_wide(runs / "spec" / "rx_ac" / corner, gain_db)
    for corner in CORNERS:
        write_port_files(runs / "spec" / "sparam" / corner, 0.1 + 0j, 0.5 + 0j, 0.01 + 0j, 0.2 + 0j)
        noise = runs / "spec" / "noise" / corner
        noise.mkdir(parents=True)
        write_noise_raw(noise / "noise_low.raw", LOW_GRID, LOW_NF_DB)
        write_noise_raw(noise / "noise_high.raw", HIGH_GRID, HIGH_NF_DB)
    return runs


MISMATCH_SUMMARY = ("100 fixed-seed mismatch samples of the sparam and op benches at tt, from `signoff sim "
                    "signoff/hoatwin.toml sparam op --corner tt --samples 100 -j 4 --out build/mismatch/runs` "
                    "(exit 0, 587 s) on ip/ and benches/ at commit 0266365 with no local changes in ip/, "
                    "benches/ or hoatwin/.\n")


def write_mismatch(runs, gains=GAINS):
    write_netlist(runs)
    (runs.parent / "summary.md").write_text(MISMATCH_SUMMARY)
    for sample, (low, high) in enumerate(gains, start=1):
        folder = runs / "spec" / "sparam" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"s21_2g44_db = {low}\ns21_5g25_db = {high}\nmu_min = 1.0008\n")
    return runs


@pytest.fixture(scope="session")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("waves")
    write_two_tone(folder, "two_tone_transistors", 1.0)
    write_two_tone(folder, "two_tone_model", 2.0)
    return folder


@pytest.fixture
def folders(tmp_path, monkeypatch, waves):
    monkeypatch.setattr(mismatch, "SAMPLES", len(GAINS))
    run = write_run(tmp_path / "run", waves)
    return {"run": run, "mismatch": write_mismatch(tmp_path / "mismatch"),
            "linearity": write_linearity(tmp_path / "linearity", run)}


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# readers

def test_readers_give_known_values(folders):
    run = plots.Source(folders["run"], LIMITS)
    assert run.corners == list(CORNERS)
    commit = head("rev-parse", "--short", "HEAD").decode().strip()
    assert run.caption() == ("extracted core (hoatwin_core, extracted by Magic), "
                             f"signoff run of signoff/hoatwin.toml at commit {commit}")
    assert str(folders["run"]) not in run.caption()

    networks = plots.read_sparameters(run)
    for network in networks.values():
        assert np.allclose(network.s_db[:, 1, 0], 20 * np.log10(0.5), atol=1e-9)
        assert np.allclose(network.s_db[:, 0, 0], -20.0, atol=1e-9)

    curves = plots.read_noise_figures(run)
    for corner in CORNERS:
        (low_frequency, low_nf), (high_frequency, high_nf) = curves[corner]
        assert np.allclose(low_frequency, LOW_GRID)
        assert np.allclose(high_frequency, HIGH_GRID)
        assert np.allclose(low_nf, LOW_NF_DB, atol=1e-9)
        assert np.allclose(high_nf, HIGH_NF_DB, atol=1e-9)


def test_mismatch_run_named_by_its_command_and_commit(folders):
    assert plots.Source(folders["mismatch"], LIMITS).origin == (
        "signoff sim of signoff/hoatwin.toml at commit 0266365")


def test_run_of_other_files_than_the_commit_fails(folders):
    write_report(folders["run"], changed="ip/coil.spice")
    with pytest.raises(RunError, match="read ip/coil.spice other than at commit"):
        plots.Source(folders["run"], LIMITS)


def test_run_of_unknown_commit_fails(folders):
    (folders["mismatch"].parent / "summary.md").write_text(MISMATCH_SUMMARY.replace(" with no local", " with local"))
    with pytest.raises(RunError, match="no clean commit"):
        plots.Source(folders["mismatch"], LIMITS)
    (folders["mismatch"].parent / "summary.md").unlink()
    with pytest.raises(RunError, match="commit is unknown"):
        plots.Source(folders["mismatch"], LIMITS)


def test_mismatch_gains_in_sample_order(folders):
    gains = plots.read_mismatch_gains(plots.Source(folders["mismatch"], LIMITS))
    assert list(gains["s21_2g44_db"]) == [low for low, _ in GAINS]
    assert list(gains["s21_5g25_db"]) == [high for _, high in GAINS]


def test_nf_limits_come_from_the_limits_file():
    assert plots.limit(LIMITS, "nf_low_band", "max") == 4.5
    assert plots.limit(LIMITS, "nf_high_band", "max") == 5.5
    with pytest.raises(RunError, match="no min limit"):
        plots.limit(LIMITS, "nf_low_band", "min")


# drawing

def test_draws_every_plot(folders, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    written = plots.draw(folders, out, limits=LIMITS)
    assert sorted(path.name for path in written) == ["blocker.png", "iip3.png", "mismatch.png", "model_s21.png",
                                                     "mu.png", "nf.png", "rx_gain.png", "s21_s11.png",
                                                     "two_tone.png", "wake.png"]
    for path in written:
        assert png_size(path) == (640, 360)
        assert path.stat().st_size < 80_000


def test_missing_run_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    out.mkdir()
    code = plots.main(["--run", str(tmp_path / "nothing"), "--out", str(out), "s21_s11"])
    assert code == 1
    assert "no such run folder" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_missing_noise_file_draws_nothing(folders, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    (folders["run"] / "spec" / "noise" / "slow_hot" / "noise_high.raw").unlink()
    out = tmp_path / "out"
    out.mkdir()
    code = plots.main(["--run", str(folders["run"]), "--mismatch", str(folders["mismatch"]),
                       "--linearity", str(folders["linearity"]), "--out", str(out)])
    assert code == 1
    assert "noise_high.raw: missing" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_missing_corner_fails(folders):
    shutil.rmtree(folders["run"] / "spec" / "sparam" / "fast_cold")
    with pytest.raises(RunError, match="no sparam run at fast_cold"):
        plots.read_sparameters(plots.Source(folders["run"], LIMITS))


def test_missing_mismatch_sample_fails(folders):
    shutil.rmtree(folders["mismatch"] / "spec" / "sparam" / "tt_sample_4")
    with pytest.raises(RunError, match="3 mismatch sample folders, expected samples 1 to 4"):
        plots.read_mismatch_gains(plots.Source(folders["mismatch"], LIMITS))


def test_garbled_mismatch_sample_fails(folders):
    shutil.copy(CASES / "plots_garbled_post.log", folders["mismatch"] / "spec" / "sparam" / "tt_sample_2" / "post.log")
    with pytest.raises(CrossingError, match="not a number"):
        plots.read_mismatch_gains(plots.Source(folders["mismatch"], LIMITS))


def test_schematic_run_fails(folders):
    write_netlist(folders["run"], "touchstone_schematic.spice")
    with pytest.raises(RunError, match="not an extracted netlist"):
        plots.Source(folders["run"], LIMITS)


def test_unknown_plot_is_refused(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        plots.main(["--out", str(tmp_path), "smith"])
    assert stopped.value.code == 2


# model bench and linearity sweep

def dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / (2 * Z0)) + 30


def test_model_s21_errors_at_both_centres(folders):
    curves = plots.read_model_s21(plots.Source(folders["run"], LIMITS))
    for corner, (low, high) in zip(CORNERS, MODEL_ERRORS_DB):
        frequency, transistors, modelled, errors = curves[corner]
        assert errors["2g44"] == pytest.approx(low, abs=1e-6)
        assert errors["5g25"] == pytest.approx(high, abs=1e-6)
        assert np.allclose(transistors, 20 * np.log10(2 * abs(0.5 + 0.1j)))


def test_two_tone_spectrum_gives_known_powers(folders):
    spectra = plots.read_two_tone_spectrum(plots.Source(folders["run"], LIMITS))
    for kind, scale in (("transistors", 1.0), ("model", 2.0)):
        bins, power, figures = spectra[kind]
        assert bins[0] == pytest.approx(2.40e9) and bins[-1] == pytest.approx(2.48e9) and bins.size == 17
        expected = {2.435e9: dbm(TONE_AMPLITUDE), 2.445e9: dbm(TONE_AMPLITUDE),
                    2.425e9: dbm(scale * LOWER_PRODUCT), 2.455e9: dbm(scale * UPPER_PRODUCT)}
        for frequency, level in expected.items():
            assert power[np.argmin(abs(bins - frequency))] == pytest.approx(level, abs=0.01)
        assert power[np.argmin(abs(bins - 2.465e9))] < -150
        assert figures.iip3_dbm == pytest.approx(
            model.TWO_TONE_DBM + (dbm(TONE_AMPLITUDE) - dbm(scale * LOWER_PRODUCT)) / 2, abs=0.01)


def test_blocker_change_and_direction(folders):
    curves = plots.read_blocker(plots.Source(folders["run"], LIMITS))
    power, change, crossing, valid, transistors = curves["tt"]
    assert list(power) == list(BLOCKER_LEVELS)
    assert np.allclose(change, 0.1 * (BLOCKER_LEVELS + 30), atol=1e-6)
    assert crossing == pytest.approx((-20.0, 1, 0))
    assert valid == -10
    assert transistors == pytest.approx({-20: -0.1, -15: -0.15, -10: -0.2})
    assert curves["slow_cold"][2] == pytest.approx((-20.0, -1, 0))


def test_blocker_point_is_a_bound_above_the_valid_level(folders):
    power, change, crossing, valid, _ = plots.read_blocker(plots.Source(folders["run"], LIMITS))["fast_hot"]
    assert valid == -15
    assert crossing == pytest.approx((-16.0, 1, 1))
    assert change[list(power).index(-10)] == pytest.approx(1.0, abs=1e-6)


def test_blocker_without_its_errors_fails(folders):
    log = folders["run"] / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("blocker_error_m15_db", "blocker_err_m15_db"))
    with pytest.raises(RunError, match="no blocker_error_m15_db"):
        plots.read_blocker(plots.Source(folders["run"], LIMITS))


def test_garbled_model_log_fails(folders):
    log = folders["run"] / "spec" / "model" / "slow_hot" / "command.log"
    log.write_text(log.read_text().replace("= 0.2", "= 0.2x"))
    with pytest.raises(RunError, match="not a number"):
        plots.read_blocker(plots.Source(folders["run"], LIMITS))


def test_receiver_gain_per_corner(folders):
    curves = plots.read_rx_gain(plots.Source(folders["run"], LIMITS))
    for corner, expected in zip(CORNERS, RX_GAINS_DB):
        frequency, gain_db = curves[corner]
        assert np.allclose(frequency, MODEL_GRID)
        assert np.allclose(gain_db, expected, atol=1e-6)


def test_missing_receiver_run_fails(folders):
    shutil.rmtree(folders["run"] / "spec" / "rx_ac" / "slow_hot")
    with pytest.raises(RunError, match="no rx_ac run at slow_hot"):
        plots.read_rx_gain(plots.Source(folders["run"], LIMITS))


@pytest.mark.parametrize("case, message", [
    ("sweeps_blocker_no_reference.csv", "first row is not the gain with no blocker"),
    ("sweeps_blocker_garbled.csv", "not a number"),
    ("no_such_blocker.csv", "missing"),
])
def test_bad_blocker_file_fails(case, message):
    with pytest.raises(RunError, match=message):
        plots.read_blocker_file(CASES / case)


def test_sweeps_read_for_every_corner(folders):
    source = plots.Sweeps(folders["linearity"], LIMITS)
    assert source.origin == str(folders["run"] / "spec" / "model")
    tables = plots.read_sweeps(source)
    assert tables["fast_hot"]["fundamental_2g435_dbm"][0] == pytest.approx(-50 + 18 + 4)


def test_missing_linearity_folder_asks_for_the_sweep(folders, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    out.mkdir()
    code = plots.main(["--run", str(folders["run"]), "--mismatch", str(folders["mismatch"]),
                       "--linearity", str(tmp_path / "nothing"), "--out", str(out)])
    assert code == 1
    assert "run make linearity first" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_missing_sweep_file_fails(folders):
    (folders["linearity"] / "slow_hot" / sweeps.SWEEP).unlink()
    with pytest.raises(RunError, match="slow_hot/two_tone_sweep.csv: missing, run make linearity first"):
        plots.read_sweeps(plots.Sweeps(folders["linearity"], LIMITS))


def test_sweep_of_other_parameters_fails(folders, tmp_path):
    (folders["linearity"] / "fast_cold" / sweeps.CARD).write_text(card_text("fast_cold") + "+ g3=1\n")
    with pytest.raises(RunError, match="differs from .*fast_cold/model_parameters.spice"):
        plots.draw(folders, tmp_path, ("iip3",), LIMITS)


@pytest.mark.parametrize("name", ["s21_model.txt", "two_tone_model.txt", "blocker.csv"])
def test_missing_model_file_draws_nothing(folders, tmp_path, monkeypatch, capsys, name):
    monkeypatch.chdir(ROOT)
    (folders["run"] / "spec" / "model" / "tt" / name).unlink()
    out = tmp_path / "out"
    out.mkdir()
    code = plots.main(["--run", str(folders["run"]), "--linearity", str(folders["linearity"]), "--out", str(out),
                       "model_s21", "two_tone", "iip3", "blocker"])
    assert code == 1
    errors = capsys.readouterr().err
    assert f"tt/{name}" in errors and "missing" in errors
    assert list(out.iterdir()) == []


def test_wake_course_from_en_rising(folders):
    courses = plots.read_wake(plots.Source(folders["run"], LIMITS))
    for index, corner in enumerate(CORNERS):
        time, ic1, vb2 = courses[corner]
        assert time[0] == pytest.approx(-20e-9, abs=1e-12)
        assert ic1[time <= 0].max() == pytest.approx(0.0, abs=1e-12)
        assert ic1[np.isclose(time, 100e-9, atol=1e-12)][0] == pytest.approx(
            (1 + 0.1 * index) * 5e-3 * (1 - np.exp(-5)), rel=1e-6)
        assert vb2[-1] == pytest.approx(1.36, abs=1e-3)


def test_garbled_power_cycle_fails(folders):
    path = folders["run"] / "spec" / "power_cycle" / "fast_hot" / "power_cycle.txt"
    path.write_text(path.read_text().replace("1.8000000000e+00", "1.8x", 1))
    with pytest.raises(RunError):
        plots.read_wake(plots.Source(folders["run"], LIMITS))


def test_short_power_cycle_record_fails(folders):
    path = folders["run"] / "spec" / "power_cycle" / "tt" / "power_cycle.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(RunError, match="does not span the wake"):
        plots.read_wake(plots.Source(folders["run"], LIMITS))
