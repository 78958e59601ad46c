import sys
import tomllib
from pathlib import Path

import numpy as np

from hoatwin import noise_parameters, rf

LIMITS = Path("signoff/hoatwin.limits.toml")
CORE = "hoatwin_core"
BENCH = "sparam"
NOISE_BENCH = "noise_parameters"
PASSIVES = ("res", "cap", "hbt")


class RunError(Exception):
    pass


# corner table

def read_corners(limits=LIMITS):
    """{corner name: description} in the order of the corner table."""
    limits = Path(limits)
    try:
        table = tomllib.loads(limits.read_text())
    except FileNotFoundError:
        raise RunError(f"{limits}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{limits}: not readable TOML ({error})") from None

    corners = {}
    for number, corner in enumerate(table.get("corner", []), start=1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise RunError(f"{limits}: corner {number} gives no {', '.join(missing)}")
        sections = [f"{key} {corner[key]}" for key in PASSIVES if key in corner]
        corners[corner["name"]] = ", ".join(
            [f"process {corner['process']}", *sections, f"vdd {corner['vdd']:g} V",
             f"temp {corner['temp']:g} C"])
    if not corners:
        raise RunError(f"{limits}: no corner table")
    return corners


# core netlist of a run

def core_source(runs):
    """The first line of the run's core netlist, which must say that it was extracted."""
    netlist = Path(runs) / "netlists" / f"{CORE}.spice"
    if not netlist.is_file():
        raise RunError(f"{netlist}: missing, so the run does not show which {CORE} netlist it used")
    first = netlist.read_text(errors="replace").split("\n", 1)[0].lstrip("* ").strip()
    if "extracted" not in first:
        raise RunError(f"{netlist}: '{first}' is not an extracted netlist")
    return first


def corner_folder(runs, bench, corner):
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        raise RunError(f"{folder}: missing, no {bench} run at {corner}")
    return folder


# conversion

def comments(corner, description, folder, noise_folder, parameters, source):
    return "\n".join((
        f" Hoatwin S-parameters, port 1 rfin, port 2 rfout, 50 ohm, extracted core ({source}) with its coils",
        f" corner {corner}: {description}",
        f" run {folder}, bench benches/sparam.sp",
        f" noise parameters from {parameters.sources} noiseless source impedances, run {noise_folder},",
        f" bench benches/noise_parameters.sp, largest relative misfit of the fit {parameters.misfit:.1e}",
    ))


def noise_block(parameters, last_frequency):
    """Touchstone version 1 noise rows: frequency, NFmin (dB), |Gamma opt|, its angle (deg), Rn/Z0."""
    frequency = parameters.frequency
    # a reader starts the noise block at the first frequency below the last s-parameter row
    if frequency[0] > last_frequency:
        raise RunError(f"noise parameters start at {frequency[0] / 1e9:g} GHz, above the last "
                       f"S-parameter frequency {last_frequency / 1e9:g} GHz")
    gamma = parameters.gamma_opt(rf.Z0)
    lines = ["! noise parameters: frequency, NFmin (dB), magnitude and angle (deg) of Gamma opt, Rn/50"]
    for hertz, fmin, reflection, rn in zip(frequency, parameters.fmin, gamma, parameters.rn):
        lines.append(f"{hertz:.1f} {10 * np.log10(fmin):.6f} {abs(reflection):.6f} "
                     f"{np.degrees(np.angle(reflection)):.4f} {rn / rf.Z0:.6f}")
    return "\n".join(lines) + "\n"


def convert(runs, out, limits=LIMITS):
    """Writes hoatwin_<corner>.s2p for every corner of the table, only once all of them are read."""
    runs, out = Path(runs), Path(out)
    source = core_source(runs)
    corners = read_corners(limits)

    # stale files would pass for this run's
    for corner in corners:
        (out / f"hoatwin_{corner}.s2p").unlink(missing_ok=True)

    texts = {}
    for corner, description in corners.items():
        folder = corner_folder(runs, BENCH, corner)
        noise_folder = corner_folder(runs, NOISE_BENCH, corner)
        network = rf.read_sparam(folder)
        parameters = noise_parameters.noise_parameters(noise_folder)
        network.comments = comments(corner, description, folder, noise_folder, parameters, source)
        sparameters = network.write_touchstone(f"hoatwin_{corner}.s2p", return_string=True, form="ri",
                                               skrf_comment=False, r_ref=rf.Z0, format_spec_A="{:.10e}",
                                               format_spec_B="{:.10e}", format_spec_freq="{:.1f}")
        texts[corner] = sparameters + noise_block(parameters, network.f[-1])

    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, text in texts.items():
        path = out / f"hoatwin_{corner}.s2p"
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m hoatwin.touchstone RUNS OUT", file=sys.stderr)
        return 2
    try:
        written = convert(*argv)
    except (RunError, rf.MeasurementError) as error:
        print(f"hoatwin.touchstone: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
