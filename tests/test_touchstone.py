import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

import ngspice_runs

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoatwin import rf, touchstone  # noqa: E402
from hoatwin.touchstone import RunError  # noqa: E402
from test_rf import tee_sparameters  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "hoatwin.limits.toml"
Z0 = 50.0
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
FREQUENCIES = (1e9, 2.44e9, 5.25e9)

# arms of the tee in tests/cases/touchstone_tee: port-1 series, port-2 series, shunt
TEE = (27.0, 82.0, 150.0)


def write_runs(runs, case="touchstone_tee", netlist="touchstone_extracted.spice", corners=CORNERS):
    (runs / "netlists").mkdir(parents=True)
    shutil.copy(CASES / netlist, runs / "netlists" / "hoatwin_core.spice")
    for corner in corners:
        shutil.copytree(CASES / case, runs / "spec" / "sparam" / corner)
    return runs


def write_port_files(folder, s, grid):
    folder.mkdir(parents=True, exist_ok=True)
    columns = {
        "port1.txt": ((s[0, 0] + 1) / 2, s[1, 0] / 2),
        "port2.txt": (s[0, 1] / 2, (s[1, 1] + 1) / 2),
    }
    for name, (v1, v2) in columns.items():
        ones = np.ones(grid.size)
        table = np.column_stack([grid, ones * v1.real, ones * v1.imag, grid, ones * v2.real, ones * v2.imag])
        np.savetxt(folder / name, table, fmt="% .12e")


def convert(runs, out):
    return touchstone.convert(runs, out, limits=LIMITS)


def test_tee_round_trip(tmp_path):
    runs = write_runs(tmp_path / "runs")
    written = convert(runs, tmp_path / "out")
    assert [path.name for path in written] == [f"hoatwin_{corner}.s2p" for corner in CORNERS]

    expected = tee_sparameters(*TEE)
    # about -8.84 dB, a factor of 2 in voltage would move it by 6 dB
    assert 20 * np.log10(expected[1, 0]) == pytest.approx(-8.842, abs=1e-3)
    for path in written:
        network = skrf.Network(str(path))
        assert np.allclose(network.f, FREQUENCIES, rtol=0, atol=1e-3)
        assert np.allclose(network.z0, Z0)
        assert np.allclose(network.s, expected[None], rtol=0, atol=1e-9)


def test_port_order_survives(tmp_path):
    # unequal in every entry and not reciprocal, so a swap of ports or of s21 and s12 shows
    s = np.array([[0.1 + 0.2j, 0.02 - 0.01j], [3.0 - 1.5j, -0.3 + 0.05j]])
    runs = tmp_path / "runs"
    (runs / "netlists").mkdir(parents=True)
    shutil.copy(CASES / "touchstone_extracted.spice", runs / "netlists" / "hoatwin_core.spice")
    for corner in CORNERS:
        write_port_files(runs / "spec" / "sparam" / corner, s, np.array(FREQUENCIES))

    for path in convert(runs, tmp_path / "out"):
        network = skrf.Network(str(path))
        assert np.allclose(network.s, s[None], rtol=0, atol=1e-9)


def test_comments_name_source_and_corner(tmp_path):
    runs = write_runs(tmp_path / "runs")
    convert(runs, tmp_path / "out")

    slow_hot = (tmp_path / "out" / "hoatwin_slow_hot.s2p").read_text()
    comments = [line for line in slow_hot.splitlines() if line.startswith("!")]
    text = "\n".join(comments)
    assert "extracted core (hoatwin_core, extracted by Magic)" in text
    assert "corner slow_hot: process ss, res wcs, cap wcs, hbt wcs, vdd 1.71 V, temp 105 C" in text
    assert f"run {runs / 'spec' / 'sparam' / 'slow_hot'}" in text
    assert "# Hz S RI R 50" in slow_hot

    fast_cold = (tmp_path / "out" / "hoatwin_fast_cold.s2p").read_text()
    assert "corner fast_cold: process ff, res bcs, cap bcs, hbt bcs, vdd 1.89 V, temp -40 C" in fast_cold
    tt = (tmp_path / "out" / "hoatwin_tt.s2p").read_text()
    assert "corner tt: process tt, vdd 1.8 V, temp 27 C" in tt


def test_missing_corner_writes_nothing(tmp_path):
    runs = write_runs(tmp_path / "runs", corners=CORNERS[:-1])
    out = tmp_path / "out"
    out.mkdir()
    (out / "hoatwin_tt.s2p").write_text("stale\n")

    with pytest.raises(RunError, match="fast_hot"):
        convert(runs, out)
    assert list(out.iterdir()) == []


def test_garbled_port_file_fails(tmp_path):
    runs = write_runs(tmp_path / "runs", corners=CORNERS[:2])
    shutil.copytree(CASES / "touchstone_garbled", runs / "spec" / "sparam" / "slow_hot")
    for corner in CORNERS[3:]:
        shutil.copytree(CASES / "touchstone_tee", runs / "spec" / "sparam" / corner)

    with pytest.raises(rf.MeasurementError, match="not a numeric table"):
        convert(runs, tmp_path / "out")
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


def test_missing_port_file_fails(tmp_path):
    runs = write_runs(tmp_path / "runs")
    (runs / "spec" / "sparam" / "fast_cold" / "port2.txt").unlink()
    with pytest.raises(rf.MeasurementError, match="port2.txt: missing"):
        convert(runs, tmp_path / "out")


def test_schematic_netlist_fails(tmp_path):
    runs = write_runs(tmp_path / "runs", netlist="touchstone_schematic.spice")
    with pytest.raises(RunError, match="not an extracted netlist"):
        convert(runs, tmp_path / "out")


def test_missing_netlist_fails(tmp_path):
    runs = write_runs(tmp_path / "runs")
    (runs / "netlists" / "hoatwin_core.spice").unlink()
    with pytest.raises(RunError, match="hoatwin_core.spice: missing"):
        convert(runs, tmp_path / "out")


def test_corner_without_supply_fails(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('kind = "models"\n\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(RunError, match="gives no vdd"):
        touchstone.read_corners(limits)
    limits.write_text('kind = "models"\n')
    with pytest.raises(RunError, match="no corner table"):
        touchstone.read_corners(limits)


def test_command_line_exit_codes(tmp_path):
    runs = write_runs(tmp_path / "runs")
    done = ngspice_runs.run_module("hoatwin.touchstone", runs, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert len(done.stdout.split()) == len(CORNERS)

    shutil.rmtree(runs / "spec" / "sparam" / "tt")
    done = ngspice_runs.run_module("hoatwin.touchstone", runs, tmp_path / "again")
    assert done.returncode == 1
    assert "no sparam run at tt" in done.stderr

    done = ngspice_runs.run_module("hoatwin.touchstone", tmp_path / "nothing")
    assert done.returncode == 2
