import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hoatwin import linearity, rf

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "hoatwin_core.osdi"
DECKS = ROOT / "benches" / "model"
COIL = ROOT / "ip" / "coil.spice"
TOP = ROOT / "ip" / "hoatwin.spice"

# the top level holds the esd cell beside the core, so the model runs carry it as the transistor runs do
ESD_CELL = "esd_cell.spice"

PORTS = ("rfin", "tank", "gate", "emit", "coll", "notch", "rfout", "vdd", "gnd", "iref", "en")
LABELLED = ("base", "mid", "vb2")

# en carries no signal in the model, so its wiring capacitance goes to the nets it couples to
NETS = tuple(port for port in PORTS if port != "en") + LABELLED

# power-down switches, conducting while en is high: the nmos gated by en and the pmos gated by the
# inverter output. the model takes the conducting ones as resistors and leaves the others out
SWITCHES = ("sg13_hv_nmos", "sg13_hv_pmos")

CENTRES = rf.CENTRES
Z0 = rf.Z0
BOLTZMANN = rf.BOLTZMANN
CHARGE = 1.602176634e-19
KELVIN = 273.15

# one grid for every ac run, 10 MHz steps, so both centres are grid points
AC_POINTS = 991
AC_START = 0.1e9
AC_STOP = 10e9

# the mirror is read at the two-tone spacing, where it sets the base bias seen by the mixing products
MIRROR_FREQUENCY = 10e6

# the npn13G2 card scales rbx and re from this temperature
TNOM = 27.0

# mims and resistors of the core by the nets they join, as named in the model
MIM_BRANCHES = {
    ("rfin", "tank"): "cg",
    ("base", "gate"): "ccouple",
    ("base", "emit"): "cbe",
    ("coll", "vdd"): "cp",
    ("notch", "vdd"): "c1",
    ("coll", "rfout"): "cout",
    ("gnd", "vdd"): "cdec",
    ("gnd", "iref"): "cbypass",
    ("gnd", "vb2"): "cvb2",
}
RESISTOR_BRANCHES = {
    ("base", "iref"): "rfeed",
    ("vb2", "vdd"): "rtop",
    ("gnd", "vb2"): "rbottom",
}
WIRE_PAIRS = (
    ("base", "emit"), ("emit", "mid"), ("iref", "vdd"), ("mid", "vb2"), ("iref", "mid"),
    ("coll", "mid"), ("base", "gate"), ("coll", "rfout"), ("gate", "iref"), ("rfin", "tank"),
    ("coll", "vdd"), ("notch", "vdd"), ("iref", "vb2"), ("base", "mid"), ("vb2", "vdd"),
)

# the extraction ties each floating resistor body to ground through this much or more
FLOAT_TIE = 1e12

# a resistor branch of the reduced network that the model does not hold must stay below this
STRAY_CONDUCTANCE = 1e-9


class ModelError(Exception):
    pass


# netlist of the core

def core_body(text):
    match = re.search(r"^\.subckt\s+hoatwin_core\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ModelError("the netlist holds no subcircuit hoatwin_core")
    lines = match.group(1).splitlines()
    header = lines[0].split()
    if tuple(name.lower() for name in header) != PORTS:
        raise ModelError(f"hoatwin_core has ports {' '.join(header)}, the model {' '.join(PORTS)}")
    return [line for line in lines[1:] if line.strip() and not line.startswith("*")]


def cell_block(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"the netlist holds no subcircuit {name}")
    return match.group(0)


def write_esd_cell(folder, header, netlist):
    """The esd cell of the netlist with the kit's diode models and the corner's temperature."""
    lines = [line for line in Path(header).read_text().splitlines()
             if "cornerDIO.lib" in line or line.lower().startswith(".temp")]
    if len(lines) != 2:
        raise ModelError(f"{header}: expected one cornerDIO.lib line and one .temp line")
    text = "\n".join(lines + [cell_block(Path(netlist).read_text(), "hoatwin_esd"), ""])
    (Path(folder) / ESD_CELL).write_text(text)


def parse_core(text):
    """MIMs, resistors, switches and wiring capacitances of the core netlist, by their nets."""
    mims, resistors, switches, wires = [], [], [], []
    devices = 0
    for line in core_body(text):
        fields = line.split()
        name = fields[0].lower()
        if name.startswith("c"):
            if len(fields) != 4:
                raise ModelError(f"unparsed capacitor line: {line}")
            wires.append((fields[1].lower(), fields[2].lower(), parse_value(fields[3], line)))
            continue
        if name.startswith("r") and len(fields) == 4 and parse_value(fields[3], line) >= FLOAT_TIE:
            continue
        if not name.startswith("x"):
            raise ModelError(f"unparsed line in hoatwin_core: {line}")
        positional = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        model = positional[-1].lower()
        nodes = [node.lower() for node in positional[:-1]]
        if model == "cap_cmim":
            mims.append((nodes[0], nodes[1], parameters["w"], parameters["l"]))
        elif model in ("rppd", "rsil", "rhigh"):
            resistors.append((model, nodes[0], nodes[1], parameters["w"], parameters["l"]))
        elif model in SWITCHES:
            if len(nodes) != 4:
                raise ModelError(f"unparsed switch line: {line}")
            size = " ".join(f"{key}={value}" for key, value in sorted(parameters.items()))
            switches.append((model, *nodes[:3], size))
        elif model == "npn13g2":
            devices += 1
        else:
            raise ModelError(f"the model has no part for {model}: {line}")
    if not mims or not resistors or not devices:
        raise ModelError("the core netlist lacks mims, resistors or devices")
    return {"mims": mims, "resistors": resistors, "switches": conducting(switches), "wires": wires}


def conducting(switches):
    """The switches that conduct with en high, as (model, drain, source, size)."""
    inverted = {drain for model, drain, gate, source, _ in switches
                if gate == "en" and model == "sg13_hv_pmos" and source == "vdd"}
    found = []
    for model, drain, gate, source, size in switches:
        if gate == "en":
            on = model == "sg13_hv_nmos"
        elif gate in inverted:
            on = model == "sg13_hv_pmos"
        else:
            raise ModelError(f"the {model} between {drain} and {source} has its gate on {gate}, "
                             "neither en nor the inverted en")
        if on:
            found.append((model, drain, source, size))
    return found


def parse_value(text, line):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ModelError(f"unparsed value {text}: {line}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def mim_sizes(core):
    return sorted({(width, length) for _, _, width, length in core["mims"]})


def resistor_sizes(core):
    return sorted({(model, width, length) for model, _, _, width, length in core["resistors"]})


def switch_sizes(core):
    return sorted({(model, size) for model, _, _, size in core["switches"]})


# ngspice

def start_ngspice(folder, name, deck):
    """Start one ngspice run of a deck given as text, in folder."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    return launch(folder, name, folder, f"{name}.sp", {})


def start_deck(folder, name, deck, settings, outputs, sizes=None):
    """Start one deck of benches/model in a folder of its own, with what changes in its run.spice.

    outputs maps what the deck writes to the name it takes in folder once the run is done.
    """
    folder = Path(folder)
    work = folder / name
    work.mkdir(exist_ok=True)
    shutil.copyfile(DECKS / deck, work / deck)
    (work / "run.spice").write_text(settings)
    if sizes is not None:
        (work / "sizes.spice").write_text(sizes)

    # make linearity sets its digits in its own .spiceinit, which ngspice reads from the working folder
    init = folder / ".spiceinit"
    if init.is_file():
        shutil.copyfile(init, work / ".spiceinit")
    return launch(folder, name, work, deck, outputs)


def launch(folder, name, work, deck, outputs):
    log = open(folder / f"{name}.log", "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        log.close()
        raise ModelError("ngspice is not on PATH") from None
    return {"folder": folder, "name": name, "work": work, "outputs": outputs, "process": process, "log": log}


def finish_ngspice(run):
    code = run["process"].wait()
    run["log"].close()
    name = run["name"]
    log = (run["folder"] / f"{name}.log").read_text()
    failed = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if code != 0 or failed:
        detail = failed[0] if failed else f"exit {code}"
        raise ModelError(f"{name}: ngspice failed ({detail}), see {name}.log")
    for written, kept in run["outputs"].items():
        source = run["work"] / written
        if not source.is_file():
            raise ModelError(f"{name}: ngspice wrote no {written}, see {name}.log")
        source.replace(run["folder"] / kept)
    return log


def stop_ngspice(runs):
    for run in runs:
        if run["process"].poll() is None:
            run["process"].kill()
            run["process"].wait()
        run["log"].close()


def run_ngspice(folder, name, deck):
    return finish_ngspice(start_ngspice(folder, name, deck))


def run_deck(folder, name, deck, settings, outputs):
    return finish_ngspice(start_deck(folder, name, deck, settings, outputs))


def includes(*paths):
    return "".join(f".include {Path(path).resolve()}\n" for path in paths)


def control(*lines):
    return ".control\n" + "".join(f"{line}\n" for line in lines) + ".endc\n"


def printed(log, names, source):
    found = {}
    for match in re.finditer(r"^(\S+) = (\S+)$", log, re.M):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise ModelError(f"{source}: '{match.group(0)}' is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source}: no value printed for {', '.join(missing)}")
    values = {name: found[name] for name in names}
    if not all(math.isfinite(value) for value in values.values()):
        raise ModelError(f"{source}: a printed value is not finite")
    return values


def read_columns(path, count):
    table = rf.read_complex_pairs(path, count)
    return table[:, 0], [table[:, 1 + 3 * k] + 1j * table[:, 2 + 3 * k] for k in range(count)]


# transistor core

TRANSISTOR_OUTPUTS = ("units_base.txt", "units_collector.txt", "mims.txt", "s21_transistors.txt",
                      "mirror_transistors.txt")


def size_copies(core):
    """sizes.spice of transistors.sp: one copy of each mim, resistor and conducting switch size, with the
    lists its loops take. each switch copy sits where its original does, source and bulk on its rail and
    the gate on the other."""
    mims = range(len(mim_sizes(core)))
    resistors = range(len(resistor_sizes(core)))
    switches = range(len(switch_sizes(core)))
    lines = []
    for index, (width, length) in zip(mims, mim_sizes(core)):
        lines.append(f"vmim_{index} mim_{index} 0 dc 0 ac 0\n")
        lines.append(f"xmim_{index} mim_{index} 0 cap_cmim w={width} l={length}\n")
    for index, (model, width, length) in zip(resistors, resistor_sizes(core)):
        lines.append(f"vres_{index} res_{index} 0 {{resistor_probe}}\n")
        lines.append(f"xres_{index} res_{index} 0 0 {model} w={width} l={length}\n")
    for index, (model, size) in zip(switches, switch_sizes(core)):
        if model == "sg13_hv_nmos":
            lines.append(f"vsw_{index} sw_{index} 0 {{resistor_probe}}\n")
            lines.append(f"xsw_{index} sw_{index} vdd 0 0 {model} {size}\n")
        else:
            lines.append(f"vsw_{index} vdd sw_{index} {{resistor_probe}}\n")
            lines.append(f"xsw_{index} sw_{index} 0 vdd vdd {model} {size}\n")
    lines.append(control(f"set mims = ( {' '.join(str(index) for index in mims)} )",
                         f"set mim_currents = ( {' '.join(f'i(vmim_{index})' for index in mims)} )",
                         f"set resistors = ( {' '.join(str(index) for index in resistors)} )",
                         f"set switches = ( {' '.join(str(index) for index in switches)} )"))
    return "".join(lines)


# fit

def same_grid(first, second, source):
    if first.shape != second.shape or not np.allclose(first, second, rtol=1e-9, atol=0):
        raise ModelError(f"{source}: the ac runs have different frequency grids")


def unit_admittances(folder):
    """Common-emitter admittance matrices of the q1 and q2 units over the ac grid."""
    frequency, driven_base = read_columns(Path(folder) / "units_base.txt", 4)
    other, driven_collector = read_columns(Path(folder) / "units_collector.txt", 4)
    same_grid(frequency, other, folder)
    units = {}
    for name, first in (("q1", 0), ("q2", 2)):
        y = np.empty((frequency.size, 2, 2), complex)

        # ngspice gives a source's current from its plus node through the source
        y[:, 0, 0] = -driven_base[first]
        y[:, 1, 0] = -driven_base[first + 1]
        y[:, 0, 1] = -driven_collector[first]
        y[:, 1, 1] = -driven_collector[first + 1]
        units[name] = y
    return frequency, units


def hybrid_pi(y, omega, rb, re):
    """Intrinsic hybrid-pi elements of a unit from its admittance at one frequency."""
    z = np.linalg.inv(y) - np.array([[rb + re, re], [re, re]])
    yi = np.linalg.inv(z)
    return {
        "gpi": (yi[0, 0] + yi[0, 1]).real,
        "cpi": (yi[0, 0] + yi[0, 1]).imag / omega,
        "cmu": -yi[0, 1].imag / omega,
        "gm": (yi[1, 0] - yi[0, 1]).real,
        "go": (yi[1, 1] + yi[0, 1]).real,
        "ccs": (yi[1, 1] + yi[0, 1]).imag / omega,
    }


def unit_elements(frequency, y, rb, re, source):
    """Hybrid-pi elements averaged over both band centres."""
    sets = []
    for target in CENTRES.values():
        index = rf.grid_index(frequency, target, source)
        sets.append(hybrid_pi(y[index], 2 * math.pi * frequency[index], rb, re))
    elements = {name: float(np.mean([values[name] for values in sets])) for name in sets[0]}
    for name in ("cpi", "cmu", "gm"):
        if elements[name] <= 0:
            raise ModelError(f"{source}: {name} of the unit is {elements[name]:g}, not positive")
    for name in ("gpi", "go", "ccs"):
        if elements[name] < 0:
            raise ModelError(f"{source}: {name} of the unit is {elements[name]:g}, negative")
    return elements


def mim_values(folder, core):
    """Capacitance of each mim size at the corner, read at the lower centre."""
    sizes = mim_sizes(core)
    frequency, currents = read_columns(Path(folder) / "mims.txt", len(sizes))
    index = rf.grid_index(frequency, CENTRES["2g44"], "mims.txt")
    omega = 2 * math.pi * frequency[index]
    values = {}
    for size, current in zip(sizes, currents):
        capacitance = (-current[index]).imag / omega
        if capacitance <= 0:
            raise ModelError(f"mims.txt: the mim {size} is not capacitive")
        values[size] = capacitance
    return values


def mim_branches(core, values):
    branches = dict.fromkeys(MIM_BRANCHES.values(), 0.0)
    for first, second, width, length in core["mims"]:
        pair = tuple(sorted((first, second)))
        if pair not in MIM_BRANCHES:
            raise ModelError(f"the model has no mim between {first} and {second}")
        branches[MIM_BRANCHES[pair]] += values[(width, length)]
    empty = [name for name, value in branches.items() if value == 0]
    if empty:
        raise ModelError(f"the core netlist has no mim for {', '.join(empty)}")
    return branches


def reduce_network(branches, kept):
    """Conductances between kept nodes after eliminating every other node (Kron reduction)."""
    nodes = sorted({node for first, second, _ in branches for node in (first, second)})
    neighbours = {node: set() for node in nodes}
    for first, second, _ in branches:
        neighbours[first].add(second)
        neighbours[second].add(first)

    # inner nodes that reach no kept node carry no current between kept nodes
    reached, frontier = set(), [node for node in nodes if node in kept]
    while frontier:
        node = frontier.pop()
        if node not in reached:
            reached.add(node)
            frontier.extend(neighbours[node] - reached)
    nodes = [node for node in nodes if node in reached]
    index = {node: number for number, node in enumerate(nodes)}

    matrix = np.zeros((len(nodes), len(nodes)))
    for first, second, conductance in branches:
        if first in index and second in index and first != second:
            a, b = index[first], index[second]
            matrix[a, a] += conductance
            matrix[b, b] += conductance
            matrix[a, b] -= conductance
            matrix[b, a] -= conductance
    outer = [index[node] for node in nodes if node in kept]
    inner = [index[node] for node in nodes if node not in kept]
    reduced = matrix[np.ix_(outer, outer)]
    if inner:
        reduced = reduced - matrix[np.ix_(outer, inner)] @ np.linalg.solve(
            matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, outer)])
    names = [node for node in nodes if node in kept]
    return {(names[a], names[b]): -reduced[a, b]
            for a in range(len(names)) for b in range(a + 1, len(names))}


def resistor_branches(core, values, switches):
    branches = [(first, second, 1.0 / values[(model, width, length)])
                for model, first, second, width, length in core["resistors"]]
    branches += [(drain, source, 1.0 / switches[(model, size)]) for model, drain, source, size in core["switches"]]
    reduced = reduce_network(branches, set(NETS))
    resistances = {}
    for pair, conductance in reduced.items():
        key = tuple(sorted(pair))
        if key in RESISTOR_BRANCHES:
            resistances[RESISTOR_BRANCHES[key]] = 1.0 / conductance
        elif abs(conductance) > STRAY_CONDUCTANCE:
            raise ModelError(f"the core has {1 / conductance:.4g} ohm between {pair[0]} and {pair[1]}, "
                             "which the model does not hold")
    missing = [name for name in RESISTOR_BRANCHES.values() if name not in resistances]
    if missing:
        raise ModelError(f"the core netlist has no resistor path for {', '.join(missing)}")
    return resistances


def wire_parameters(core):
    """Extracted wiring as capacitance to gnd at each net and between the listed pairs."""
    pairs = {tuple(sorted(pair)): f"cw_{pair[0]}_{pair[1]}" for pair in WIRE_PAIRS}
    parameters = {f"cw_{net}": 0.0 for net in NETS if net != "gnd"}
    parameters.update({name: 0.0 for name in pairs.values()})
    for first, second, capacitance in core["wires"]:
        pair = tuple(sorted((first, second)))
        if pair in pairs:
            parameters[pairs[pair]] += capacitance
            continue

        # to gnd at the labelled end, since the other nets are resistor bodies and qref nodes
        for net in pair:
            if net in NETS and net != "gnd":
                parameters[f"cw_{net}"] += capacitance
    return parameters


def device_parameters(values, frequency, units, temperature):
    kelvin = temperature + KELVIN
    thermal = BOLTZMANN * kelvin / CHARGE
    scale = kelvin / (TNOM + KELVIN)
    parameters = {}
    for name, count, suffix in (("q1", values["q1_units"], "1"), ("q2", values["q2_units"], "2")):
        rb = values["card_rbx"] * scale ** values["card_xrb"] + 1.0 / values[f"{name}_gx"]
        re_unit = values["card_re"] * scale ** values["card_xre"]
        unit = unit_elements(frequency, units[name], rb, re_unit, f"{name} unit")
        parameters[f"rb{suffix}"] = rb / count
        parameters[f"re{suffix}"] = re_unit / count
        for element in ("cpi", "cmu", "go", "ccs"):
            parameters[f"{element}{suffix}"] = unit[element] * count

        # gpi from the operating point, because it sets the base current of the mixing products at
        # the tone spacing, and at the centres it is small against the admittance of cpi
        parameters[f"gpi{suffix}"] = values[f"{name}_gpi"] * count
        if name == "q1":
            g1 = unit["gm"] * count
            nvt = values["card_nf"] * thermal
            parameters.update(g1=g1, g2=g1 / (2 * nvt), g3=g1 / (6 * nvt ** 2))

            # the envelope turns on as the vbe swing nears nf*vt/sqrt(2), a mean square of (nf*vt)^2/4.
            # a knee at (nf*vt)^2/2 left the cold corners 0.4 to 0.55 dB short at -15 dBm
            parameters["xenv"] = nvt ** 2 / 4
        else:
            parameters["gm2"] = unit["gm"] * count
    return parameters


# model

PARAMETER_ORDER = (
    "cg", "ccouple", "cbe", "cp", "c1", "cout", "cdec", "cbypass", "cvb2",
    "rfeed", "rtop", "rbottom", "rmirror", "lmirror",
    "rb1", "re1", "g1", "g2", "g3", "gpi1", "cpi1", "cmu1", "go1", "ccs1",
    "rb2", "re2", "gm2", "gpi2", "cpi2", "cmu2", "go2", "ccs2",
    "kenv", "tenv", "xenv",
)


def write_parameters(path, parameters, corner):
    names = list(PARAMETER_ORDER) + sorted(name for name in parameters if name.startswith("cw_"))
    unknown = set(parameters) - set(names)
    if unknown:
        raise ModelError(f"the fit made parameters the model lacks: {', '.join(sorted(unknown))}")
    lines = [f"* hoatwin_core model at corner {corner}, written by hoatwin.model from the transistor core",
             ".model hoatwin_core_fit hoatwin_core"]
    lines += [f"+ {name}={parameters[name]:.10g}" for name in names]
    lines += [f".subckt hoatwin_core {' '.join(PORTS)}",
              f"ncore {' '.join(PORTS)} hoatwin_core_fit",
              ".ends hoatwin_core", ""]
    Path(path).write_text("\n".join(lines))


def model_settings(folder, parameters=None):
    """Top level with the model of the corner in folder, and the compiled model."""
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing, build it with make model")
    card = Path(folder) / (parameters or "model_parameters.spice")
    esd = Path(folder) / ESD_CELL
    if not esd.is_file():
        raise ModelError(f"{esd} is missing, the model bench writes it beside the model card")
    # ngspice lowercases the value of a set variable, quoted or not, so the path goes into pre_osdi itself
    return includes(esd, COIL, TOP, card) + control(f"pre_osdi {OSDI}")


def s21_db(path):
    frequency, (port2,) = read_columns(path, 1)
    return frequency, 20 * np.log10(np.abs(2 * port2))


def mirror_admittance(path):
    frequency, (voltage,) = read_columns(path, 1)
    if frequency.size != 1 or abs(frequency[0] / MIRROR_FREQUENCY - 1) > 1e-9:
        raise ModelError(f"{path}: expected one point at {MIRROR_FREQUENCY:g} Hz")
    if voltage[0] == 0:
        raise ModelError(f"{path}: no voltage at iref")

    # 1 A of ac current is injected
    return 1.0 / voltage[0]


def fit(folder, core, temperature, corner, runner=None):
    folder = Path(folder)
    log = (folder / "transistors.log").read_text()
    names = ["q1_units", "q2_units", "q1_gx", "q2_gx", "q1_gpi", "q2_gpi", "card_rbx", "card_re", "card_nf",
             "card_xrb", "card_xre"]
    names += [f"resistor_{index}" for index in range(len(resistor_sizes(core)))]
    names += [f"switch_{index}" for index in range(len(switch_sizes(core)))]
    values = printed(log, names, "transistors.log")

    parameters = mim_branches(core, mim_values(folder, core))
    resistors = {size: values[f"resistor_{index}"] for index, size in enumerate(resistor_sizes(core))}
    switches = {size: values[f"switch_{index}"] for index, size in enumerate(switch_sizes(core))}
    for size, resistance in {**resistors, **switches}.items():
        if not resistance > 0:
            raise ModelError(f"transistors.log: the copy of {' '.join(size)} reads {resistance:g} ohm")
    parameters.update(resistor_branches(core, resistors, switches))
    parameters.update(wire_parameters(core))
    frequency, units = unit_admittances(folder)
    parameters.update(device_parameters(values, frequency, units, temperature))

    # the mirror is what the transistors show at iref beyond the rest of the model
    parameters.update(rmirror=1e12, lmirror=0.0, kenv=0.0, tenv=ENVELOPE_START[1])
    write_parameters(folder / "model_parameters.spice", parameters, corner)
    if runner is None:
        finish_ngspice(start_model_ac(folder, mirror=True))
    else:
        runner.run(start_model_ac, folder, True)
    left = (mirror_admittance(folder / "mirror_transistors.txt")
            - mirror_admittance(folder / "mirror_model.txt"))
    if left.real <= 0:
        raise ModelError("the transistors show no mirror conductance at iref")
    impedance = 1.0 / left
    if impedance.imag < 0:
        raise ModelError(f"the mirror at iref is capacitive ({impedance:.4g} ohm), the model holds a series l")
    parameters["rmirror"] = impedance.real
    parameters["lmirror"] = impedance.imag / (2 * math.pi * MIRROR_FREQUENCY)
    write_parameters(folder / "model_parameters.spice", parameters, corner)
    return parameters


# transients

MAX_STEP = 4e-12
SETTLE = 40e-9

# 2.435 and 2.445 GHz repeat every 200 ns, 2.44 and 5.25 GHz every 100 ns
TWO_TONE = (2.435e9, 2.445e9)
TWO_TONE_WINDOW = 200e-9
CONCURRENT = (2.44e9, 5.25e9)
CONCURRENT_WINDOW = 100e-9

# the two-tone level keeps both the transistors and the model in their third-order range,
# where the products fall 3 dB for each dB of drive
TWO_TONE_DBM = -40.0
CONCURRENT_DBM = -30.0
PROBE_DBM = -40.0
BLOCKER_DBM = tuple(sorted(set(range(-30, 1, 2)) | {-15}))

# blocker runs stop 25 ns after the bias settles, 61 periods of the probe in a hann window, which gives
# the gain of the 100 ns common period of both tones within 0.003 dB at tt, in a run of 65 ns, not 140
PROBE_PERIODS = 61
BLOCKER_WINDOW = PROBE_PERIODS / CONCURRENT[0]

# the envelope is fitted to the probe gain as the bias settles, in windows of 20 probe periods
COURSE_PERIODS = 20
COURSE_CENTRES = tuple(1e-9 * centre for centre in range(9, 58, 3))

FIT_DBM = (-20, -10)
CHECK_DBM = (-20, -15, -10)
BLOCKER_ERROR_DB = 0.5


def emf_amplitude(dbm):
    return math.sqrt(8 * Z0 * 10 ** ((dbm - 30) / 10))


def tone_settings(folder, kind, tones, window, header=None, netlist=None, parameters=None):
    """run.spice of the tone decks: the circuit, up to two tones and the run's length."""
    if not 1 <= len(tones) <= 2:
        raise ModelError(f"the tone decks take one or two tones, not {len(tones)}")
    if kind == "transistors":
        settings = includes(header, netlist, COIL, TOP)
    else:
        settings = model_settings(folder, parameters)
    values = {}
    for number, (frequency, dbm) in enumerate(list(tones) + [(tones[0][0], None)] * (2 - len(tones)), 1):
        values[f"amplitude{number}"] = 0.0 if dbm is None else float(f"{emf_amplitude(dbm):.10g}")
        values[f"frequency{number}"] = frequency
    settings += "".join(f".param {key} = {value!r}\n" for key, value in values.items())

    # the stop time goes in as text, because .param rounds it to a few digits
    return settings + control(f'set stop_time = "{SETTLE + window!r}"')


def waves(folder, data):
    table = linearity.read_waves(Path(folder) / data, ["v(emf)", "v(rfout)"])
    return table["time"], table["v(emf)"], table["v(rfout)"]


def two_tone(folder, name):
    time, emf, out = waves(folder, f"{name}.txt")
    return linearity.two_tone(time, emf, out, *TWO_TONE, SETTLE, TWO_TONE_WINDOW, MAX_STEP)


def concurrent_gains(folder, name):
    time, emf, out = waves(folder, f"{name}.txt")
    return [linearity.tone_gain(time, emf, out, frequency, SETTLE, CONCURRENT_WINDOW, MAX_STEP)
            for frequency in CONCURRENT]


def start_tones(folder, name, kind, tones, window, header=None, netlist=None, parameters=None):
    settings = tone_settings(folder, kind, tones, window, header, netlist, parameters)
    return start_deck(folder, name, f"tones_{kind}.sp", settings, {"tones.txt": f"{name}.txt"})


def run_tones(folder, name, kind, tones, window, header=None, netlist=None):
    finish_ngspice(start_tones(folder, name, kind, tones, window, header, netlist))


def probe_tones(level):
    """The 2.44 GHz probe, beside a 5.25 GHz blocker at level dBm, or alone for None."""
    tones = [(CONCURRENT[0], PROBE_DBM)]
    if level is not None:
        tones.append((CONCURRENT[1], level))
    return tones


def read_probe_gain(folder, name):
    time, emf, out = waves(folder, f"{name}.txt")
    return linearity.tone_gain(time, emf, out, CONCURRENT[0], SETTLE, BLOCKER_WINDOW, MAX_STEP, "hann")


def read_probe_course(folder, name):
    time, emf, out = waves(folder, f"{name}.txt")
    return linearity.gain_course(time, emf, out, CONCURRENT[0], COURSE_CENTRES, COURSE_PERIODS, MAX_STEP)


def probe_name(kind, level):
    prefix = "blocker" if kind == "model" else "blocker_transistors"
    return f"{prefix}_none" if level is None else f"{prefix}_{-level:g}"


def probe_gain(folder, name, kind, level, header=None, netlist=None):
    run_tones(folder, name, kind, probe_tones(level), BLOCKER_WINDOW, header, netlist)
    return read_probe_gain(folder, name)


# runs at once

WORKERS = 4


class Runner:
    """ngspice runs on threads of their own, at most WORKERS at once, and background ones one fewer,
    so the model's runs always find a slot."""

    def __init__(self, workers=WORKERS):
        self.slots = threading.Semaphore(workers)
        self.background = threading.Semaphore(workers - 1)
        self.pool = ThreadPoolExecutor(4 * workers)
        self.lock = threading.Lock()
        self.runs = []
        self.stopped = False

    def submit(self, start, *arguments, background=False):
        def job():
            if background:
                with self.background:
                    return slot()
            return slot()

        def slot():
            with self.slots:
                with self.lock:
                    if self.stopped:
                        raise ModelError("the bench stopped before this run")
                    run = start(*arguments)
                    self.runs.append(run)
                return finish_ngspice(run)
        return self.pool.submit(job)

    def run(self, start, *arguments):
        return self.submit(start, *arguments).result()

    def stop(self):
        with self.lock:
            self.stopped = True
            stop_ngspice(self.runs)
        self.pool.shutdown(wait=True, cancel_futures=True)


# envelope fit

# the fit moves kenv*xenv and the log of tenv in ns. it starts from the best of a scan of kenv*xenv,
# because past some gain the envelope and the input match feed each other and the gain collapses
ENVELOPE_START = (-0.05, 2e-9)
ENVELOPE_SCAN = tuple(-0.02 * step for step in range(11))
ENVELOPE_STEPS = (0.005, 0.15)
ENVELOPE_BOUNDS = ((-2.0, 2.0), (math.log(0.1), math.log(100.0)))
ENVELOPE_ITERATIONS = 8
ENVELOPE_TRIES = 6


def envelope_values(point, xenv):
    return point[0] / xenv, 1e-9 * math.exp(point[1])


def fit_envelope(measured, simulate, xenv, start=ENVELOPE_START, scan=ENVELOPE_SCAN):
    """kenv and tenv whose model courses meet the measured ones, by damped gauss-newton.

    measured maps each fit level to the transistors' course of the gain change, and simulate takes
    a list of (kenv, tenv) and gives, for each, the model's courses at the same levels.
    """
    if not xenv > 0:
        raise ModelError(f"xenv of {xenv:g} is not positive")
    levels = sorted(measured)
    if not levels:
        raise ModelError("no measured course to fit the envelope to")
    target = np.concatenate([np.asarray(measured[level], dtype=float) for level in levels])
    if not np.all(np.isfinite(target)):
        raise ModelError("a measured course holds a value that is not finite")
    lower = np.array([bound[0] for bound in ENVELOPE_BOUNDS])
    upper = np.array([bound[1] for bound in ENVELOPE_BOUNDS])

    def residuals(points):
        courses = simulate([envelope_values(point, xenv) for point in points])
        found = []
        for course in courses:
            values = np.concatenate([np.asarray(course[level], dtype=float) for level in levels])
            if values.shape != target.shape or not np.all(np.isfinite(values)):
                raise ModelError("a model course does not match the measured one in length or is not finite")
            found.append(values - target)
        return found

    points = [np.clip(np.array([gain, math.log(start[1] / 1e-9)]), lower, upper) for gain in (start[0], *scan)]
    found = residuals(points)
    best = int(np.argmin([values @ values for values in found]))
    point, residual = points[best], found[best]
    damping = 1e-2
    for _ in range(ENVELOPE_ITERATIONS):
        shifted = [point + np.eye(2)[index] * ENVELOPE_STEPS[index] for index in range(2)]
        jacobian = np.column_stack([(found - residual) / step
                                    for found, step in zip(residuals(shifted), ENVELOPE_STEPS)])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        improved = False
        for _ in range(ENVELOPE_TRIES):
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = np.clip(point + step, lower, upper)
            (found,) = residuals([trial])
            if found @ found < residual @ residual:
                moved = np.abs(trial - point)
                point, residual = trial, found
                damping = max(damping / 3, 1e-6)
                improved = True
                break
            damping *= 10
        if not improved or np.all(moved < 0.1 * np.array(ENVELOPE_STEPS)):
            break
    kenv, tenv = envelope_values(point, xenv)
    return kenv, tenv, float(np.sqrt(np.mean(residual ** 2)))


def model_courses(folder, runner, parameters, corner, points, reference):
    """The model's courses of the gain change at the fit levels, for each (kenv, tenv)."""
    jobs = []
    for kenv, tenv in points:
        number = next(ENVELOPE_RUNS)
        card = f"envelope_{number}.spice"
        write_parameters(Path(folder) / card, dict(parameters, kenv=kenv, tenv=tenv), corner)
        for level in FIT_DBM:
            name = f"envelope_{number}_{-level}"
            jobs.append((name, runner.submit(start_tones, folder, name, "model", probe_tones(level),
                                             BLOCKER_WINDOW, None, None, card)))
    courses = []
    for _ in points:
        course = {}
        for level in FIT_DBM:
            name, job = jobs.pop(0)
            job.result()
            course[level] = read_probe_course(folder, name) - reference

            # each fit run's waves take 2 MB, and its folder stays to rerun it
            (Path(folder) / f"{name}.txt").unlink()
        courses.append(course)
    return courses


ENVELOPE_RUNS = itertools.count(1)


# bench

def centre_values(path):
    frequency, s21 = s21_db(path)
    return {name: s21[rf.grid_index(frequency, target, path.name)] for name, target in CENTRES.items()}


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def level_name(level):
    return f"m{-level:g}" if level < 0 else f"{level:g}"


def bench(folder, header, netlist, corner, temperature):
    folder = Path(folder)
    core = parse_core(Path(netlist).read_text())
    write_esd_cell(folder, header, netlist)
    runner = Runner()
    try:
        model_steps(folder, core, corner, temperature, runner, header, netlist)
    finally:
        runner.stop()


def model_steps(folder, core, corner, temperature, runner, header, netlist):
    runner.run(start_deck, folder, "transistors", "transistors.sp", includes(header, netlist, COIL, TOP),
               {name: name for name in TRANSISTOR_OUTPUTS}, size_copies(core))

    # the transistor transients need no fit, so they run beside the model, the fit's own first
    def transistors(name, tones, window):
        return runner.submit(start_tones, folder, name, "transistors", tones, window, header, netlist,
                             background=True)

    probes = {level: transistors(probe_name("transistors", level), probe_tones(level), BLOCKER_WINDOW)
              for level in (None, *FIT_DBM)}
    two_tone_run = transistors("two_tone_transistors", [(f, TWO_TONE_DBM) for f in TWO_TONE], TWO_TONE_WINDOW)
    concurrent_run = transistors("concurrent_transistors", [(f, CONCURRENT_DBM) for f in CONCURRENT],
                                 CONCURRENT_WINDOW)
    for level in CHECK_DBM:
        if level not in probes:
            probes[level] = transistors(probe_name("transistors", level), probe_tones(level), BLOCKER_WINDOW)

    # small signal, the fit and the model at the centres
    parameters = fit(folder, core, temperature, corner, runner)
    runner.run(start_model_ac, folder)
    transistors_s21 = centre_values(folder / "s21_transistors.txt")
    model_s21 = centre_values(folder / "s21_model.txt")
    for name in CENTRES:
        report(f"s21_error_{name}_db", linearity.s21_error_db(model_s21[name], transistors_s21[name]))
    for name in CENTRES:
        report(f"s21_transistors_{name}_db", transistors_s21[name])
        report(f"s21_model_{name}_db", model_s21[name])

    # envelope, fitted to the settling probe gain under the two fit blockers
    for level in (None, *FIT_DBM):
        probes[level].result()
    alone = read_probe_course(folder, probe_name("transistors", None))
    measured = {level: read_probe_course(folder, probe_name("transistors", level)) - alone for level in FIT_DBM}
    runner.run(start_tones, folder, "envelope_none", "model", probe_tones(None), BLOCKER_WINDOW)
    reference = read_probe_course(folder, "envelope_none")

    def simulate(points):
        return model_courses(folder, runner, parameters, corner, points, reference)

    kenv, tenv, misfit = fit_envelope(measured, simulate, parameters["xenv"])
    parameters.update(kenv=kenv, tenv=tenv)
    write_parameters(folder / "model_parameters.spice", parameters, corner)
    report("envelope_kenv", kenv)
    report("envelope_xenv", parameters["xenv"])
    report("envelope_tenv_ns", tenv * 1e9)
    report("envelope_fit_rms_db", misfit)

    # two tones in the lower band
    runner.run(start_tones, folder, "two_tone_model", "model", [(f, TWO_TONE_DBM) for f in TWO_TONE],
               TWO_TONE_WINDOW)
    two_tone_run.result()
    measured_two_tone = two_tone(folder, "two_tone_transistors")
    modelled_two_tone = two_tone(folder, "two_tone_model")
    report("iip3_2g44_dbm", modelled_two_tone.iip3_dbm)
    report("iip3_transistors_2g44_dbm", measured_two_tone.iip3_dbm)
    report("im3_error_db", abs(max(modelled_two_tone.im3_dbm) - max(measured_two_tone.im3_dbm)))

    # both bands at once, as in the concurrent bench
    runner.run(start_tones, folder, "concurrent_model", "model", [(f, CONCURRENT_DBM) for f in CONCURRENT],
               CONCURRENT_WINDOW)
    concurrent_run.result()
    measured_gains = concurrent_gains(folder, "concurrent_transistors")
    modelled_gains = concurrent_gains(folder, "concurrent_model")
    for name, model_gain, transistor_gain in zip(CENTRES, modelled_gains, measured_gains):
        report(f"concurrent_gain_error_{name}_db", abs(model_gain - transistor_gain))
        report(f"concurrent_gain_transistors_{name}_db", transistor_gain)

    # the model under a blocker, and its error at the check levels against the transistors
    gains = blocker_sweep(folder, runner)
    alone = read_probe_gain(folder, probe_name("transistors", None))
    changes = {}
    for level in CHECK_DBM:
        probes[level].result()
        changes[level] = read_probe_gain(folder, probe_name("transistors", level)) - alone
    errors = [abs((gains[level] - gains[None]) - changes[level]) for level in CHECK_DBM]
    for level, error in zip(CHECK_DBM, errors):
        report(f"blocker_error_{level_name(level)}_db", error)
    for level in CHECK_DBM:
        report(f"blocker_transistors_{level_name(level)}_db", changes[level])
        report(f"blocker_model_{level_name(level)}_db", gains[level] - gains[None])

    # cross-band compression, read on the model only where it follows the transistors
    valid = linearity.valid_level(CHECK_DBM, errors, BLOCKER_ERROR_DB)
    xcp1, direction, bound = linearity.cross_compression(
        BLOCKER_DBM, [gains[level] for level in BLOCKER_DBM], gains[None], top_dbm=BLOCKER_DBM[-1],
        valid_dbm=BLOCKER_DBM[0] - 1 if valid is None else valid)
    report("xcp1_2g44_dbm", xcp1)
    report("xcp1_direction", direction)
    report("xcp1_bound", bound)
    if bound:
        print(bound_reason(valid, xcp1), flush=True)

    # the transistors at that blocker level
    if xcp1 in changes:
        report("xcp1_transistors_gain_change_db", changes[xcp1])
    else:
        runner.run(start_tones, folder, "blocker_transistors_xcp1", "transistors", probe_tones(xcp1),
                   BLOCKER_WINDOW, header, netlist)
        report("xcp1_transistors_gain_change_db", read_probe_gain(folder, "blocker_transistors_xcp1") - alone)


def bound_reason(valid, xcp1):
    if valid is None:
        return (f"xcp1 is a bound at the lowest blocker, {xcp1:g} dBm, because the model misses the "
                f"transistors' gain change by more than {BLOCKER_ERROR_DB:g} dB even at {CHECK_DBM[0]:g} dBm.")
    if valid < BLOCKER_DBM[-1]:
        return (f"xcp1 is a bound at {xcp1:g} dBm, because the model follows the transistors' gain change "
                f"within {BLOCKER_ERROR_DB:g} dB only up to that blocker level and moves less than 1 dB there.")
    return f"xcp1 is a bound at {xcp1:g} dBm, the top of the sweep, where the gain still moves less than 1 dB."


def start_model_ac(folder, mirror=False):
    if mirror:
        name, data, probe, drives, grid = ("model_mirror", "mirror_model.txt", "v(iref)", (1, 0),
                                          (1, MIRROR_FREQUENCY, MIRROR_FREQUENCY))
    else:
        name, data, probe, drives, grid = "model_ac", "s21_model.txt", "v(p2)", (0, 1), (AC_POINTS, AC_START, AC_STOP)
    settings = model_settings(folder)
    settings += f".param mirror_drive = {drives[0]}\n.param port_drive = {drives[1]}\n"
    settings += "".join(f".csparam {key} = {value:.10g}\n" for key, value in zip(("points", "start", "stop"), grid))
    settings += control(f"set probe = {probe}")
    return start_deck(folder, name, "model_ac.sp", settings, {"ac.txt": data})


def blocker_sweep(folder, runner):
    """Gain of the 2.44 GHz probe with no blocker and at each blocker level, on the model."""
    jobs = {level: runner.submit(start_tones, folder, probe_name("model", level), "model", probe_tones(level),
                                 BLOCKER_WINDOW)
            for level in (None,) + BLOCKER_DBM}
    gains = {}
    for level, job in jobs.items():
        job.result()
        gains[level] = read_probe_gain(folder, probe_name("model", level))
    lines = ["blocker_dbm,gain_2g44_db", f"none,{gains[None]:.6f}"]
    lines += [f"{level},{gains[level]:.6f}" for level in BLOCKER_DBM]
    (Path(folder) / "blocker.csv").write_text("\n".join(lines) + "\n")
    return gains


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m hoatwin.model, with the SIGNOFF_ variables of a command bench set",
              file=sys.stderr)
        return 2
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"hoatwin.model: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
              os.environ["SIGNOFF_CORNER"], temperature)
    except (ModelError, linearity.MeasurementError, ValueError) as error:
        print(f"hoatwin.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
