import math
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

DATA_FILE = "tones.txt"
COLUMNS = ("time", "v(emf)", "v(rfout)", "v(vdd)", "i(vdd)")

TONES = (("2g44", 2.44e9), ("5g25", 5.25e9))
AVAILABLE_DBM = -30.0
AVAILABLE_TOLERANCE_DB = 0.1
SOURCE_OHM = 50.0
LOAD_OHM = 50.0

# timing of benches/concurrent.sp
IDLE = 20e-9
TONE_START = 20e-9
RAMP = 5e-9
SETTLE = 50e-9
WINDOW_START = TONE_START + RAMP + SETTLE
WINDOW = 100e-9
WINDOW_STOP = WINDOW_START + WINDOW

MAX_STEP = 4e-12
GRID_STEP = 1e-12

# wrdata keeps 11 significant digits, so a 4 ps step near 176 ns can read back a few as long
STEP_TOLERANCE = 1e-4


class MeasurementError(Exception):
    pass


def read_data(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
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
    data = {name: table[:, header.index(name)] for name in COLUMNS}

    steps = np.diff(data["time"])
    if np.any(steps <= 0):
        line = 3 + int(np.argmax(steps <= 0))
        raise MeasurementError(f"{path} line {line}: time does not increase")
    return data


def check_record(time):
    for name, frequency in TONES:
        periods = frequency * WINDOW
        if abs(periods - round(periods)) > 1e-6:
            raise MeasurementError(
                f"the {WINDOW * 1e9:g} ns window holds {periods:.6f} periods of tone {name}")

    if time[0] > TONE_START - IDLE:
        raise MeasurementError(
            f"the data start at {time[0] * 1e9:g} ns, after the idle window opens at "
            f"{(TONE_START - IDLE) * 1e9:g} ns")
    if time[-1] < WINDOW_STOP:
        raise MeasurementError(
            f"the data end at {time[-1] * 1e9:g} ns, before the DFT window closes at "
            f"{WINDOW_STOP * 1e9:g} ns")

    last = int(np.searchsorted(time, WINDOW_STOP))
    steps = np.diff(time[:last + 1])
    longest = int(np.argmax(steps))
    if steps[longest] > MAX_STEP * (1 + STEP_TOLERANCE):
        raise MeasurementError(
            f"a time step of {steps[longest] * 1e12:.3f} ps ends at {time[longest + 1] * 1e9:.4f} ns, "
            f"over the {MAX_STEP * 1e12:g} ps limit")


def time_average(time, value, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return np.trapezoid(samples, points) / (stop - start)


def tone_phasor(time, value, frequency):
    margin = 4 * MAX_STEP
    near = (time >= WINDOW_START - margin) & (time <= WINDOW_STOP + margin)
    spline = CubicSpline(time[near], value[near])
    count = int(math.ceil(WINDOW / GRID_STEP))
    grid = WINDOW_START + WINDOW * np.arange(count) / count
    return 2.0 * np.mean(spline(grid) * np.exp(-2j * np.pi * frequency * grid))


def measure(folder):
    data = read_data(os.path.join(folder, DATA_FILE))
    time = data["time"]
    check_record(time)

    emf = data["v(emf)"]
    idle = (time >= TONE_START - IDLE) & (time <= TONE_START)
    if np.max(np.abs(emf[idle])) > 1e-9:
        raise MeasurementError("the source is not idle before the tones start")

    supply = -data["v(vdd)"] * data["i(vdd)"]
    figures = {"supply_power_mw": 1e3 * time_average(time, supply, TONE_START - IDLE, TONE_START)}

    available = 10 ** ((AVAILABLE_DBM - 30) / 10)
    gains = []
    for name, frequency in TONES:
        offered = abs(tone_phasor(time, emf, frequency)) ** 2 / (8 * SOURCE_OHM)
        offered_dbm = 10 * math.log10(offered) + 30 if offered > 0 else -math.inf
        if abs(offered_dbm - AVAILABLE_DBM) > AVAILABLE_TOLERANCE_DB:
            raise MeasurementError(
                f"the source offers {offered_dbm:.2f} dBm at tone {name}, not {AVAILABLE_DBM:g} dBm")

        delivered = abs(tone_phasor(time, data["v(rfout)"], frequency)) ** 2 / (2 * LOAD_OHM)
        if delivered <= 0:
            raise MeasurementError(f"no output at tone {name}")
        gain = 10 * math.log10(delivered / available)
        figures[f"gain_{name}_db"] = gain
        gains.append(gain)

    figures["gain_min_db"] = min(gains)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tones: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except MeasurementError as error:
        print(f"tones: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
