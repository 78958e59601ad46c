import argparse
import hashlib
import json
import posixpath
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import MaxNLocator, NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

from hoatwin import linearity, mismatch, model, power, receiver, rf, sweeps  # noqa: E402
from hoatwin.crossings import CrossingError, read_printed  # noqa: E402
from hoatwin.touchstone import LIMITS, RunError, core_source, corner_folder, read_corners  # noqa: E402

RUN = Path("build/signoff/hoatwin")
MISMATCH_RUN = Path("build/mismatch/runs")
LINEARITY_RUN = Path("build/linearity")
OUT = Path("doc")

SIZE = (6.4, 3.6)
DPI = 100
BANDS = (rf.LOW_BAND, rf.HIGH_BAND)
SPARAM_SPAN = (0.1e9, 10e9)
MU_TICKS = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20)
SAMPLE_FOLDER = re.compile(rf"{mismatch.CORNER}_sample_(\d+)")

MODEL_BENCH = "model"
KINDS = ("transistors", "model")
SPECTRUM_CORNER = "tt"
SPECTRUM_SPAN = (2.40e9, 2.48e9)
SPECTRUM_FLOOR_DBM = -180.0
BLOCKER_HEADER = "blocker_dbm,gain_2g44_db"
WAKE_SPAN = (power.WAKE_EDGE - 20e-9, power.WAKE_EDGE + 380e-9)


class Source:
    """One signoff run folder with the corner table and the core netlist it was simulated on."""

    def __init__(self, runs, limits=LIMITS):
        self.runs = Path(runs)
        if not self.runs.is_dir():
            raise RunError(f"{self.runs}: no such run folder")
        self.netlist = core_source(self.runs)
        self.limits = Path(limits)
        self.corners = list(read_corners(limits))
        self.origin = run_origin(self.runs)

    def caption(self):
        return f"extracted core ({self.netlist}), {self.origin}"

    def folder(self, bench, corner):
        return corner_folder(self.runs, bench, corner)


def git(*arguments):
    try:
        return subprocess.run(["git", *arguments], capture_output=True, check=True,
                              cwd=Path(__file__).resolve().parents[1]).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"git {' '.join(arguments)} failed: {error}") from None


def run_origin(runs):
    """Names a run by its configuration and commit, never by its folder.

    A signoff run's report lists the hash of every file it read, and each file under git must equal
    HEAD's. A signoff sim run of make mismatch has no report, and its summary gives the revision."""
    report = runs / "report.json"
    if report.is_file():
        try:
            content = json.loads(report.read_text())
            name, inputs = content["name"], content["inputs"]
        except (ValueError, KeyError, TypeError) as error:
            raise RunError(f"{report}: no name and inputs ({error})") from None
        head = git("rev-parse", "--short", "HEAD").decode().strip()
        differing = []
        for recorded, digest in sorted(inputs.items()):
            path = posixpath.normpath(recorded)
            if path.startswith("build/"):
                continue
            committed = hashlib.sha256(git("show", f"HEAD:{path}")).hexdigest()
            if committed != digest:
                differing.append(path)
        if differing:
            raise RunError(f"{report}: the run read {', '.join(differing)} other than at commit {head}, "
                           "so run it again on a commit")
        return f"signoff run of signoff/{name}.toml at commit {head}"

    summary = runs.parent / "summary.md"
    if not summary.is_file():
        raise RunError(f"{runs}: neither report.json nor ../summary.md, so the run's commit is unknown")
    found = re.search(r"`(signoff sim signoff/\S+\.toml)[^`]*` \(exit 0[^)]*\) on ip/ and benches/ at "
                      r"commit (\w+) with no local changes", summary.read_text())
    if not found:
        raise RunError(f"{summary}: no clean commit and command of the run")
    return f"{found.group(1).replace('signoff sim', 'signoff sim of')} at commit {found.group(2)}"


class Sweeps:
    """The make linearity folder, with a two-tone sweep of the model at every corner of the table."""

    def __init__(self, folder, limits=LIMITS):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise RunError(f"{self.folder}: no such folder, run make linearity first")
        self.corners = list(read_corners(limits))
        origins = set()
        for corner in self.corners:
            note = self.folder / corner / sweeps.ORIGIN
            if not note.is_file():
                raise RunError(f"{note}: missing, run make linearity first")
            origins.add(str(Path(note.read_text().strip()).parent))
        if len(origins) != 1:
            raise RunError(f"{self.folder}: the corners were swept with parameters from {len(origins)} runs")
        self.origin = origins.pop()
        self.fitted_by = None

    def caption(self):
        if self.fitted_by is None:
            raise RunError(f"{self.folder}: the swept parameters were not checked against a run")
        return f"model, make linearity on the parameters fitted in the {self.fitted_by}"

    def check_parameters(self, runs):
        """The swept model cards must be the ones that the run's model bench fitted."""
        for corner in self.corners:
            swept = self.folder / corner / sweeps.CARD
            fitted = corner_folder(runs, MODEL_BENCH, corner) / sweeps.CARD
            for card in (swept, fitted):
                if not card.is_file():
                    raise RunError(f"{card}: missing")
            if swept.read_bytes() != fitted.read_bytes():
                raise RunError(f"{swept} differs from {fitted}, run make linearity again on that run")
        self.fitted_by = run_origin(Path(runs))


def limit(limits, row, side):
    rows = {spec.get("name"): spec for spec in tomllib.loads(Path(limits).read_text()).get("spec", [])}
    if row not in rows or side not in rows[row]:
        raise RunError(f"{limits}: no {side} limit for row {row}")
    return rows[row][side]


# readers, every corner or none

def read_sparameters(source):
    return {corner: rf.read_sparam(source.folder("sparam", corner)) for corner in source.corners}


def read_noise_figures(source):
    """{corner: [(frequency, NF in dB) of each band]} over the two bands of the noise bench."""
    curves = {}
    for corner in source.corners:
        folder = source.folder("noise", corner)
        curves[corner] = []
        for band, span in zip(("low", "high"), BANDS):
            path = folder / rf.NOISE_FILES[band]
            frequency, vectors = rf.read_noise_raw(path)
            inside = rf.span_mask(frequency, span, path)
            curves[corner].append((frequency[inside], rf.noise_figure_db(vectors["inoise_spectrum"])[inside]))
    return curves


def read_model_s21(source):
    """{corner: (frequency, transistor S21, model S21, {centre: error})}, S21 in dB."""
    curves = {}
    for corner in source.corners:
        folder = source.folder(MODEL_BENCH, corner)
        frequency, transistors = model.s21_db(folder / "s21_transistors.txt")
        other, modelled = model.s21_db(folder / "s21_model.txt")
        model.same_grid(frequency, other, folder)
        errors = {}
        for name, centre in rf.CENTRES.items():
            index = rf.grid_index(frequency, centre, folder)
            errors[name] = linearity.s21_error_db(modelled[index], transistors[index])
        curves[corner] = (frequency, transistors, modelled, errors)
    return curves


def read_two_tone_spectrum(source):
    """{kind: (bin frequencies, output power in dBm, two-tone figures)} of the steady window at tt."""
    if SPECTRUM_CORNER not in source.corners:
        raise RunError(f"{source.limits}: no corner {SPECTRUM_CORNER} for the two-tone spectrum")
    folder = source.folder(MODEL_BENCH, SPECTRUM_CORNER)
    window = model.TWO_TONE_WINDOW
    bins = np.arange(round(SPECTRUM_SPAN[0] * window), round(SPECTRUM_SPAN[1] * window) + 1) / window
    spectra = {}
    for kind in KINDS:
        time, emf, out = model.waves(folder, f"two_tone_{kind}.txt")
        figures = linearity.two_tone(time, emf, out, *model.TWO_TONE, model.SETTLE, window, model.MAX_STEP)
        output = linearity.phasors(time, out, bins, model.SETTLE, window, model.MAX_STEP)
        spectra[kind] = (bins, np.array([linearity.delivered_dbm(phasor) for phasor in output]), figures)
    return spectra


def read_blocker_file(path, valid_dbm=None):
    """Blocker powers, the change of the 2.44 GHz gain at each, and the 1 dB point found in them."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != BLOCKER_HEADER:
        raise RunError(f"{path}: the header is not {BLOCKER_HEADER}")
    rows = [line.split(",") for line in lines[1:]]
    if any(len(fields) != 2 for fields in rows):
        raise RunError(f"{path}: a row does not hold two fields")
    if not rows or rows[0][0] != "none":
        raise RunError(f"{path}: the first row is not the gain with no blocker")
    try:
        reference = float(rows[0][1])
        power = np.array([float(level) for level, _ in rows[1:]])
        gain = np.array([float(value) for _, value in rows[1:]])
    except ValueError:
        raise RunError(f"{path}: a value is not a number") from None
    crossing = linearity.cross_compression(power, gain, reference, valid_dbm=valid_dbm)
    return power, gain - reference, crossing


def read_model_printed(folder):
    """Figures that the model bench printed, from its command log."""
    log = folder / "command.log"
    if not log.is_file():
        raise RunError(f"{log}: missing")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                figures[name] = float(value)
            except ValueError:
                raise RunError(f"{log}: {name} = {value} is not a number") from None
    return figures


def read_blocker(source):
    """{corner: (powers, model gain change, 1 dB point, highest valid level, {level: transistors' change})}."""
    curves = {}
    for corner in source.corners:
        folder = source.folder(MODEL_BENCH, corner)
        printed = read_model_printed(folder)
        names = [f"blocker_{kind}_m{-level}_db" for level in model.CHECK_DBM for kind in ("error", "transistors")]
        missing = [name for name in names if name not in printed]
        if missing:
            raise RunError(f"{folder / 'command.log'}: no {', '.join(missing)}")
        errors = [printed[f"blocker_error_m{-level}_db"] for level in model.CHECK_DBM]
        valid = linearity.valid_level(model.CHECK_DBM, errors, model.BLOCKER_ERROR_DB)
        power, change, crossing = read_blocker_file(
            folder / "blocker.csv", model.BLOCKER_DBM[0] - 1 if valid is None else valid)
        transistors = {level: printed[f"blocker_transistors_m{-level}_db"] for level in model.CHECK_DBM}
        curves[corner] = (power, change, crossing, valid, transistors)
    return curves


def read_rx_gain(source):
    """{corner: (frequency, receiver gain in dB)} from the wide sweep of the rx_ac bench."""
    return {corner: receiver.wide_gain(source.folder("rx_ac", corner)) for corner in source.corners}


def read_wake(source):
    """{corner: (time from en rising, Ic1, vb2)} through the wake of the power_cycle bench."""
    courses = {}
    for corner in source.corners:
        path = source.folder("power_cycle", corner) / power.CYCLE_FILE
        try:
            data = power.read_waves(path, power.CYCLE_COLUMNS)
        except power.MeasurementError as error:
            raise RunError(str(error)) from error
        time = data["time"]
        inside = (time >= WAKE_SPAN[0]) & (time <= WAKE_SPAN[1])
        if time[0] > WAKE_SPAN[0] or time[-1] < WAKE_SPAN[1]:
            raise RunError(f"{path}: the record does not span the wake")
        courses[corner] = (time[inside] - power.WAKE_EDGE, data[power.IC1][inside], data[power.VB2][inside])
    return courses


def read_sweeps(source):
    tables = {}
    for corner in source.corners:
        path = source.folder / corner / sweeps.SWEEP
        if not path.is_file():
            raise RunError(f"{path}: missing, run make linearity first")
        tables[corner] = sweeps.read_sweep(path)
    return tables


def read_mismatch_gains(source):
    """{figure: values of samples 1 to N} of the printed S21 at both band centres."""
    bench = source.runs / "spec" / "sparam"
    found = sorted(int(SAMPLE_FOLDER.fullmatch(path.name)[1]) for path in bench.glob("*")
                   if path.is_dir() and SAMPLE_FOLDER.fullmatch(path.name))
    if found != list(range(1, mismatch.SAMPLES + 1)):
        raise RunError(f"{bench}: {len(found)} mismatch sample folders, expected samples 1 to {mismatch.SAMPLES}")

    gains = {f"s21_{label}_db": [] for label in rf.CENTRES}
    for sample in found:
        folder = bench / f"{mismatch.CORNER}_sample_{sample}"
        printed = read_printed(folder)
        for figure, values in gains.items():
            if figure not in printed:
                raise RunError(f"{folder}: no {figure} printed")
            values.append(printed[figure])
    return {figure: np.array(values) for figure, values in gains.items()}


# drawing

def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI, squeeze=False)
    return figure, axes[0]


def finish(figure, title, source, path, caption=None):
    figure.suptitle(title, fontsize=10)
    figure.text(0.5, 0.01, caption or source.caption(), ha="center", va="bottom", fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def shade_bands(axis):
    for low, high in BANDS:
        axis.axvspan(low / 1e9, high / 1e9, color="0.9", zorder=0)


def draw_s21_s11(networks, source, path):
    figure, (gain, match) = new_figure(2)
    for index, corner in enumerate(source.corners):
        network = networks[corner]
        inside = rf.span_mask(network.f, SPARAM_SPAN, f"{corner} s-parameters")
        ghz = network.f[inside] / 1e9
        gain.plot(ghz, network.s_db[inside, 1, 0], color=f"C{index}", lw=1, label=corner)
        match.plot(ghz, network.s_db[inside, 0, 0], color=f"C{index}", lw=1, label=corner)
    for axis, label in ((gain, "S21 (dB)"), (match, "S11 (dB)")):
        shade_bands(axis)
        axis.set_xlim(SPARAM_SPAN[0] / 1e9, SPARAM_SPAN[1] / 1e9)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(True, lw=0.3)
    match.legend(fontsize=7, loc="lower right")
    finish(figure, "S21 and S11 into 50 ohm", source, path)


def draw_nf(curves, source, path):
    figure, axes = new_figure(2)
    rows = ("nf_low_band", "nf_high_band")
    for band, (axis, row) in enumerate(zip(axes, rows)):
        for index, corner in enumerate(source.corners):
            frequency, nf_db = curves[corner][band]
            axis.plot(frequency / 1e9, nf_db, color=f"C{index}", lw=1, marker=".", ms=3, label=corner)
        axis.axhline(limit(source.limits, row, "max"), color="tab:gray", ls="--", lw=1, label="limit")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("NF (dB)")
        axis.set_ylim(bottom=0)
        axis.grid(True, lw=0.3)
    axes[1].legend(fontsize=7, loc="lower right", ncol=2)
    finish(figure, "Noise figure from .noise, 50 ohm source", source, path)


def draw_mu(networks, source, path):
    figure, (axis,) = new_figure()
    for index, corner in enumerate(source.corners):
        network = networks[corner]
        inside = rf.span_mask(network.f, rf.STABILITY_SPAN, f"{corner} s-parameters")
        mu = rf.edwards_sinsky_mu(network.s)[inside]
        axis.plot(network.f[inside] / 1e9, mu, color=f"C{index}", lw=1,
                  label=f"{corner}, lowest {mu.min():.4f}")
    axis.axhline(1, color="tab:gray", ls="--", lw=1, label="mu = 1")
    shade_bands(axis)
    axis.set_xscale("log")
    axis.set_xlim(rf.STABILITY_SPAN[0] / 1e9, rf.STABILITY_SPAN[1] / 1e9)
    axis.set_xticks(MU_TICKS, [f"{tick:g}" for tick in MU_TICKS])
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("mu")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, loc="upper left")
    finish(figure, "Edwards-Sinsky mu", source, path)


def draw_mismatch(gains, source, path):
    figure, axes = new_figure(2)
    for axis, (label, centre) in zip(axes, rf.CENTRES.items()):
        values = gains[f"s21_{label}_db"]
        stats = mismatch.statistics(list(values))
        axis.hist(values, bins=15, color="tab:blue", edgecolor="white", lw=0.5)
        axis.set_xlabel(f"S21 at {centre / 1e9:g} GHz (dB)")
        axis.set_ylabel("samples")
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))
        axis.set_title(f"mean {stats['mean']:.2f}, sigma {stats['sigma']:.3f}, lowest {stats['lowest']:.2f} (dB)",
                       fontsize=8)
    finish(figure, f"S21 over {len(values)} fixed-seed mismatch samples at {mismatch.CORNER}", source, path)


def style_key(styles):
    return [Line2D([], [], color="black", lw=1, ls=style, label=label) for label, style in styles]


def draw_model_s21(curves, source, path):
    figure, (axis,) = new_figure()
    handles = []
    for index, corner in enumerate(source.corners):
        frequency, transistors, modelled, errors = curves[corner]
        inside = rf.span_mask(frequency, SPARAM_SPAN, f"{corner} model S21")
        ghz = frequency[inside] / 1e9
        error_text = ", ".join(f"{errors[name]:.2f}" for name in rf.CENTRES)
        handles += axis.plot(ghz, transistors[inside], color=f"C{index}", lw=1, label=f"{corner}  {error_text}")
        axis.plot(ghz, modelled[inside], color=f"C{index}", lw=1.2, ls=(0, (3, 2)))
    handles += style_key((("transistors", "-"), ("model", (0, (3, 2)))))
    shade_bands(axis)
    axis.set_xlim(SPARAM_SPAN[0] / 1e9, SPARAM_SPAN[1] / 1e9)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.grid(True, lw=0.3)
    centres = ", ".join(f"{centre / 1e9:g}" for centre in rf.CENTRES.values())
    axis.legend(handles=handles, fontsize=7, title=f"error at {centres} GHz (dB)", title_fontsize=7,
                loc="lower right", ncol=2)
    finish(figure, "S21 of the model and of the transistors", source, path, f"model against the {source.caption()}")


def draw_two_tone(spectra, source, path):
    figure, (axis,) = new_figure()
    width = 0.4 / model.TWO_TONE_WINDOW / 1e9
    top = SPECTRUM_FLOOR_DBM
    for index, kind in enumerate(KINDS):
        bins, power, figures = spectra[kind]
        shown = np.maximum(power, SPECTRUM_FLOOR_DBM)
        top = max(top, shown.max())
        offset = (index - 0.5) * width
        axis.bar(bins / 1e9 + offset, shown - SPECTRUM_FLOOR_DBM, width, bottom=SPECTRUM_FLOOR_DBM,
                 color=f"C{index}", label=f"{kind}, IIP3 {figures.iip3_dbm:.2f} dBm")
    offered = np.mean(spectra["model"][2].offered_dbm)
    axis.set_xlim(SPECTRUM_SPAN[0] / 1e9 - width, SPECTRUM_SPAN[1] / 1e9 + width)
    axis.set_ylim(SPECTRUM_FLOOR_DBM, top + 10)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("output power into 50 ohm (dBm)")
    axis.grid(True, axis="y", lw=0.3)
    axis.legend(fontsize=7, loc="upper left")
    tones = " and ".join(f"{frequency / 1e9:g}" for frequency in model.TWO_TONE)
    finish(figure, f"Output spectrum at {SPECTRUM_CORNER}, tones at {tones} GHz, {offered:.0f} dBm each",
           source, path, f"model against the {source.caption()}")


def draw_iip3(tables, source, path):
    figure, (axis,) = new_figure()
    tone_columns = [name for name in sweeps.COLUMNS if name.startswith("fundamental_")]
    product_columns = [name for name in sweeps.COLUMNS if name.startswith("im3_")]
    offered_columns = [name for name in sweeps.COLUMNS if name.startswith("offered_")]
    handles = []
    for index, corner in enumerate(source.corners):
        table = tables[corner]
        tone = np.mean([table[name] for name in tone_columns], axis=0)
        product = np.max([table[name] for name in product_columns], axis=0)
        handles += axis.plot(table["level_dbm"], tone, color=f"C{index}", lw=1, label=corner)
        axis.plot(table["level_dbm"], product, color=f"C{index}", lw=1, ls="--")

    # extrapolated from the bench's two-tone level at tt, as the printed iip3
    table = tables[SPECTRUM_CORNER]
    row = int(np.argmin(np.abs(table["level_dbm"] - model.TWO_TONE_DBM)))
    if abs(table["level_dbm"][row] - model.TWO_TONE_DBM) > 1e-6:
        raise RunError(f"{source.folder}: the {SPECTRUM_CORNER} sweep has no level at {model.TWO_TONE_DBM:g} dBm")
    level = np.mean([table[name][row] for name in offered_columns])
    tone = np.mean([table[name][row] for name in tone_columns])
    product = max(table[name][row] for name in product_columns)
    iip3 = table["iip3_dbm"][row]
    drive = np.array([level, iip3])
    axis.plot(drive, tone + (drive - level), color="black", lw=0.8, ls=":")
    axis.plot(drive, product + 3 * (drive - level), color="black", lw=0.8, ls=":")
    oip3 = tone + iip3 - level
    axis.plot([iip3], [oip3], "o", color="black", ms=4)
    axis.annotate(f"{SPECTRUM_CORNER} IIP3 {iip3:.1f} dBm", (iip3, oip3), fontsize=7, xytext=(-6, 6),
                  textcoords="offset points", ha="right", va="bottom")
    axis.set_ylim(top=oip3 + 15)

    handles += style_key((("output tone", "-"), ("third-order product", "--"),
                          (f"{SPECTRUM_CORNER} from {model.TWO_TONE_DBM:g} dBm", ":")))
    axis.set_xlim(table["level_dbm"][0], max(table["level_dbm"][-1], iip3) + 2)
    axis.set_xlabel("input power per tone (dBm)")
    axis.set_ylabel("output power per tone (dBm)")
    axis.grid(True, lw=0.3)
    axis.legend(handles=handles, fontsize=7, loc="lower right", ncol=2)
    tones = " and ".join(f"{frequency / 1e9:g}" for frequency in model.TWO_TONE)
    finish(figure, f"Two tones at {tones} GHz, stronger third-order product", source, path)


def draw_blocker(curves, source, path):
    figure, (axis,) = new_figure()
    for index, corner in enumerate(source.corners):
        power, change, (crossing, direction, bound), valid, transistors = curves[corner]
        if bound:
            text = f"within 1 dB up to {crossing:g} dBm"
        else:
            text = f"{direction:+d} dB at {crossing:.1f} dBm"
        shown = power <= (model.CHECK_DBM[0] if valid is None else valid) + 1e-9
        axis.plot(power[shown], change[shown], color=f"C{index}", lw=1, marker=".", ms=4, label=f"{corner}, {text}")
        levels = sorted(transistors)
        axis.plot(levels, [transistors[level] for level in levels], color=f"C{index}", ls="none", marker="x", ms=6)
    for step in (1, -1):
        axis.axhline(step, color="tab:gray", ls="--", lw=1)
    axis.plot([], [], color="black", ls="none", marker="x", label="transistors")
    axis.set_xlabel(f"{model.CONCURRENT[1] / 1e9:g} GHz blocker power (dBm)")
    axis.set_ylabel("gain change (dB)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, loc="lower left")
    finish(figure, f"{model.CONCURRENT[0] / 1e9:g} GHz gain under a blocker, probe at {model.PROBE_DBM:g} dBm",
           source, path, f"model fitted to the {source.caption()}")


def draw_rx_gain(curves, source, path):
    figure, (axis,) = new_figure()
    for index, corner in enumerate(source.corners):
        frequency, gain_db = curves[corner]
        inside = rf.span_mask(frequency, SPARAM_SPAN, f"{corner} receiver gain")
        axis.plot(frequency[inside] / 1e9, gain_db[inside], color=f"C{index}", lw=1, label=corner)
    shade_bands(axis)
    axis.set_xlim(SPARAM_SPAN[0] / 1e9, SPARAM_SPAN[1] / 1e9)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain to the mixer input (dB)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, loc="lower right")
    finish(figure, "Receiver gain, source's available voltage to the mixer transconductor base", source, path,
           f"extracted core and buffer with the bench mixer load, {source.origin}")


def draw_wake(courses, source, path):
    figure, (current, base) = new_figure(2)
    for index, corner in enumerate(source.corners):
        time, ic1, vb2 = courses[corner]
        current.plot(time * 1e9, ic1 * 1e3, color=f"C{index}", lw=1, label=corner)
        base.plot(time * 1e9, vb2, color=f"C{index}", lw=1, label=corner)
    for axis, label in ((current, "Ic1 (mA)"), (base, "vb2 (V)")):
        axis.axvline(0, color="0.5", lw=0.6, ls="--")
        axis.set_xlabel("time from en rising (ns)")
        axis.set_ylabel(label)
        axis.grid(True, lw=0.3)
    current.legend(fontsize=7, loc="lower right")
    finish(figure, "Wake: Ic1 and vb2 after en rises, references stepped with en", source, path,
           f"extracted core and buffer with the bench mixer load, {source.origin}")


# plot name: source folder, reader, drawer
PLOTS = {
    "s21_s11": ("run", read_sparameters, draw_s21_s11),
    "nf": ("run", read_noise_figures, draw_nf),
    "mu": ("run", read_sparameters, draw_mu),
    "mismatch": ("mismatch", read_mismatch_gains, draw_mismatch),
    "model_s21": ("run", read_model_s21, draw_model_s21),
    "two_tone": ("run", read_two_tone_spectrum, draw_two_tone),
    "iip3": ("linearity", read_sweeps, draw_iip3),
    "blocker": ("run", read_blocker, draw_blocker),
    "rx_gain": ("run", read_rx_gain, draw_rx_gain),
    "wake": ("run", read_wake, draw_wake),
}
SOURCES = {"run": Source, "mismatch": Source, "linearity": Sweeps}


def draw(folders, out, names=tuple(PLOTS), limits=LIMITS):
    """Reads every plot's data, then draws them all, so a missing file leaves no plot half-made."""
    sources = {kind: SOURCES[kind](folder, limits) for kind, folder in folders.items()
               if any(PLOTS[name][0] == kind for name in names)}
    if "linearity" in sources:
        if "run" not in folders:
            raise RunError("the linearity plots need the run folder, to check the swept model parameters")
        sources["linearity"].check_parameters(folders["run"])
    data = {}
    for name in names:
        kind, reader, _ = PLOTS[name]
        data[name] = reader(sources[kind])

    out = Path(out)
    if not out.is_dir():
        raise RunError(f"{out}: no such folder for the plots")
    written = []
    for name in names:
        kind, _, drawer = PLOTS[name]
        path = out / f"{name}.png"
        drawer(data[name], sources[kind], path)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoatwin.plots")
    parser.add_argument("--run", default=str(RUN), help="signoff run folder")
    parser.add_argument("--mismatch", default=str(MISMATCH_RUN), help="run folder of make mismatch")
    parser.add_argument("--linearity", default=str(LINEARITY_RUN), help="folder of make linearity")
    parser.add_argument("--out", default=str(OUT), help="folder for the PNGs")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)} (default all)")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")

    try:
        written = draw({"run": options.run, "mismatch": options.mismatch, "linearity": options.linearity},
                       options.out, tuple(options.plots) or tuple(PLOTS))
    except (RunError, rf.MeasurementError, CrossingError, linearity.MeasurementError, model.ModelError,
            sweeps.SweepError) as error:
        print(f"hoatwin.plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path} ({path.stat().st_size / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
