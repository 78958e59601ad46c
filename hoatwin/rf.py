import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf

Z0 = 50.0
T0 = 290.0
BOLTZMANN = 1.380649e-23

LOW_BAND = (2.40e9, 2.48e9)
HIGH_BAND = (5.15e9, 5.35e9)
CENTRES = {"2g44": 2.44e9, "5g25": 5.25e9}
NOTCH_SPAN = (3.0e9, 4.5e9)
STABILITY_SPAN = (0.1e9, 20e9)

# mu where the amplifier has gain, apart from the reflective low end
ACTIVE_SPAN = (1e9, 20e9)

# frequencies closer than this are the same grid point
GRID_TOLERANCE = 1e3

PORT_FILES = ("port1.txt", "port2.txt")
NOISE_FILES = {"low": "noise_low.raw", "high": "noise_high.raw"}
SHARES_PRINTED = 5

# generator groups, matched in order against the instance path of each noise source
NOISE_GROUPS = (
    # the receiver benches' output buffer and bench mixer load, first, because the buffer's own
    # instance names (xcbias) repeat the core's
    ("buffer", r"xbuffer"),
    ("mixer", r"xmix"),
    ("input_coils", r"xlg|xls"),
    ("emitter_coil", r"xle"),
    ("load_coils", r"xlp|xl1"),
    ("q1", r"xq1_\d+"),
    ("q2", r"xq2_\d+"),
    ("rb", r"xrb"),
    ("mirror", r"xmirror"),
    ("divider", r"xcbias"),
    ("capacitors", r"xinput|xload"),
    ("supply", r"rfeed"),
    # the extracted core renumbers its devices, so they can only be told apart from the coils
    ("core", r"xcore"),
)


class MeasurementError(Exception):
    pass


# grid helpers

def grid_index(frequency, target, source):
    found = np.flatnonzero(np.abs(frequency - target) <= GRID_TOLERANCE)
    if found.size == 0:
        raise MeasurementError(f"{source}: the grid has no point at {target / 1e9:g} GHz")
    return int(found[0])


def span_mask(frequency, span, source):
    low, high = span
    grid_index(frequency, low, source)
    grid_index(frequency, high, source)
    return (frequency >= low - GRID_TOLERANCE) & (frequency <= high + GRID_TOLERANCE)


def check_grid(frequency, source):
    if frequency.size < 2:
        raise MeasurementError(f"{source}: fewer than two frequency points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{source}: the frequency grid does not rise monotonically")


def finite(values, source):
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{source}: non-finite values")


# s-parameters

def read_complex_pairs(path, vectors=2):
    """The table of a wrdata file of complex vectors, frequency, re, im for each, checked as numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasurementError(f"{path}: empty")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: not a numeric table ({error})") from None
    if table.shape[1] != 3 * vectors:
        raise MeasurementError(
            f"{path}: {table.shape[1]} columns, expected {3 * vectors} (freq re im for each vector)")
    finite(table, path)
    return table


def read_port_file(path):
    """Frequency and the complex port voltages v(p1), v(p2) of one wrdata file."""
    table = read_complex_pairs(path)
    if not np.allclose(table[:, 0], table[:, 3], rtol=0, atol=GRID_TOLERANCE):
        raise MeasurementError(f"{path}: the two frequency columns differ")
    frequency = table[:, 0]
    check_grid(frequency, path)
    return frequency, table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def read_sparam(folder):
    """Two-port network from port1.txt (port 1 driven) and port2.txt (port 2 driven)."""
    folder = Path(folder)
    frequency, v1_drive1, v2_drive1 = read_port_file(folder / PORT_FILES[0])
    frequency2, v1_drive2, v2_drive2 = read_port_file(folder / PORT_FILES[1])
    if frequency.shape != frequency2.shape or not np.allclose(frequency, frequency2, rtol=0, atol=GRID_TOLERANCE):
        raise MeasurementError(f"{folder}: {PORT_FILES[0]} and {PORT_FILES[1]} have different frequency grids")

    # 1 V emf behind 50 ohm, so the incident wave is 0.5 V at the driven port
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v1_drive1 - 1
    s[:, 1, 0] = 2 * v2_drive1
    s[:, 0, 1] = 2 * v1_drive2
    s[:, 1, 1] = 2 * v2_drive2 - 1
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0)


def edwards_sinsky_mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def sparam_figures(network):
    frequency = network.f
    source = "s-parameter grid"
    s11_db = network.s_db[:, 0, 0]
    s21_db = network.s_db[:, 1, 0]
    figures = {}

    for label in CENTRES:
        figures[f"s21_{label}_db"] = s21_db[grid_index(frequency, CENTRES[label], source)]

    figures["s11_low_band_db"] = np.max(s11_db[span_mask(frequency, LOW_BAND, source)])
    figures["s11_high_band_db"] = np.max(s11_db[span_mask(frequency, HIGH_BAND, source)])
    figures["s11_worst_db"] = max(figures["s11_low_band_db"], figures["s11_high_band_db"])

    figures["notch_depth_db"] = figures["s21_2g44_db"] - np.min(s21_db[span_mask(frequency, NOTCH_SPAN, source)])

    for label, span in (("", STABILITY_SPAN), ("_active", ACTIVE_SPAN)):
        mu, ghz, inverse_s22 = lowest_mu(network, span, source)
        figures[f"mu_min{label}"] = mu
        figures[f"mu_min{label}_ghz"] = ghz
        figures[f"inv_s22_at_mu_min{label}"] = inverse_s22

    figures["s21_low_band_min_db"] = np.min(s21_db[span_mask(frequency, LOW_BAND, source)])
    figures["s21_high_band_min_db"] = np.min(s21_db[span_mask(frequency, HIGH_BAND, source)])
    return figures


def lowest_mu(network, span, source):
    """Lowest mu over a span, its frequency in GHz, and 1/abs(s22) there."""
    inside = span_mask(network.f, span, source)
    mu = edwards_sinsky_mu(network.s)[inside]
    lowest = int(np.argmin(mu))
    s22 = np.abs(network.s[inside, 1, 1][lowest])
    return mu[lowest], network.f[inside][lowest] / 1e9, 1 / s22 if s22 > 0 else np.inf


# noise

def read_raw_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = path.read_text(errors="replace").split("\n")
    if not any(line.strip() for line in lines):
        raise MeasurementError(f"{path}: empty")
    return lines


def read_noise_raw(path):
    """Frequency and {vector name: values} of an ngspice ascii raw file of a noise spectrum."""
    return parse_noise_plot(read_raw_lines(path), Path(path))


def read_noise_plots(path):
    """[(frequency, {vector name: values})] for each plot of a raw file that appended writes made."""
    lines = read_raw_lines(path)
    starts = sorted({0, *(number for number, line in enumerate(lines) if line.startswith("Title:"))})
    ends = [*starts[1:], len(lines)]
    return [parse_noise_plot(lines[start:end], f"{path}, plot {count}")
            for count, (start, end) in enumerate(zip(starts, ends), start=1)]


def parse_noise_plot(lines, path):
    header = {}
    for number, line in enumerate(lines):
        if line.startswith(("Variables:", "Values:")):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise MeasurementError(f"{path}: no Variables section, not an ascii raw file")
    if not header.get("Plotname", "").startswith("Noise Spectral Density"):
        raise MeasurementError(f"{path}: plot '{header.get('Plotname', '')}' is not a noise spectrum")
    if header.get("Flags") != "real":
        raise MeasurementError(f"{path}: flags '{header.get('Flags', '')}', expected real")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no readable variable or point count") from None

    # names may hold spaces, so the fields are split on tabs
    names = []
    for line in lines[number + 1:number + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 3 or not fields[2]:
            raise MeasurementError(f"{path}: malformed variable line '{line.strip()}'")
        names.append(fields[2])
    if len(names) != count:
        raise MeasurementError(f"{path}: variable list is short or repeats a name")

    # the kit's psp103 gives the flicker noise of the channel and of its edge one name, so a repeated
    # part of an instance is numbered. any other repeat is refused
    listed = set(names)
    seen = {}
    for index, name in enumerate(names):
        seen[name] = seen.get(name, 0) + 1
        if seen[name] > 1:
            if not any(name[:match.start()] in listed for match in re.finditer("_", name)):
                raise MeasurementError(f"{path}: variable list is short or repeats a name")
            names[index] = f"{name}#{seen[name]}"

    rest = lines[number + 1 + count:]
    if not rest or rest[0].strip() != "Values:":
        raise MeasurementError(f"{path}: no Values section after the variables")
    tokens = " ".join(rest[1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasurementError(f"{path}: values that are not numbers") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasurementError(f"{path}: point indices out of order")
    finite(table, path)
    vectors = dict(zip(names, table[:, 1:].T))

    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in vectors:
            raise MeasurementError(f"{path}: no {needed} vector")
    check_grid(vectors["frequency"], path)
    return vectors["frequency"], vectors


def noise_figure_db(inoise):
    """NF from the input-referred noise density (V/rtHz) with a noiseless 50 ohm source."""
    return 10 * np.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * Z0))


def generators(vectors):
    """The per-instance totals among the onoise_* vectors, leaving out their parts."""
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    parts = {name for name in names if any(name[:match.start()] in names for match in re.finditer("_", name))}
    return {name: vectors[name] for name in vectors if name in names - parts}


def noise_group(name):
    path = name[len("onoise_"):].split(".")
    for group, pattern in NOISE_GROUPS:
        if any(re.fullmatch(pattern, part) for part in path):
            return group
    return "other"


def noise_shares(vectors, index, source):
    """{group: share of the output noise power} at one grid point."""
    found = generators(vectors)
    if not found:
        raise MeasurementError(f"{source}: no per-generator noise, run .noise with pts_per_summary")
    total = vectors["onoise_spectrum"][index] ** 2
    shares = {}
    for name, density in found.items():
        group = noise_group(name)
        shares[group] = shares.get(group, 0.0) + density[index] ** 2 / total
    if abs(sum(shares.values()) - 1) > 1e-3:
        raise MeasurementError(f"{source}: generator noise adds up to {sum(shares.values()):.4f} of the output noise")
    return shares


def noise_figures(folder):
    folder = Path(folder)
    figures = {}
    share_lines = {}
    for band, span, label in (("low", LOW_BAND, "2g44"), ("high", HIGH_BAND, "5g25")):
        path = folder / NOISE_FILES[band]
        frequency, vectors = read_noise_raw(path)
        nf_db = noise_figure_db(vectors["inoise_spectrum"])
        figures[f"nf_{band}_band_db"] = np.max(nf_db[span_mask(frequency, span, path)])
        centre = grid_index(frequency, CENTRES[label], path)
        figures[f"nf_{label}_db"] = nf_db[centre]
        shares = noise_shares(vectors, centre, path)
        for group, share in sorted(shares.items(), key=lambda item: -item[1])[:SHARES_PRINTED]:
            share_lines[f"noise_share_{label}_{group}"] = share
    return {**figures, **share_lines}


# command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("sparam", "noise") or len(argv) > 2:
        print("usage: python3 -m hoatwin.rf sparam|noise [DIR]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("hoatwin.rf: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        if argv[0] == "sparam":
            figures = sparam_figures(read_sparam(folder))
        else:
            figures = noise_figures(folder)
    except MeasurementError as error:
        print(f"hoatwin.rf {argv[0]}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.startswith("noise_share_") else f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
