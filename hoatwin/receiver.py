"""Receiver figures of hoatwin_rx with the bench mixer load, from the rx_* decks in benches/."""
import math
import os
import sys
from pathlib import Path

import numpy as np

from hoatwin import linearity, rf, tones

# rx_ac: 1 V emf behind 50 ohm at rfin (forward), then at mixout (reverse)
FORWARD_FILE = "rx_forward.txt"
REVERSE_FILE = "rx_reverse.txt"
WIDE_FILE = "rx_wide.txt"
ISOLATION_POINTS = {"2g44": 2.44e9, "3g845": 3.845e9, "5g25": 5.25e9}

# rx_passive: 1 V at rfout through an ideal dc block, 0.1 to 20 GHz
ADMITTANCE_FILE = "buffer_input.txt"

# rx_blocker: timing of benches/rx_blocker.sp
BLOCKER_FILE = "rx_blocker.txt"
PROBE_FILE = "rx_probe.txt"
BLOCKER_COLUMNS = ("v(emf)", "v(mixout)", "icoll", "vce_mixer", "vbc_mixer", "vce_follower", "vce_tail")
PROBE_COLUMNS = ("v(emf)", "v(mixout)", "icoll")
PROBE = 2.44e9
BLOCKER = 5.25e9
PROBE_DBM = -40.0
BLOCKER_DBM = -15.0
OFFERED_TOLERANCE_DB = 0.1
MAX_STEP = 4e-12
BLOCKER_START, BLOCKER_WINDOW = 30e-9, 100e-9
PROBE_START, PROBE_WINDOW = 10e-9, 25e-9

# rx_supply: idle from the operating point
SUPPLY_FILE = "rx_supply.txt"
SUPPLY_COLUMNS = ("v(vdd)", "i(vdd)", "v(xdut.xbuffer.fcoll)", "v(xdut.xbuffer.femit)")
IDLE = (0.0, 20e-9)

Errors = (rf.MeasurementError, linearity.MeasurementError)


def db(value):
    return 20 * np.log10(np.abs(value))


def read_pair(folder, name):
    """Frequency and two complex vectors of a wrdata file, on a rising grid."""
    return rf.read_port_file(Path(folder) / name)


# rx_ac

def wide_gain(folder):
    """Frequency and receiver gain in dB over the wide sweep, for the datasheet."""
    frequency, _, mixer = read_pair(folder, WIDE_FILE)
    return frequency, db(mixer / 0.5)


def ac_figures(folder):
    frequency, rfin, mixer = read_pair(folder, FORWARD_FILE)
    reverse_frequency, rfin_reverse, _ = read_pair(folder, REVERSE_FILE)
    if frequency.shape != reverse_frequency.shape or not np.allclose(
            frequency, reverse_frequency, rtol=0, atol=rf.GRID_TOLERANCE):
        raise rf.MeasurementError(f"{folder}: {FORWARD_FILE} and {REVERSE_FILE} have different grids")

    # gain from the source's available voltage, half the 1 V emf, to the mixer input
    gain_db = db(mixer / 0.5)
    s11_db = db(2 * rfin - 1)
    source = FORWARD_FILE
    figures = {}
    for label, centre in rf.CENTRES.items():
        figures[f"rx_gain_{label}_db"] = gain_db[rf.grid_index(frequency, centre, source)]
    figures["rx_gain_low_band_min_db"] = np.min(gain_db[rf.span_mask(frequency, rf.LOW_BAND, source)])
    figures["rx_gain_high_band_min_db"] = np.min(gain_db[rf.span_mask(frequency, rf.HIGH_BAND, source)])
    figures["rx_s11_low_band_db"] = np.max(s11_db[rf.span_mask(frequency, rf.LOW_BAND, source)])
    figures["rx_s11_high_band_db"] = np.max(s11_db[rf.span_mask(frequency, rf.HIGH_BAND, source)])
    figures["rx_s11_worst_db"] = max(figures["rx_s11_low_band_db"], figures["rx_s11_high_band_db"])

    notch = rf.span_mask(frequency, rf.NOTCH_SPAN, source)
    lowest = int(np.argmin(gain_db[notch]))
    figures["rx_notch_db"] = figures["rx_gain_2g44_db"] - gain_db[notch][lowest]
    figures["rx_notch_ghz"] = frequency[notch][lowest] / 1e9

    # reverse: 1 V emf behind 50 ohm at mixout, so the transfer to 50 ohm at rfin is 2 v(p1)
    isolation = -db(2 * rfin_reverse)
    for label, point in ISOLATION_POINTS.items():
        figures[f"rx_isolation_{label}_db"] = isolation[rf.grid_index(frequency, point, REVERSE_FILE)]
    figures["rx_isolation_db"] = min(figures[f"rx_isolation_{label}_db"] for label in ISOLATION_POINTS)
    return figures


# rx_passive

def passive_figures(folder):
    frequency, voltage, current = read_pair(folder, ADMITTANCE_FILE)
    if np.any(np.abs(voltage) == 0):
        raise rf.MeasurementError(f"{ADMITTANCE_FILE}: the probe voltage is zero at some point")

    # ngspice's source current flows into its positive node, so the buffer takes -i
    conductance = (-current / voltage).real
    inside = rf.span_mask(frequency, rf.STABILITY_SPAN, ADMITTANCE_FILE)
    lowest = int(np.argmin(conductance[inside]))
    return {
        "buffer_input_g_min_ms": 1e3 * conductance[inside][lowest],
        "buffer_input_g_min_ghz": frequency[inside][lowest] / 1e9,
    }


# rx_noise

def noise_figures(folder):
    """The NF of hoatwin.rf with the mixer load's noise in, and beside it the same without it."""
    figures = rf.noise_figures(folder)
    for band, span in (("low", rf.LOW_BAND), ("high", rf.HIGH_BAND)):
        path = Path(folder) / rf.NOISE_FILES[band]
        frequency, vectors = rf.read_noise_raw(path)
        mixer = [density for name, density in rf.generators(vectors).items() if rf.noise_group(name) == "mixer"]
        if not mixer:
            raise rf.MeasurementError(f"{path}: no noise generator of the mixer load")
        kept = 1 - sum(density ** 2 for density in mixer) / vectors["onoise_spectrum"] ** 2
        nf_db = rf.noise_figure_db(vectors["inoise_spectrum"] * np.sqrt(kept))
        figures[f"nf_{band}_band_no_mixer_db"] = np.max(nf_db[rf.span_mask(frequency, span, path)])
    return figures


# rx_blocker

def check_level(emf_phasor, target_dbm, what):
    offered = linearity.offered_dbm(emf_phasor)
    if abs(offered - target_dbm) > OFFERED_TOLERANCE_DB:
        raise linearity.MeasurementError(f"the source offers {offered:.2f} dBm {what}, not {target_dbm:g} dBm")


def blocker_figures(folder):
    folder = Path(folder)
    blocked = linearity.read_waves(folder / BLOCKER_FILE, BLOCKER_COLUMNS)
    alone = linearity.read_waves(folder / PROBE_FILE, PROBE_COLUMNS)

    def at(data, name, frequencies, start, window):
        return linearity.phasors(data["time"], data[name], frequencies, start, window, MAX_STEP)

    both = (PROBE, BLOCKER)
    emf = at(blocked, "v(emf)", both, BLOCKER_START, BLOCKER_WINDOW)
    check_level(emf[0], PROBE_DBM, "at the probe beside the blocker")
    check_level(emf[1], BLOCKER_DBM, "at the blocker")
    mixer = at(blocked, "v(mixout)", both, BLOCKER_START, BLOCKER_WINDOW)
    current = at(blocked, "icoll", both, BLOCKER_START, BLOCKER_WINDOW)

    emf_alone = at(alone, "v(emf)", (PROBE,), PROBE_START, PROBE_WINDOW)[0]
    check_level(emf_alone, PROBE_DBM, "at the probe alone")
    mixer_alone = at(alone, "v(mixout)", (PROBE,), PROBE_START, PROBE_WINDOW)[0]
    current_alone = at(alone, "icoll", (PROBE,), PROBE_START, PROBE_WINDOW)[0]

    # both changes are of a transfer from the probe's emf, so the two runs' phases drop out
    gain_shift = float(db(mixer[0] / emf[0]) - db(mixer_alone / emf_alone))
    current_shift = float(db(current[0] / emf[0]) - db(current_alone / emf_alone))
    return {
        "rx_blocker_gain_change_db": abs(gain_shift),
        "rx_blocker_current_change_db": abs(current_shift),
        "rx_blocker_gain_shift_db": gain_shift,
        "rx_blocker_current_shift_db": current_shift,
        "rx_probe_gain_2g44_db": float(db(mixer_alone / (emf_alone / 2))),
        "blocker_peak_at_mixer_v": float(abs(mixer[1])),
        "mixer_vce_max_v": float(np.max(blocked["vce_mixer"])),
        "mixer_vbc_max_v": float(np.max(blocked["vbc_mixer"])),
        "follower_vce_min_v": float(np.min(blocked["vce_follower"])),
        "tail_vce_min_v": float(np.min(blocked["vce_tail"])),
    }


# rx_supply

def supply_figures(folder):
    data = linearity.read_waves(Path(folder) / SUPPLY_FILE, SUPPLY_COLUMNS)
    time = data["time"]
    start, stop = IDLE
    if time[0] > start or time[-1] < stop:
        raise linearity.MeasurementError(
            f"{SUPPLY_FILE} spans {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, short of the idle window "
            f"from {start * 1e9:g} to {stop * 1e9:g} ns")

    vdd, collector, emitter = data["v(vdd)"], data["v(xdut.xbuffer.fcoll)"], data["v(xdut.xbuffer.femit)"]
    follower = tones.time_average(time, collector - emitter, start, stop)
    tail = tones.time_average(time, emitter, start, stop)
    return {
        "rx_supply_power_mw": 1e3 * tones.time_average(time, -vdd * data["i(vdd)"], start, stop),
        "buffer_vce_follower_v": follower,
        "buffer_vce_tail_v": tail,
        "buffer_headroom_v": min(follower, tail),
    }


BENCHES = {
    "ac": ac_figures,
    "passive": passive_figures,
    "noise": noise_figures,
    "blocker": blocker_figures,
    "supply": supply_figures,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python3 -m hoatwin.receiver {'|'.join(BENCHES)} [DIR]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("hoatwin.receiver: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except Errors as error:
        print(f"hoatwin.receiver {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"hoatwin.receiver {argv[0]}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.startswith("noise_share_") else f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
