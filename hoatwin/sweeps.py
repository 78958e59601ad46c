import argparse
import math
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import numpy as np

from hoatwin import linearity, model
from hoatwin.touchstone import LIMITS, RunError, read_corners

PARAMETERS = Path("build/signoff/hoatwin/spec/model")
OUT = Path("build/linearity")
CARD = "model_parameters.spice"
ORIGIN = "parameters_from.txt"
SWEEP = "two_tone_sweep.csv"
SUMMARY = "summary.md"

# two tones at -20 dBm each peak like one -14 dBm tone, inside the blocker levels at which the
# model's envelope term follows the transistors. above about -18 dBm per tone its gain collapses
LEVELS_DBM = tuple(range(-50, -19, 2))
PROCESSES = 4

# the third-order range: both products rise this many dB per dB of drive, within the tolerance
SLOPE = 3.0
SLOPE_TOLERANCE = 0.5


class SweepError(Exception):
    pass


def label(frequency):
    return f"{frequency / 1e9:.3f}".replace(".", "g")


LOWER_PRODUCT = 2 * model.TWO_TONE[0] - model.TWO_TONE[1]
UPPER_PRODUCT = 2 * model.TWO_TONE[1] - model.TWO_TONE[0]
COLUMNS = (
    "level_dbm",
    *(f"offered_{label(frequency)}_dbm" for frequency in model.TWO_TONE),
    *(f"fundamental_{label(frequency)}_dbm" for frequency in model.TWO_TONE),
    *(f"im3_{label(frequency)}_dbm" for frequency in (LOWER_PRODUCT, UPPER_PRODUCT)),
    "iip3_dbm",
)


# parameters of each corner

def prepare(parameters, out, corner):
    """Copies the corner's model card and esd cell into its sweep folder, after checking that the card is that corner's."""
    card = Path(parameters) / corner / CARD
    if not card.is_file():
        raise SweepError(f"{card}: missing, so there are no model parameters for {corner}")
    first = card.read_text(errors="replace").split("\n", 1)[0]
    if not first.startswith("* hoatwin_core model at corner ") or f" at corner {corner}," not in first:
        raise SweepError(f"{card}: '{first}' is not the hoatwin_core model card of corner {corner}")

    esd = Path(parameters) / corner / model.ESD_CELL
    if not esd.is_file():
        raise SweepError(f"{esd}: missing, so the top level lacks its esd cell at {corner}")

    folder = Path(out) / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SWEEP).unlink(missing_ok=True)
    shutil.copyfile(card, folder / CARD)
    shutil.copyfile(esd, folder / model.ESD_CELL)
    (folder / ORIGIN).write_text(f"{Path(parameters) / corner}\n")

    # wrdata gives 9 significant digits by default, which reads a 4 ps step at 100 ns as 4.0005 ps and
    # fails the step check, so the sweep asks for 11 as the sign-off runs have
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    return folder


# one level

def run_name(level):
    return f"two_tone_minus_{-level}" if level < 0 else f"two_tone_{level}"


def sweep_level(folder, level):
    name = run_name(level)
    model.run_tones(folder, name, "model", [(frequency, level) for frequency in model.TWO_TONE],
                    model.TWO_TONE_WINDOW)
    result = model.two_tone(folder, name)

    # each level's waves take 3 MB, and its deck stays to rerun it
    (Path(folder) / f"{name}.txt").unlink()
    return result


# sweep file

def row(level, result):
    return (level, *result.offered_dbm, *result.fundamental_dbm, *result.im3_dbm, result.iip3_dbm)


def write_sweep(path, rows):
    lines = [",".join(COLUMNS)]
    lines += [",".join(f"{value:.6f}" for value in values) for values in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise SweepError(f"{path}: the header is not {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise SweepError(f"{path} line {number} has {len(fields)} fields, the header {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise SweepError(f"{path}: fewer than two levels")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SweepError(f"{path}: the levels do not rise strictly")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


# figures of a sweep

def product_slopes(sweep):
    """dB per dB of each third-order product at each level, central differences inside the sweep."""
    level = sweep["level_dbm"]
    return [np.gradient(sweep[name], level) for name in COLUMNS if name.startswith("im3_")]


def third_order_levels(sweep):
    """Levels and IIP3 from the lowest level up to the first at which a product leaves the 3:1 slope."""
    inside = np.ones(sweep["level_dbm"].size, bool)
    for slope in product_slopes(sweep):
        inside &= np.abs(slope - SLOPE) <= SLOPE_TOLERANCE

    # a slope that swings through 3 dB per dB above a product null is not the third-order range
    count = int(np.argmin(inside)) if not inside.all() else inside.size
    return sweep["level_dbm"][:count], sweep["iip3_dbm"][:count]


def iip3_at(sweep, level, source):
    match = np.flatnonzero(np.abs(sweep["level_dbm"] - level) < 1e-6)
    if match.size != 1:
        raise SweepError(f"{source}: the sweep has no level at {level:g} dBm")
    return float(sweep["iip3_dbm"][match[0]])


def level_text(levels):
    if not len(levels):
        return "none"
    return f"{levels[0]:g}" if len(levels) == 1 else f"{levels[0]:g} to {levels[-1]:g}"


# summary

def summary(results, parameters, command, seconds, runs, processes=PROCESSES):
    lines = [
        "# Two-tone sweep of the model",
        "",
        f"The Verilog-A model of hoatwin_core was driven with two tones at "
        f"{model.TWO_TONE[0] / 1e9:g} and {model.TWO_TONE[1] / 1e9:g} GHz through 50 ohm, from "
        f"{LEVELS_DBM[0]} to {LEVELS_DBM[-1]} dBm per tone in {LEVELS_DBM[1] - LEVELS_DBM[0]} dB steps, "
        "at each corner with the parameters that the model bench fitted there. These figures come "
        "from the model, not from the transistors. IIP3 is taken against the stronger third-order "
        f"product. The third-order levels run from the lowest level of the sweep up to the last at which "
        f"both products still rise {SLOPE:g} dB per dB within {SLOPE_TOLERANCE:g} dB, from central "
        "differences of the sweep.",
        "",
        f"| Corner | IIP3 at {model.TWO_TONE_DBM:g} dBm (dBm) | IIP3 over the third-order levels (dBm) "
        "| Third-order levels (dBm) | Parameters from |",
        "|---|---|---|---|---|",
    ]
    for corner, outcome in results.items():
        origin = Path(parameters) / corner
        if isinstance(outcome, str):
            lines.append(f"| {corner} | failed: {outcome} | | | {origin} |")
            continue
        levels, iip3 = third_order_levels(outcome)
        spread = f"{iip3.min():.2f} to {iip3.max():.2f}" if len(iip3) else "none"
        reference = iip3_at(outcome, model.TWO_TONE_DBM, corner)
        lines.append(f"| {corner} | {reference:.2f} | {spread} | {level_text(levels)} | {origin} |")
    failed = sum(isinstance(outcome, str) for outcome in results.values())
    lines += [
        "",
        f"Command: `{command}`, {runs} ngspice runs of the model on up to {processes} processes, one "
        f"thread each, in {seconds:.0f} s of wall time.",
    ]
    if failed:
        lines.append(f"{failed} of {len(results)} corners failed, and no sweep file was written for them.")
    return "\n".join(lines) + "\n"


# whole sweep

def sweep(parameters, out, corners, processes=PROCESSES):
    """{corner: sweep table, or the reason it failed}, and the number of ngspice runs started."""
    results, folders = {}, {}
    for corner in corners:
        try:
            folders[corner] = prepare(parameters, out, corner)
        except (SweepError, OSError) as error:
            results[corner] = str(error)

    jobs = [(corner, level) for corner in folders for level in LEVELS_DBM]
    measured = {corner: {} for corner in folders}
    if jobs:
        os.environ["OMP_NUM_THREADS"] = "1"
        with ProcessPoolExecutor(max_workers=min(processes, len(jobs))) as pool:
            futures = {job: pool.submit(sweep_level, folders[job[0]], job[1]) for job in jobs}
            for (corner, level), future in futures.items():
                try:
                    measured[corner][level] = future.result()
                except (model.ModelError, linearity.MeasurementError, OSError, BrokenProcessPool) as error:
                    results.setdefault(corner, f"{level} dBm: {error}")

    for corner in corners:
        if corner in results:
            continue
        path = folders[corner] / SWEEP
        write_sweep(path, [row(level, measured[corner][level]) for level in LEVELS_DBM])
        results[corner] = read_sweep(path)
    return {corner: results[corner] for corner in corners}, len(jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoatwin.sweeps")
    parser.add_argument("--parameters", default=str(PARAMETERS),
                        help="model bench folder with a CORNER/model_parameters.spice for each corner")
    parser.add_argument("--out", default=str(OUT), help="folder for the sweeps and the summary")
    parser.add_argument("--processes", type=int, default=PROCESSES, help=f"ngspice runs at once, 1 to {PROCESSES}")
    arguments = sys.argv[1:] if argv is None else argv
    options = parser.parse_args(arguments)
    if not 1 <= options.processes <= PROCESSES:
        parser.error(f"--processes must be 1 to {PROCESSES}")

    started = time.monotonic()
    out = Path(options.out)
    try:
        corners = list(read_corners(LIMITS))
        out.mkdir(parents=True, exist_ok=True)
        (out / SUMMARY).unlink(missing_ok=True)
        results, runs = sweep(options.parameters, out, corners, options.processes)
        command = " ".join(["python3 -m hoatwin.sweeps", *arguments])
        text = summary(results, options.parameters, command, time.monotonic() - started, runs,
                       options.processes)
        (out / SUMMARY).write_text(text)
    except (RunError, SweepError, OSError) as error:
        print(f"hoatwin.sweeps: {error}", file=sys.stderr)
        return 1

    failures = {corner: outcome for corner, outcome in results.items() if isinstance(outcome, str)}
    for corner, reason in failures.items():
        print(f"hoatwin.sweeps: {corner}: {reason}", file=sys.stderr)
    print(out / SUMMARY)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
