import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hoatwin import rf
from hoatwin.rf import MeasurementError

SOURCE_FILE = "noise_sources.raw"
SOURCE_VECTORS = ("source_resistance", "source_real", "source_imaginary")

# four unknowns, and at least two more sources to show that the fit holds
LEAST_SOURCES = 6

# the two-port form is exact for a linear circuit, so a larger misfit means a wrong source record
# or a source that is not noiseless
FIT_TOLERANCE = 1e-6


# fmin is a noise factor, y_opt in siemens and rn in ohm, one value per frequency
@dataclass
class NoiseParameters:
    frequency: np.ndarray
    fmin: np.ndarray
    y_opt: np.ndarray
    rn: np.ndarray
    sources: int
    misfit: float

    def gamma_opt(self, z0=rf.Z0):
        return (1 - z0 * self.y_opt) / (1 + z0 * self.y_opt)

    def noise_factor(self, impedance):
        admittance = 1 / np.asarray(impedance, dtype=complex)
        return self.fmin + self.rn / admittance.real * np.abs(admittance - self.y_opt) ** 2


# bench output

def read_sources(folder):
    """Frequency, source impedances and noise factors, one row for each plot of noise_sources.raw."""
    path = Path(folder) / SOURCE_FILE
    plots = rf.read_noise_plots(path)
    frequency = plots[0][0]

    impedances, factors = [], []
    for number, (grid, vectors) in enumerate(plots, start=1):
        where = f"{path}, source {number}"
        if grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=0, atol=rf.GRID_TOLERANCE):
            raise MeasurementError(f"{where}: frequency grid differs from source 1")
        missing = [name for name in SOURCE_VECTORS if name not in vectors]
        if missing:
            raise MeasurementError(f"{where}: no {', '.join(missing)} vector")

        resistance = vectors["source_resistance"]
        impedance = vectors["source_real"] + 1j * vectors["source_imaginary"]
        if np.any(resistance <= 0) or np.any(impedance.real <= 0):
            raise MeasurementError(f"{where}: source resistance is not positive")

        # inoise is referred to the emf behind the series resistor, and the rest of the source is
        # lossless, so this equals the form with the real part of the impedance seen from the port
        factors.append(1 + vectors["inoise_spectrum"] ** 2 / (4 * rf.BOLTZMANN * rf.T0 * resistance))
        impedances.append(impedance)
    return frequency, np.array(impedances), np.array(factors)


# fit

def solve(frequency, impedances, factors, z0=rf.Z0):
    """Noise parameters from F(Ys) = Fmin + (Rn/Gs)|Ys - Yopt|^2 at every frequency, by least squares.

    With y = Z0 Ys = g + jb and rn = Rn/Z0 the form is linear in four unknowns:
    F = (Fmin - 2 rn gopt) + rn |y|^2/g + rn |yopt|^2 / g - 2 rn bopt b/g.
    """
    impedances = np.atleast_2d(impedances)
    factors = np.atleast_2d(factors)
    count = impedances.shape[0]
    if count < LEAST_SOURCES:
        raise MeasurementError(f"{count} source impedances, at least {LEAST_SOURCES} are needed")
    if impedances.shape != factors.shape or impedances.shape[1] != frequency.size:
        raise MeasurementError("source impedances and noise factors do not share one grid")

    admittance = z0 / impedances
    g, b = admittance.real, admittance.imag
    fmin = np.empty(frequency.size)
    y_opt = np.empty(frequency.size, dtype=complex)
    rn = np.empty(frequency.size)
    misfit = 0.0

    for index, hertz in enumerate(frequency):
        column = np.s_[:, index]
        matrix = np.column_stack([np.ones(count), np.abs(admittance[column]) ** 2 / g[column],
                                  1 / g[column], b[column] / g[column]])
        solution, _, rank, _ = np.linalg.lstsq(matrix, factors[column], rcond=None)
        if rank < 4:
            raise MeasurementError(f"the sources do not determine the noise parameters at {hertz / 1e9:g} GHz")
        residual = np.max(np.abs(matrix @ solution - factors[column]) / factors[column])
        if residual > FIT_TOLERANCE:
            raise MeasurementError(f"the noise factors leave the two-port form by {residual:.3g} (relative) "
                                   f"at {hertz / 1e9:g} GHz, more than {FIT_TOLERANCE:g}")
        misfit = max(misfit, residual)

        offset, rn_norm, magnitude, cross = solution
        if rn_norm <= 0:
            raise MeasurementError(f"Rn is {rn_norm * z0:.4g} ohm at {hertz / 1e9:g} GHz, not positive")
        b_opt = -cross / (2 * rn_norm)
        g_opt_squared = magnitude / rn_norm - b_opt ** 2
        if g_opt_squared <= 0:
            raise MeasurementError(f"the optimum source has no positive conductance at {hertz / 1e9:g} GHz")
        g_opt = np.sqrt(g_opt_squared)

        fmin[index] = offset + 2 * rn_norm * g_opt
        y_opt[index] = (g_opt + 1j * b_opt) / z0
        rn[index] = rn_norm * z0

    if np.any(fmin < 1 - FIT_TOLERANCE):
        worst = int(np.argmin(fmin))
        raise MeasurementError(f"Fmin is {fmin[worst]:.6f} at {frequency[worst] / 1e9:g} GHz, below 1")
    return NoiseParameters(frequency, fmin, y_opt, rn, count, misfit)


def noise_parameters(folder):
    return solve(*read_sources(folder))


# figures at the band centres

def figures(parameters):
    gamma = parameters.gamma_opt()
    factor_50 = parameters.noise_factor(np.full(parameters.frequency.size, rf.Z0))
    printed = {}
    for label, hertz in rf.CENTRES.items():
        index = rf.grid_index(parameters.frequency, hertz, "noise parameter grid")
        printed[f"nfmin_{label}_db"] = 10 * np.log10(parameters.fmin[index])
        printed[f"gamma_opt_{label}"] = np.abs(gamma[index])
        printed[f"gamma_opt_{label}_deg"] = np.degrees(np.angle(gamma[index]))
        printed[f"rn_{label}"] = parameters.rn[index] / rf.Z0
        printed[f"nf_50ohm_{label}_db"] = 10 * np.log10(factor_50[index])
    printed["fit_misfit"] = parameters.misfit
    return printed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m hoatwin.noise_parameters [DIR]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("hoatwin.noise_parameters: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        printed = figures(noise_parameters(folder))
    except MeasurementError as error:
        print(f"hoatwin.noise_parameters: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
