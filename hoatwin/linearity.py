import math
import os
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

SOURCE_OHM = 50.0
LOAD_OHM = 50.0

PERIOD_TOLERANCE = 1e-6
OFFERED_TOLERANCE_DB = 0.1

TAPERS = ("rect", "hann")

# wrdata keeps 11 significant digits, so a step at the limit can read back a few 1e-6 long
STEP_TOLERANCE = 1e-4


class MeasurementError(Exception):
    pass


class TwoTone(NamedTuple):
    offered_dbm: tuple
    fundamental_dbm: tuple
    im3_dbm: tuple
    iip3_dbm: float


def read_waves(path, columns):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = lines[0]
    if header[0] != "time":
        raise MeasurementError(f"{path} does not start with a time column")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path} names column {', '.join(repeated)} more than once")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)} in its header")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path} line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not numeric") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two time points")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        line = 2 + int(np.argmax(~np.all(np.isfinite(table), axis=1)))
        raise MeasurementError(f"{path} line {line} holds a value that is not finite")

    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        line = 3 + int(np.argmax(steps <= 0))
        raise MeasurementError(f"{path} line {line}: time does not increase")
    return {name: table[:, header.index(name)] for name in ("time", *columns)}


def phasors(time, value, frequencies, start, window, max_step, taper="rect"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    frequencies = [float(frequency) for frequency in frequencies]
    stop = start + window

    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and value must be records of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not (math.isfinite(start) and window > 0 and max_step > 0):
        raise MeasurementError(f"bad window of {window:g} s from {start:g} s, step {max_step:g} s")
    if taper not in TAPERS:
        raise MeasurementError(f"no taper named {taper}")

    for frequency in frequencies:
        periods = frequency * window
        if not frequency > 0 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
            raise MeasurementError(
                f"the {window * 1e9:g} ns window holds {periods:.6f} periods of {frequency / 1e9:g} GHz")

    if time[0] > start or time[-1] < stop:
        raise MeasurementError(
            f"the record spans {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
            f"short of the window from {start * 1e9:g} to {stop * 1e9:g} ns")

    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop, side="left"))
    steps = np.diff(time[first:last + 1])
    longest = int(np.argmax(steps))
    if steps[longest] > max_step * (1 + STEP_TOLERANCE):
        raise MeasurementError(
            f"a time step of {steps[longest] * 1e12:.3f} ps ends at "
            f"{time[first + longest + 1] * 1e9:.4f} ns, over the {max_step * 1e12:g} ps limit")

    # resample on a uniform grid a quarter of the longest step apart
    margin = 4 * max_step
    near = (time >= start - margin) & (time <= stop + margin)
    spline = CubicSpline(time[near], value[near])
    count = int(math.ceil(window / (max_step / 4)))
    grid = start + window * np.arange(count) / count
    samples = spline(grid)
    if taper == "rect":
        return np.array([2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))
                          for frequency in frequencies])

    # a hann window over whole periods of the measured tone keeps its amplitude and holds the
    # leakage of a stronger tone off the period grid some 40 dB lower than a rectangle does
    weights = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return np.array([2.0 * np.sum(weights * samples * np.exp(-2j * np.pi * frequency * grid)) / np.sum(weights)
                     for frequency in frequencies])


def power_dbm(watts):
    return 10 * math.log10(watts) + 30 if watts > 0 else -math.inf


def offered_dbm(emf_phasor):
    return power_dbm(abs(emf_phasor) ** 2 / (8 * SOURCE_OHM))


def delivered_dbm(out_phasor):
    return power_dbm(abs(out_phasor) ** 2 / (2 * LOAD_OHM))


def two_tone(time, emf, out, f1, f2, start, window, max_step):
    lower = 2 * f1 - f2
    upper = 2 * f2 - f1
    if f1 == f2 or not (lower > 0 and upper > 0):
        raise MeasurementError(
            f"tones at {f1 / 1e9:g} and {f2 / 1e9:g} GHz give no pair of third-order products")

    source = phasors(time, emf, (f1, f2), start, window, max_step)
    output = phasors(time, out, (f1, f2, lower, upper), start, window, max_step)
    offered = tuple(offered_dbm(phasor) for phasor in source)
    fundamental = tuple(delivered_dbm(phasor) for phasor in output[:2])
    im3 = tuple(delivered_dbm(phasor) for phasor in output[2:])

    figures = (*offered, *fundamental, *im3)
    if not all(math.isfinite(figure) for figure in figures):
        raise MeasurementError(
            "a tone or product has no power: offered {:.2f}, {:.2f} dBm, output {:.2f}, {:.2f}, "
            "third order {:.2f}, {:.2f} dBm".format(*figures))
    if abs(offered[0] - offered[1]) > OFFERED_TOLERANCE_DB:
        raise MeasurementError(
            f"the tones are offered at {offered[0]:.2f} and {offered[1]:.2f} dBm, not equal")
    for product, tone, frequency in ((im3[0], fundamental[0], lower), (im3[1], fundamental[1], upper)):
        if product >= tone:
            raise MeasurementError(
                f"the product at {frequency / 1e9:g} GHz ({product:.2f} dBm) is not below "
                f"its fundamental ({tone:.2f} dBm)")

    # mean of the two fundamentals against the stronger product, which gives the lower intercept
    level = (offered[0] + offered[1]) / 2
    iip3 = level + ((fundamental[0] + fundamental[1]) / 2 - max(im3)) / 2
    return TwoTone(offered, fundamental, im3, iip3)


def tone_gain(time, emf, out, frequency, start, window, max_step, taper="rect"):
    source = phasors(time, emf, (frequency,), start, window, max_step, taper)[0]
    output = phasors(time, out, (frequency,), start, window, max_step, taper)[0]
    offered = offered_dbm(source)
    delivered = delivered_dbm(output)
    if not (math.isfinite(offered) and math.isfinite(delivered)):
        raise MeasurementError(
            f"no power at {frequency / 1e9:g} GHz: offered {offered:.2f} dBm, delivered {delivered:.2f} dBm")
    return delivered - offered


def gain_course(time, emf, out, frequency, centres, periods, max_step):
    """Gain of one tone in hann windows of whole periods about each centre, to follow a bias as it settles."""
    if not (periods >= 1 and float(periods).is_integer()):
        raise MeasurementError(f"a window of {periods} periods is not a whole number of periods")
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or len(centres) == 0:
        raise MeasurementError("no window centres")
    window = periods / frequency
    return np.array([tone_gain(time, emf, out, frequency, centre - window / 2, window, max_step, "hann")
                     for centre in centres])


def valid_level(levels_dbm, errors_db, limit_db):
    """Highest level at which the error, and the error at every lower level, stays within the limit."""
    levels = np.asarray(levels_dbm, dtype=float)
    errors = np.asarray(errors_db, dtype=float)
    if levels.ndim != 1 or levels.shape != errors.shape or len(levels) == 0:
        raise MeasurementError(f"{levels.size} levels against {errors.size} errors")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(errors)) and math.isfinite(limit_db)):
        raise MeasurementError("a level or an error is not finite")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("the levels do not rise strictly")
    if np.any(errors < 0):
        raise MeasurementError("an error is negative, not a magnitude")
    held = None
    for level, error in zip(levels, errors):
        if error > limit_db:
            break
        held = float(level)
    return held


def cross_compression(blocker_dbm, gain_db, reference_gain_db, step_db=1.0, top_dbm=None, valid_dbm=None):
    power = np.asarray(blocker_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if power.ndim != 1 or power.shape != gain.shape:
        raise MeasurementError(f"{power.size} blocker powers against {gain.size} gains")
    if len(power) < 2:
        raise MeasurementError("the blocker sweep holds fewer than two points")
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(gain))
            and math.isfinite(reference_gain_db) and math.isfinite(step_db)):
        raise MeasurementError("the blocker sweep holds a value that is not finite")
    if not step_db > 0:
        raise MeasurementError(f"a gain step of {step_db:g} dB is not positive")
    if np.any(np.diff(power) <= 0):
        raise MeasurementError("the blocker powers do not rise strictly")
    if top_dbm is not None and abs(power[-1] - top_dbm) > 1e-9:
        raise MeasurementError(f"the sweep stops at {power[-1]:g} dBm, not at its top of {top_dbm:g} dBm")

    # points above the level where the model follows the transistors are left out, and a model that
    # follows nowhere gives the lowest point as its bound
    if valid_dbm is not None:
        if not math.isfinite(valid_dbm):
            raise MeasurementError(f"a valid level of {valid_dbm} dBm is not finite")
        kept = power <= valid_dbm + 1e-9
        if not np.any(kept):
            return float(power[0]), int(np.sign(gain[0] - reference_gain_db)), 1
        power, gain = power[kept], gain[kept]

    deviation = gain - reference_gain_db
    outside = np.flatnonzero(np.abs(deviation) >= step_db)
    if len(outside) == 0:
        return float(power[-1]), int(np.sign(deviation[-1])), 1

    index = int(outside[0])
    if index == 0:
        raise MeasurementError(
            f"the gain already moves {deviation[0]:+.2f} dB at the lowest blocker, {power[0]:g} dBm")
    direction = int(np.sign(deviation[index]))
    target = direction * step_db
    before, after = deviation[index - 1], deviation[index]
    fraction = (target - before) / (after - before)
    crossing = power[index - 1] + fraction * (power[index] - power[index - 1])
    return float(crossing), direction, 0


def s21_error_db(model_db, transistor_db):
    if not (math.isfinite(model_db) and math.isfinite(transistor_db)):
        raise MeasurementError(f"S21 of {model_db} dB against {transistor_db} dB is not finite")
    return abs(model_db - transistor_db)
