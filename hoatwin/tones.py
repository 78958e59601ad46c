import math
import os
import sys

import numpy as np

from hoatwin.linearity import STEP_TOLERANCE, MeasurementError, delivered_dbm, offered_dbm, phasors, read_waves

DATA_FILE = "tones.txt"
COLUMNS = ("time", "v(emf)", "v(rfout)", "v(vdd)", "i(vdd)")

TONES = (("2g44", 2.44e9), ("5g25", 5.25e9))
AVAILABLE_DBM = -30.0
AVAILABLE_TOLERANCE_DB = 0.1

# timing of benches/concurrent.sp
IDLE = 20e-9
TONE_START = 20e-9
RAMP = 5e-9
SETTLE = 50e-9
WINDOW_START = TONE_START + RAMP + SETTLE
WINDOW = 100e-9
WINDOW_STOP = WINDOW_START + WINDOW

MAX_STEP = 4e-12


def read_data(path):
    return read_waves(path, COLUMNS)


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

    frequencies = [frequency for _, frequency in TONES]
    source = phasors(time, emf, frequencies, WINDOW_START, WINDOW, MAX_STEP)
    output = phasors(time, data["v(rfout)"], frequencies, WINDOW_START, WINDOW, MAX_STEP)
    gains = []
    for (name, _), source_phasor, output_phasor in zip(TONES, source, output):
        offered = offered_dbm(source_phasor)
        if abs(offered - AVAILABLE_DBM) > AVAILABLE_TOLERANCE_DB:
            raise MeasurementError(
                f"the source offers {offered:.2f} dBm at tone {name}, not {AVAILABLE_DBM:g} dBm")

        delivered = delivered_dbm(output_phasor)
        if not math.isfinite(delivered):
            raise MeasurementError(f"no output at tone {name}")
        gain = delivered - AVAILABLE_DBM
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
