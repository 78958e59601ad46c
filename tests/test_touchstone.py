import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

import ngspice_runs

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoatwin import noise_parameters, rf, touchstone  # noqa: E402
from hoatwin.touchstone import RunError  # noqa: E402
from test_rf import tee_sparameters  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "hoatwin.limits.toml"
Z0 = 50.0
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
FREQUENCIES = (1e9, 2.44e9, 5.25e9)

T0 = 290.0
BOLTZMANN = 1.380649e-23

# arms of the tee in tests/cases/touchstone_tee: port-1 series, port-2 series, shunt
TEE = (27.0, 82.0, 150.0)

# made-up noise parameters on a grid that runs past the last s-parameter frequency, with the
# optimum source in all four quadrants, and seven source impedances to fit them from
NOISE_GRID = np.array([1e9, 2.44e9, 5.25e9, 8e9])
NOISE_FMIN = np.array([1.2, 1.4, 1.6, 1.9])
NOISE_GAMMA = np.array([0.3 * np.exp(1j * np.radians(40)), 0.5 * np.exp(-1j * np.radians(20)),
                        0.2 * np.exp(1j * np.radians(120)), 0.6 * np.exp(-1j * np.radians(150))])
NOISE_RN = np.array([0.4, 0.5, 0.3, 0.8])
SOURCES = np.array([50, 25, 100, 25 + 40j, 100 + 60j, 40 - 50j, 20 - 25j])


def noise_raw_plot(grid, vectors):
    lines = ["Title: * synthetic", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", f"No. Points: {grid.size}", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(vectors, start=1)]
    lines.append("Values:")
    for point in range(grid.size):
        lines.append(f" {point}\t{grid[point]:.15e}")
        lines += [f"\t{vector[point]:.15e}" for vector in vectors.values()]
        lines.append("")
    return "\n".join(lines) + "\n"


def synthetic_factors(impedance, fmin=NOISE_FMIN, gamma=NOISE_GAMMA, rn=NOISE_RN):
    y_opt = (1 - gamma) / (1 + gamma) / Z0
    admittance = 1 / impedance
    return fmin + rn * Z0 / admittance.real * np.abs(admittance - y_opt) ** 2


def write_noise_sources(folder, sources=SOURCES, grid=NOISE_GRID):
    """noise_sources.raw as the bench writes it, one plot per source, for the made-up parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    plots = []
    for impedance in sources:
        resistance = np.full(grid.size, impedance.real)
        inoise = np.sqrt((synthetic_factors(impedance) - 1) * 4 * BOLTZMANN * T0 * resistance)
        plots.append(noise_raw_plot(grid, {
            "inoise_spectrum": inoise, "onoise_spectrum": inoise / 3, "source_resistance": resistance,
            "source_real": resistance, "source_imaginary": np.full(grid.size, impedance.imag)}))
    (folder / "noise_sources.raw").write_text("".join(plots))
    return folder


def write_runs(runs, case="touchstone_tee", netlist="touchstone_extracted.spice", corners=CORNERS):
    (runs / "netlists").mkdir(parents=True)
    shutil.copy(CASES / netlist, runs / "netlists" / "hoatwin_core.spice")
    for corner in corners:
        shutil.copytree(CASES / case, runs / "spec" / "sparam" / corner)
        write_noise_sources(runs / "spec" / "noise_parameters" / corner)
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
        write_noise_sources(runs / "spec" / "noise_parameters" / corner)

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
    for corner in CORNERS[2:]:
        write_noise_sources(runs / "spec" / "noise_parameters" / corner)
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


# noise parameters of passive networks at T0, through ngspice
#
# A passive network at T0 has F = 1/GA, GA being the available gain from the source.
# Matched 2:1 pad, loss L = 4: GA = (1 - |Gs|^2) / (L (1 - |Gs|^2 / L^2)), so F = L + (L - 1/L) |Gs|^2 / (1 - |Gs|^2),
# which is Fmin = L at Gamma opt = 0 with 4 rn = L - 1/L, rn = 0.9375.
# Divider, series R1 = 68 ohm, shunt R2 = 33 ohm.
# Series side on port 1: F = ((Rs + R1)^2 + Xs^2 + R2 (Rs + R1)) / (Rs R2) is the impedance form
# Fmin + (Gn/Rs)|Zs - Zopt|^2 with Gn = 1/R2, Zopt = sqrt(R1 (R1 + R2)) = 82.87 ohm and
# Fmin = 1 + 2 R1/R2 + 2 Zopt/R2, and Rn = Gn |Zopt|^2 = R1 (R1 + R2)/R2 = 208.1 ohm.
# Shunt side on port 1: F = 1 + G2/Gs + (R1/Gs)|Ys + G2|^2, so Rn = R1 = 68 ohm, Bopt = 0,
# Gopt = sqrt(G2 (G2 + 1/R1)), which is 27.08 ohm, and Fmin = 1 + 2 R1 G2 + 2 R1 Gopt, the same Fmin.
# Pad behind a lossless 1 nH series coil: F(Zs) = F_pad(Zs + jwL), so Fmin = 4, Zopt = 50 - jwL, and
# with the pad's Gn = 0.9375 * 50 / 50^2, Rn = Gn |Zopt|^2, which grows with frequency.

R1, R2 = 68.0, 33.0
CENTRES = (2.44e9, 5.25e9)


def expected_pad(frequency):
    return 4.0, 0.0, 0.9375


def expected_divider_forward(frequency):
    z_opt = math.sqrt(R1 * (R1 + R2))
    return 1 + 2 * R1 / R2 + 2 * z_opt / R2, (z_opt - Z0) / (z_opt + Z0), R1 * (R1 + R2) / R2 / Z0


def expected_divider_reverse(frequency):
    g2 = 1 / R2
    g_opt = math.sqrt(g2 * (g2 + 1 / R1))
    gamma = (1 - Z0 * g_opt) / (1 + Z0 * g_opt)
    return 1 + 2 * R1 * g2 + 2 * R1 * g_opt, gamma, R1 / Z0


def expected_coil_pad(frequency):
    z_opt = Z0 - 2j * math.pi * frequency * 1e-9
    return 4.0, (z_opt - Z0) / (z_opt + Z0), 0.9375 / Z0 * abs(z_opt) ** 2 / Z0


PASSIVE = {
    "pad": expected_pad,
    "divider_forward": expected_divider_forward,
    "divider_reverse": expected_divider_reverse,
    "coil_pad": expected_coil_pad,
}


def run_sources(case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    return ngspice_runs.run_deck(f"noise_parameters_{case}.sp", folder)


@pytest.mark.parametrize("case", PASSIVE)
def test_passive_noise_parameters(case, tmp_path):
    parameters = noise_parameters.noise_parameters(run_sources(case, tmp_path))
    assert parameters.sources == 7
    assert parameters.frequency[0] == pytest.approx(1e9) and parameters.frequency[-1] == pytest.approx(8e9)
    gamma = parameters.gamma_opt()
    for hertz in (1e9, *CENTRES, 8e9):
        index = rf.grid_index(parameters.frequency, hertz, case)
        fmin, gamma_opt, rn = PASSIVE[case](hertz)
        assert parameters.fmin[index] == pytest.approx(fmin, rel=1e-6)
        assert abs(gamma[index] - gamma_opt) < 1e-6
        assert parameters.rn[index] / Z0 == pytest.approx(rn, rel=1e-6)


def test_divider_port_orders(tmp_path):
    forward = noise_parameters.noise_parameters(run_sources("divider_forward", tmp_path / "forward"))
    reverse = noise_parameters.noise_parameters(run_sources("divider_reverse", tmp_path / "reverse"))
    index = rf.grid_index(forward.frequency, 2.44e9, "divider")
    assert forward.fmin[index] == pytest.approx(reverse.fmin[index], rel=1e-6)
    assert forward.gamma_opt()[index].real == pytest.approx(0.2474, abs=1e-4)
    assert reverse.gamma_opt()[index].real == pytest.approx(-0.2974, abs=1e-4)
    assert forward.rn[index] == pytest.approx(208.12, abs=0.01)
    assert reverse.rn[index] == pytest.approx(68.0, abs=1e-4)


def test_figures_of_the_coil_pad(tmp_path):
    run_sources("coil_pad", tmp_path)
    printed = ngspice_runs.printed_figures("hoatwin.noise_parameters", tmp_path)
    for label, hertz in zip(("2g44", "5g25"), CENTRES):
        fmin, gamma, rn = expected_coil_pad(hertz)
        reactance = 2 * math.pi * hertz * 1e-9
        assert printed[f"nfmin_{label}_db"] == pytest.approx(10 * math.log10(4), abs=1e-5)
        assert printed[f"gamma_opt_{label}"] == pytest.approx(abs(gamma), abs=1e-5)
        # about -81 deg at 2.44 GHz, so a conjugated optimum shows as +81
        assert printed[f"gamma_opt_{label}_deg"] == pytest.approx(math.degrees(np.angle(gamma)), abs=1e-3)
        assert printed[f"gamma_opt_{label}_deg"] < -60
        assert printed[f"rn_{label}"] == pytest.approx(rn, rel=1e-5)
        # 50 ohm source: F = Fmin + (Gn/Rs) (wL)^2
        factor_50 = 4 + 0.9375 / Z0 / Z0 * reactance ** 2
        assert printed[f"nf_50ohm_{label}_db"] == pytest.approx(10 * math.log10(factor_50), abs=1e-5)
    assert printed["fit_misfit"] < 1e-9


# the fit on made-up parameters

def test_fit_recovers_known_parameters(tmp_path):
    frequency, impedances, factors = noise_parameters.read_sources(write_noise_sources(tmp_path))
    assert np.allclose(impedances, SOURCES[:, None])
    parameters = noise_parameters.solve(frequency, impedances, factors)
    assert np.allclose(parameters.fmin, NOISE_FMIN, rtol=1e-9)
    assert np.allclose(parameters.gamma_opt(), NOISE_GAMMA, rtol=0, atol=1e-9)
    assert np.allclose(parameters.rn, NOISE_RN * Z0, rtol=1e-9)
    assert np.allclose(parameters.noise_factor(np.full(4, 25 + 40j)), synthetic_factors(25 + 40j), rtol=1e-9)


# the written file

def data_rows(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith(("!", "#"))]


def test_noise_block_follows_sparameters(tmp_path):
    runs = write_runs(tmp_path / "runs")
    written = convert(runs, tmp_path / "out")

    for path in written:
        text = path.read_text()
        rows = data_rows(text)
        assert [len(row) for row in rows] == [9] * len(FREQUENCIES) + [5] * NOISE_GRID.size
        assert text.index("! noise parameters: frequency") > text.index(f"{FREQUENCIES[-1]:.1f} ")
        sparameters = np.array(rows[:len(FREQUENCIES)], dtype=float)
        noise = np.array(rows[len(FREQUENCIES):], dtype=float)
        assert np.allclose(sparameters[:, 0], FREQUENCIES)
        assert np.allclose(noise[:, 0], NOISE_GRID)
        assert noise[0, 0] <= sparameters[-1, 0]
        assert np.all(np.diff(noise[:, 0]) > 0)

        assert np.allclose(noise[:, 1], 10 * np.log10(NOISE_FMIN), atol=2e-6)
        assert np.allclose(noise[:, 2], np.abs(NOISE_GAMMA), atol=2e-6)
        assert np.allclose(noise[:, 3], np.degrees(np.angle(NOISE_GAMMA)), atol=2e-4)
        assert np.allclose(noise[:, 4], NOISE_RN, atol=2e-6)

        network = skrf.Network(str(path))
        assert network.noisy
        assert np.allclose(network.noise_freq.f, NOISE_GRID)
        inside = [rf.grid_index(network.f, hertz, path) for hertz in FREQUENCIES]
        with np.errstate(invalid="ignore", divide="ignore"):
            assert np.allclose(network.nfmin_db[inside], 10 * np.log10(NOISE_FMIN[:3]), atol=2e-6)
            assert np.allclose(network.g_opt[inside], NOISE_GAMMA[:3], atol=5e-6)
            assert np.allclose(network.rn[inside], NOISE_RN[:3] * Z0, atol=1e-4)


def test_comments_name_the_noise_run(tmp_path):
    runs = write_runs(tmp_path / "runs")
    convert(runs, tmp_path / "out")
    text = (tmp_path / "out" / "hoatwin_fast_hot.s2p").read_text()
    assert f"noise parameters from 7 noiseless source impedances, run {runs / 'spec' / 'noise_parameters' / 'fast_hot'}" in text
    assert "bench benches/noise_parameters.sp" in text


def test_noise_above_the_sparameters_fails(tmp_path):
    parameters = noise_parameters.noise_parameters(write_noise_sources(tmp_path))
    with pytest.raises(RunError, match="above the last S-parameter frequency"):
        touchstone.noise_block(parameters, 0.5e9)


# bad noise input

def raw_plots(path):
    text = path.read_text()
    starts = [index for index in range(len(text)) if text.startswith("Title:", index)]
    return [text[start:end] for start, end in zip(starts, [*starts[1:], len(text)])]


def test_missing_noise_corner_writes_nothing(tmp_path):
    runs = write_runs(tmp_path / "runs")
    shutil.rmtree(runs / "spec" / "noise_parameters" / "slow_cold")
    with pytest.raises(RunError, match="no noise_parameters run at slow_cold"):
        convert(runs, tmp_path / "out")
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


def test_missing_noise_file_fails(tmp_path):
    runs = write_runs(tmp_path / "runs")
    (runs / "spec" / "noise_parameters" / "tt" / "noise_sources.raw").unlink()
    with pytest.raises(rf.MeasurementError, match="noise_sources.raw: missing"):
        convert(runs, tmp_path / "out")

    done = ngspice_runs.run_module("hoatwin.noise_parameters", runs / "spec" / "noise_parameters" / "tt")
    assert done.returncode == 1
    assert "missing" in done.stderr and " = " not in done.stdout


def test_truncated_noise_file_fails(tmp_path):
    path = write_noise_sources(tmp_path) / "noise_sources.raw"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-6]) + "\n")
    with pytest.raises(rf.MeasurementError, match="plot 7: .* values, expected"):
        noise_parameters.noise_parameters(tmp_path)

    path.write_text(path.read_text().replace("2.440000000000000e+09", "2.44e+09 garbled", 1))
    done = ngspice_runs.run_module("hoatwin.noise_parameters", tmp_path)
    assert done.returncode == 1 and " = " not in done.stdout


def test_too_few_sources_fail(tmp_path):
    write_noise_sources(tmp_path, sources=SOURCES[:5])
    with pytest.raises(rf.MeasurementError, match="5 source impedances, at least 6"):
        noise_parameters.noise_parameters(tmp_path)


def test_missing_source_record_fails(tmp_path):
    path = write_noise_sources(tmp_path) / "noise_sources.raw"
    plots = raw_plots(path)
    plots[3] = plots[3].replace("source_imaginary", "source_other")
    path.write_text("".join(plots))
    with pytest.raises(rf.MeasurementError, match="source 4: no source_imaginary vector"):
        noise_parameters.noise_parameters(tmp_path)


def test_sources_on_another_grid_fail(tmp_path):
    write_noise_sources(tmp_path / "coarse")
    write_noise_sources(tmp_path / "shifted", grid=NOISE_GRID + 1e6)
    plots = raw_plots(tmp_path / "coarse" / "noise_sources.raw")
    plots[-1] = raw_plots(tmp_path / "shifted" / "noise_sources.raw")[-1]
    (tmp_path / "noise_sources.raw").write_text("".join(plots))
    with pytest.raises(rf.MeasurementError, match="source 7: frequency grid differs"):
        noise_parameters.noise_parameters(tmp_path)


def test_sources_of_two_networks_fail(tmp_path):
    pad = raw_plots(run_sources("pad", tmp_path / "pad") / "noise_sources.raw")
    divider = raw_plots(run_sources("divider_forward", tmp_path / "divider") / "noise_sources.raw")
    (tmp_path / "noise_sources.raw").write_text("".join(pad[:4] + divider[4:]))
    with pytest.raises(rf.MeasurementError, match="leave the two-port form"):
        noise_parameters.noise_parameters(tmp_path)


def test_command_line_without_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = ngspice_runs.run_module("hoatwin.noise_parameters", environment=environment)
    assert done.returncode == 2
    done = ngspice_runs.run_module("hoatwin.noise_parameters", tmp_path, tmp_path)
    assert done.returncode == 2
