import argparse
import sys
from pathlib import Path

import numpy as np

from hoatwin import linearity
from hoatwin.touchstone import LIMITS, RunError, read_corners

LEVELS_DBM = (-40.0, -30.0, -25.0, -20.0, -17.5, -15.0, -12.5, -10.0, -7.5, -5.0)
DWELL = 12e-9
GUARD = 0.2e-9
MAX_STEP = 4e-12
RECORD = "compression.txt"

# bench name: band, tone, mode. each window is whole periods ending just before the next level's step
BENCHES = {
    "compression_2g44_high": ("2g44", 2.44e9, "high"),
    "compression_2g44_low": ("2g44", 2.44e9, "low"),
    "compression_5g25_high": ("5g25", 5.25e9, "high"),
    "compression_5g25_low": ("5g25", 5.25e9, "low"),
}
WINDOWS = {2.44e9: 10 / 2.44e9, 5.25e9: 21 / 5.25e9}

# rfout and the mixer input as voltage gains from the source's available voltage, q1 as the le coil
# current per volt of emf, which only its change is read from
PROBES = {"rfout": "v(xdut.rfout)", "mixer": "v(mixout)", "q1": "i(l.xdut.xlna.xle.llead_a)"}
EMF = "v(emf)"
COMPRESSION_DB = 1.0


def level_gains(path, frequency):
    waves = linearity.read_waves(path, (EMF, *PROBES.values()))
    window = WINDOWS[frequency]
    gains = {name: [] for name in PROBES}
    for index, target in enumerate(LEVELS_DBM):
        start = (index + 1) * DWELL - GUARD - window
        phasor = {name: linearity.phasors(waves["time"], waves[column], (frequency,), start, window, MAX_STEP)[0]
                  for name, column in (("emf", EMF), *PROBES.items())}
        offered = linearity.offered_dbm(phasor["emf"])
        if abs(offered - target) > linearity.OFFERED_TOLERANCE_DB:
            raise linearity.MeasurementError(
                f"{path}: the source offers {offered:.2f} dBm in the window of the {target:g} dBm level")
        available = abs(phasor["emf"]) / 2
        for name in PROBES:
            gains[name].append(20 * np.log10(abs(phasor[name]) / available))
    return {name: np.array(values) for name, values in gains.items()}


def compression_point(gains_db):
    """Input level at which the gain first moves 1 dB from its value at the lowest level, and the
    direction (-1 compression, +1 expansion), interpolated in dB between levels. None when the gain
    stays within 1 dB up to the top level."""
    change = np.asarray(gains_db) - gains_db[0]
    outside = np.flatnonzero(np.abs(change) >= COMPRESSION_DB)
    if outside.size == 0:
        return None, 0
    index = int(outside[0])
    direction = -1 if change[index] < 0 else 1
    target = direction * COMPRESSION_DB
    low, high = change[index - 1], change[index]
    fraction = (target - low) / (high - low)
    level = LEVELS_DBM[index - 1] + fraction * (LEVELS_DBM[index] - LEVELS_DBM[index - 1])
    return float(level), direction


def point_text(point):
    level, direction = point
    if level is None:
        return f"above {LEVELS_DBM[-1]:g}"
    return f"{level:.1f}" if direction < 0 else f"{level:.1f} (expands)"


def summarise(runs, out, limits=LIMITS):
    runs, out = Path(runs), Path(out)
    corners = list(read_corners(limits))
    results = {}
    for bench, (band, frequency, mode) in BENCHES.items():
        for corner in corners:
            path = runs / "spec" / bench / corner / RECORD
            if not path.is_file():
                raise RunError(f"{path}: missing, no {bench} run at {corner}")
            results[corner, mode, band] = level_gains(path, frequency)

    out.mkdir(parents=True, exist_ok=True)
    lines = ["| corner | mode | band | gain to rfout at -40 dBm (dB) | gain to the mixer input at -40 dBm (dB) "
             "| input P1dB at rfout (dBm) | at the mixer input (dBm) | of Q1's emitter current (dBm) |",
             "|---|---|---|---|---|---|---|---|"]
    rows = ["corner,mode,band,level_dbm,rfout_gain_db,mixer_gain_db,q1_gain_change_db"]
    points = {}
    for corner in corners:
        for mode in ("high", "low"):
            for band in ("2g44", "5g25"):
                gains = results[corner, mode, band]
                found = {name: compression_point(gains[name]) for name in PROBES}
                points[corner, mode, band] = found
                lines.append(f"| {corner} | {mode} | {band} | {gains['rfout'][0]:.2f} | {gains['mixer'][0]:.2f} | "
                             f"{point_text(found['rfout'])} | {point_text(found['mixer'])} | "
                             f"{point_text(found['q1'])} |")
                for index, level in enumerate(LEVELS_DBM):
                    rows.append(f"{corner},{mode},{band},{level:g},{gains['rfout'][index]:.4f},"
                                f"{gains['mixer'][index]:.4f},{gains['q1'][index] - gains['q1'][0]:.4f}")
    (out / "compression.md").write_text("\n".join(lines) + "\n")
    (out / "compression.csv").write_text("\n".join(rows) + "\n")
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoatwin.compression")
    parser.add_argument("runs", help="signoff sim run folder of benches/compression.toml")
    parser.add_argument("out", help="folder for compression.md and compression.csv")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        summarise(options.runs, options.out)
    except (RunError, linearity.MeasurementError) as error:
        print(f"hoatwin.compression: {error}", file=sys.stderr)
        return 1
    print((Path(options.out) / "compression.md").read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
