"""Power-down figures of hoatwin_rx with the bench mixer load, from the standby, power_cycle and off_state decks and make wake."""
import math
import os
import sys
from pathlib import Path

import numpy as np

from hoatwin import linearity
from hoatwin.linearity import MeasurementError, read_waves

# standby: en low and the references off, from the operating point
STANDBY_FILE = "standby.txt"
STANDBY_COLUMNS = ("v(vdd)", "i(vdd)")
STANDBY_WINDOW = (100e-9, 500e-9)

# power_cycle: timing of benches/power_cycle.sp
CYCLE_FILE = "power_cycle.txt"
IC1 = "i(l.xdut.xlna.xle.llead_a)"
VB2 = "v(xdut.xlna.xcore.vb2)"
FCOLL = "v(xdut.xbuffer.fcoll)"
CYCLE_COLUMNS = ("v(vdd)", "i(vdd)", "v(en)", IC1, VB2, FCOLL)
WAKE_EDGE = 50e-9
SLEEP_EDGE = 1.25e-6
CYCLE_STOP = 2.45e-6
FINAL_WINDOW = 100e-9
SETTLED = 0.06
ASLEEP_AMPERE = 10e-6

# off_state: one run for each tone, en rising at the wake
OFF_STATE_FILES = {"2g44": "off_state_2g44.txt", "5g25": "off_state_5g25.txt"}
OFF_STATE_TONES = {"2g44": 2.44e9, "5g25": 5.25e9}
OFF_STATE_DBM = 0.0
OFF_STATE_WAKE = 150e-9
OFF_STATE_STOP = 300e-9
TONE_WINDOW = (20e-9, 100e-9)
MAX_STEP = 4e-12

# make wake: both tones at -30 dBm through a whole wake, gains in hann windows of whole periods
WAKE_FILE = "wake_tones.txt"
WAKE_COLUMNS = ("v(emf)", "v(mixout)", "v(en)", "v(vdd)")
WAKE_TONES = {"2g44": 2.44e9, "5g25": 5.25e9}
WAKE_DBM = -30.0
WAKE_EDGE_TONES = 50e-9
WAKE_STOP = 650e-9
WAKE_PERIODS = 20
WAKE_STEP = 2e-9
WAKE_FINAL = 100e-9
WAKE_HELD_DB = 0.5

# npn13G2 model card of the kit (sg13g2_hbt_mod.lib), vbe_max, vce_max and vbc_max
LIMITS = {"vbe": 1.6, "vce": 1.6, "vbc": 5.1}

# collector, base and emitter of each hbt group, by nets labelled in the drawn cells' top cells.
# None is gnd. qref's emitters return through 11.8 ohm of rsil and are taken at gnd
DEVICES = {
    "q1": ("v(xdut.xlna.xcore.mid)", "v(xdut.xlna.xcore.base)", "v(xdut.xlna.emit)"),
    "q2": ("v(xdut.xlna.coll)", "v(xdut.xlna.xcore.vb2)", "v(xdut.xlna.xcore.mid)"),
    "qref": ("v(iref)", "v(xdut.xlna.xcore.bref)", None),
    "follower": ("v(xdut.xbuffer.fcoll)", "v(xdut.buffer_rfout)", "v(xdut.xbuffer.femit)"),
    "tail": ("v(xdut.xbuffer.femit)", "v(xdut.xbuffer.tbase)", None),
    "buffer_reference": ("v(ibuf)", "v(ibuf)", None),
    "standby_clamp": ("v(vdd)", "v(vdd)", "v(xdut.xlna.xcore.vb2)"),
}
OFF_STATE_COLUMNS = ("v(emf)", "v(en)", *sorted({net for nets in DEVICES.values() for net in nets if net}))


def window_mean(time, value, start, stop, source):
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(
            f"{source} spans {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, short of the window from "
            f"{start * 1e9:g} to {stop * 1e9:g} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, value), points) / (stop - start))


def crossing(time, value, level, rising, after, source):
    """First time after `after` at which value crosses level in the given direction."""
    above = value > level
    start = int(np.searchsorted(time, after))
    edges = np.flatnonzero((above[start + 1:] != above[start:-1]) & (above[start + 1:] == rising))
    if len(edges) == 0:
        raise MeasurementError(f"{source}: en never {'rises' if rising else 'falls'} through "
                               f"{level:.3g} V after {after * 1e9:g} ns")
    index = start + int(edges[0])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def last_outside(time, value, low, high):
    """Time at which value last enters [low, high] for good, or None if it never leaves it."""
    outside = (value < low) | (value > high)
    if not np.any(outside):
        return None
    index = int(np.flatnonzero(outside)[-1])
    if index + 1 == len(time):
        return math.inf
    level = low if value[index] < low else high
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


# standby

def standby_figures(folder):
    data = read_waves(Path(folder) / STANDBY_FILE, STANDBY_COLUMNS)
    time, current = data["time"], -data["i(vdd)"]
    start, stop = STANDBY_WINDOW
    middle = (start + stop) / 2
    average = window_mean(time, current, start, stop, STANDBY_FILE)

    # an operating point that fell back to a transient one shows as drift between the halves
    drift = window_mean(time, current, middle, stop, STANDBY_FILE) - window_mean(time, current, start, middle,
                                                                                STANDBY_FILE)
    return {"standby_current_ua": 1e6 * average, "standby_drift_ua": 1e6 * drift}


# power_cycle

def settling(time, value, final, start, stop):
    """Time from start until value stays within SETTLED of final, up to stop."""
    band = SETTLED * abs(final)
    if band == 0:
        raise MeasurementError("a final value of zero gives no settling band")
    inside = (time >= start) & (time <= stop)
    entered = last_outside(time[inside], value[inside], final - band, final + band)
    if entered is None:
        return 0.0
    return entered - start


def cycle_figures(folder):
    data = read_waves(Path(folder) / CYCLE_FILE, CYCLE_COLUMNS)
    time = data["time"]
    if time[0] > 0 or time[-1] < CYCLE_STOP:
        raise MeasurementError(f"{CYCLE_FILE} spans {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
                               f"short of 0 to {CYCLE_STOP * 1e9:g} ns")
    half = data["v(vdd)"] / 2
    rise = crossing(time, data["v(en)"] - half, 0.0, True, 0.0, CYCLE_FILE)
    fall = crossing(time, data["v(en)"] - half, 0.0, False, rise, CYCLE_FILE)
    if not (rise < WAKE_EDGE + 10e-9 and SLEEP_EDGE < fall < SLEEP_EDGE + 10e-9):
        raise MeasurementError(f"{CYCLE_FILE}: en rises at {rise * 1e9:.1f} ns and falls at {fall * 1e9:.1f} ns, "
                               f"not at {WAKE_EDGE * 1e9:g} and {SLEEP_EDGE * 1e9:g} ns")

    # the follower's collector current, read across its sense pair, is the tail current once femit settles
    signals = {
        "ic1": data[IC1],
        "vb2": data[VB2],
        "tail": data["v(vdd)"] - data[FCOLL],
    }
    figures = {}
    end = fall - FINAL_WINDOW / 10
    times = []
    for name, value in signals.items():
        final = window_mean(time, value, end - FINAL_WINDOW, end, CYCLE_FILE)
        window = (time >= end - FINAL_WINDOW) & (time <= end)

        # a bias still creeping through the final window has no final value yet
        if np.ptp(value[window]) > SETTLED / 4 * abs(final):
            print(f"power_cycle: {name} still moves by {np.ptp(value[window]):.3g} in the last "
                  f"{FINAL_WINDOW * 1e9:g} ns before en falls, so wake_time_ns is a lower bound", file=sys.stderr)
            settled = end - rise
        else:
            settled = settling(time, value, final, rise, end)
        figures[f"wake_{name}_ns"] = 1e9 * settled
        figures[f"final_{name}"] = final
        times.append(settled)
    figures["wake_time_ns"] = 1e9 * max(times)

    # sleep ends when the supply current stays under the threshold to the end of the record
    current = -data["i(vdd)"]
    after = time >= fall
    asleep = last_outside(time[after], current[after], -math.inf, ASLEEP_AMPERE)
    if asleep is None:
        sleep = 0.0
    elif math.isinf(asleep):
        print(f"power_cycle: the supply current is {current[-1] * 1e6:.3g} uA at the end of the record, "
              "so sleep_time_ns is a lower bound", file=sys.stderr)
        sleep = time[-1] - fall
    else:
        sleep = asleep - fall
    figures["sleep_time_ns"] = 1e9 * sleep
    figures["on_current_ma"] = 1e3 * window_mean(time, current, end - FINAL_WINDOW, end, CYCLE_FILE)
    figures["asleep_current_ua"] = 1e6 * window_mean(time, current, time[-1] - FINAL_WINDOW, time[-1], CYCLE_FILE)
    return figures


# off_state

def junction_peaks(data):
    """Largest magnitude of vbe, vce and vbc of each hbt group over the record."""
    zero = np.zeros_like(data["time"])
    peaks = {}
    for device, (collector, base, emitter) in DEVICES.items():
        c, b = data[collector], data[base]
        e = data[emitter] if emitter else zero
        for name, value in (("vbe", b - e), ("vce", c - e), ("vbc", b - c)):
            peaks[(device, name)] = float(np.max(np.abs(value)))
    return peaks


def check_off_state_record(data, tone, frequency, source):
    time = data["time"]
    if time[0] > 0 or time[-1] < OFF_STATE_STOP * (1 - 1e-6):
        raise MeasurementError(f"{source} spans {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
                               f"short of 0 to {OFF_STATE_STOP * 1e9:g} ns")
    steps = np.diff(time)
    longest = int(np.argmax(steps))
    if steps[longest] > MAX_STEP * (1 + linearity.STEP_TOLERANCE):
        raise MeasurementError(f"{source}: a time step of {steps[longest] * 1e12:.3f} ps ends at "
                               f"{time[longest + 1] * 1e9:.4f} ns, over the {MAX_STEP * 1e12:g} ps limit")

    start, stop = TONE_WINDOW
    window = math.floor((stop - start) * frequency) / frequency
    emf = linearity.phasors(time, data["v(emf)"], (frequency,), start, window, MAX_STEP)[0]
    offered = linearity.offered_dbm(emf)
    if abs(offered - OFF_STATE_DBM) > linearity.OFFERED_TOLERANCE_DB:
        raise MeasurementError(f"{source}: the source offers {offered:.2f} dBm at {tone}, "
                               f"not {OFF_STATE_DBM:g} dBm")

    # en must stay low through the tone window and wake inside the record
    en = data["v(en)"]
    if np.max(en[time <= stop]) > 0.1:
        raise MeasurementError(f"{source}: en is not low before {stop * 1e9:g} ns")
    if en[-1] < 0.9 * np.max(en):
        raise MeasurementError(f"{source}: en is not high at the end of the record")
    woken = crossing(time, en, en[-1] / 2, True, 0.0, source)
    if abs(woken - OFF_STATE_WAKE) > 10e-9:
        raise MeasurementError(f"{source}: en rises at {woken * 1e9:.1f} ns, not at {OFF_STATE_WAKE * 1e9:g} ns")


def off_state_figures(folder):
    peaks = {}
    for tone, name in OFF_STATE_FILES.items():
        data = read_waves(Path(folder) / name, OFF_STATE_COLUMNS)
        check_off_state_record(data, tone, OFF_STATE_TONES[tone], name)
        peaks[tone] = junction_peaks(data)

    figures = {}
    margins = {}
    for tone, found in peaks.items():
        margins[tone] = {key: LIMITS[key[1]] - peak for key, peak in found.items()}
        figures[f"off_state_margin_{tone}_v"] = min(margins[tone].values())
    for device in DEVICES:
        for junction in LIMITS:
            figures[f"peak_{device}_{junction}_v"] = max(found[(device, junction)] for found in peaks.values())
    for device in DEVICES:
        figures[f"margin_{device}_v"] = min(margin for found in margins.values()
                                            for key, margin in found.items() if key[0] == device)
    figures["off_state_margin_v"] = min(figures[f"off_state_margin_{tone}_v"] for tone in OFF_STATE_FILES)
    return figures


# make wake

def wake_course(folder):
    """Time from en rising and the gain of each tone about it, and each tone's final gain."""
    data = read_waves(Path(folder) / WAKE_FILE, WAKE_COLUMNS)
    time = data["time"]
    if time[0] > 0 or time[-1] < WAKE_STOP * (1 - 1e-6):
        raise MeasurementError(f"{WAKE_FILE} spans {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
                               f"short of 0 to {WAKE_STOP * 1e9:g} ns")
    rise = crossing(time, data["v(en)"] - data["v(vdd)"] / 2, 0.0, True, 0.0, WAKE_FILE)
    if abs(rise - WAKE_EDGE_TONES) > 10e-9:
        raise MeasurementError(f"{WAKE_FILE}: en rises at {rise * 1e9:.1f} ns, not at {WAKE_EDGE_TONES * 1e9:g} ns")

    stop = time[-1]
    first = rise - WAKE_STEP
    widest = WAKE_PERIODS / min(WAKE_TONES.values())
    centres = np.arange(first + widest / 2, stop - widest / 2, WAKE_STEP)
    gains, finals = {}, {}
    for name, frequency in WAKE_TONES.items():
        emf = linearity.phasors(time, data["v(emf)"], (frequency,), stop - WAKE_FINAL, WAKE_FINAL, MAX_STEP)[0]
        offered = linearity.offered_dbm(emf)
        if abs(offered - WAKE_DBM) > linearity.OFFERED_TOLERANCE_DB:
            raise MeasurementError(f"{WAKE_FILE}: the source offers {offered:.2f} dBm at {name}, not {WAKE_DBM:g} dBm")
        gains[name] = linearity.gain_course(time, data["v(emf)"], data["v(mixout)"], frequency, centres,
                                            WAKE_PERIODS, MAX_STEP)
        finals[name] = linearity.tone_gain(time, data["v(emf)"], data["v(mixout)"], frequency,
                                           stop - WAKE_FINAL, WAKE_FINAL, MAX_STEP, "hann")
    return centres - rise, gains, finals


def held_after(after, gains, finals):
    """Time after en rising from which every tone's gain stays within WAKE_HELD_DB of its final value."""
    outside = np.zeros(len(after), dtype=bool)
    for name in gains:
        outside |= np.abs(gains[name] - finals[name]) > WAKE_HELD_DB
    if not np.any(outside):
        return float(after[0])
    last = int(np.flatnonzero(outside)[-1])
    if last + 1 == len(after):
        raise MeasurementError(f"a tone gain is still more than {WAKE_HELD_DB:g} dB from its final value "
                               "at the end of the record")
    return float(after[last + 1])


def write_wake(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    after, gains, finals = wake_course(folder)
    held = held_after(after, gains, finals)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    lines = [f"Tone gains through a wake, from {Path(folder) / WAKE_FILE}. Each gain is read in hann windows of",
             f"{WAKE_PERIODS} periods about the time given, counted from en rising. Both gains stay within "
             f"{WAKE_HELD_DB:g} dB",
             f"of their final values from {held * 1e9:.0f} ns on.", "",
             "| time (ns) | 2.44 GHz gain (dB) | 5.25 GHz gain (dB) |", "|---|---|---|"]
    for index in range(0, len(after), 5):
        lines.append(f"| {after[index] * 1e9:.0f} | {gains['2g44'][index]:.2f} | {gains['5g25'][index]:.2f} |")
    lines.append(f"| final | {finals['2g44']:.2f} | {finals['5g25']:.2f} |")
    (out / "wake.md").write_text("\n".join(lines) + "\n")

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for name, label in (("2g44", "2.44 GHz"), ("5g25", "5.25 GHz")):
        axis.plot(after * 1e9, gains[name], label=label)
    axis.axvline(held * 1e9, color="grey", linestyle=":", label=f"within {WAKE_HELD_DB:g} dB")
    axis.set_xlabel("time from en rising (ns)")
    axis.set_ylabel("gain to the mixer input (dB)")
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "wake.png", dpi=120)
    plt.close(figure)
    return {"wake_gain_held_ns": 1e9 * held, "wake_final_2g44_db": finals["2g44"],
            "wake_final_5g25_db": finals["5g25"]}


BENCHES = {
    "standby": standby_figures,
    "power_cycle": cycle_figures,
    "off_state": off_state_figures,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "wake":
        if len(argv) != 3:
            print("usage: python3 -m hoatwin.power wake RUN_DIR OUT_DIR", file=sys.stderr)
            return 2
        try:
            figures = write_wake(argv[1], argv[2])
        except MeasurementError as error:
            print(f"hoatwin.power wake: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python3 -m hoatwin.power {'|'.join(BENCHES)} [DIR]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("hoatwin.power: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasurementError as error:
        print(f"hoatwin.power {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"hoatwin.power {argv[0]}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
