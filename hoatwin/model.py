import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hoatwin import linearity, rf

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "hoatwin_core.osdi"
COIL = ROOT / "ip" / "coil.spice"
TOP = ROOT / "ip" / "hoatwin.spice"

PORTS = ("rfin", "tank", "gate", "emit", "coll", "notch", "rfout", "vdd", "gnd", "iref")
LABELLED = ("base", "mid", "vb2")
NETS = PORTS + LABELLED

CENTRES = rf.CENTRES
IREF = 250e-6
Z0 = rf.Z0
BOLTZMANN = rf.BOLTZMANN
CHARGE = 1.602176634e-19
KELVIN = 273.15

# one grid for every ac run, 10 MHz steps, so both centres are grid points
AC_GRID = "lin 991 0.1g 10g"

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


def parse_core(text):
    """MIMs, resistors and wiring capacitances of the core netlist, by their nets."""
    mims, resistors, wires = [], [], []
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
        elif model in ("rppd", "rsil"):
            resistors.append((model, nodes[0], nodes[1], parameters["w"], parameters["l"]))
        elif model == "npn13g2":
            devices += 1
        else:
            raise ModelError(f"the model has no part for {model}: {line}")
    if not mims or not resistors or not devices:
        raise ModelError("the core netlist lacks mims, resistors or devices")
    return {"mims": mims, "resistors": resistors, "wires": wires}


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


# ngspice

def start_ngspice(folder, name, deck):
    """Start one ngspice run in the background, one thread as every run."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = open(folder / f"{name}.log", "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
    except FileNotFoundError:
        log.close()
        raise ModelError("ngspice is not on PATH") from None
    return {"folder": folder, "name": name, "process": process, "log": log}


def finish_ngspice(run):
    code = run["process"].wait()
    run["log"].close()
    name = run["name"]
    log = (run["folder"] / f"{name}.log").read_text()
    failed = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if code != 0 or failed:
        detail = failed[0] if failed else f"exit {code}"
        raise ModelError(f"{name}: ngspice failed ({detail}), see {name}.log")
    return log


def stop_ngspice(runs):
    for run in runs:
        if run["process"].poll() is None:
            run["process"].kill()
            run["process"].wait()
        run["log"].close()


def run_ngspice(folder, name, deck):
    return finish_ngspice(start_ngspice(folder, name, deck))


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

TRANSISTOR_DECK = """* hoatwin model fit, transistor core with its coils
.include {header}
.include {netlist}
.include {coil}
.include {top}

vdd vdd 0 {{vdd}}
iref vdd iref {iref}
imirror 0 iref dc 0 ac 0
xdut p1 p2 vdd 0 iref hoatwin
vport1 e1 0 dc 0 ac 0
rport1 e1 p1 50
rport2 p2 0 50

* one q1 and one q2 unit outside the core, held at its terminal voltages
vq1_collector q1_collector 0 dc 0.6 ac 0
vq1_base q1_base 0 dc 0.78 ac 0
vq1_emitter q1_emitter 0 0
xq1_unit q1_collector q1_base q1_emitter 0 npn13G2 nx=4
vq2_collector q2_collector 0 dc 1.8 ac 0
vq2_base q2_base 0 dc 1.38 ac 0
vq2_emitter q2_emitter 0 0.6
xq2_unit q2_collector q2_base q2_emitter 0 npn13G2 nx=4

* one copy of each mim and resistor size of the core
{probes}

.control
optran 1 1 1 0 10u 0
op
if $sim_status <> 0
  echo "error: no dc operating point"
  quit 1
end
alter vq1_collector dc = v(xdut.xcore.mid)
alter vq1_base dc = v(xdut.xcore.base)
alter vq1_emitter dc = v(xdut.emit)
alter vq2_collector dc = v(xdut.coll)
alter vq2_base dc = v(xdut.xcore.vb2)
alter vq2_emitter dc = v(xdut.xcore.mid)
op
if $sim_status <> 0
  echo "error: no operating point with the units set"
  quit 1
end

* group sizes from the coil currents, as in the operating-point bench
let q1_units = i(l.xdut.xle.llead_a)/i(vq1_emitter)
let q2_units = i(l.xdut.xlp.llead_b)/i(vq2_collector)
let q1_gx = @q.xq1_unit.qnpn13g2[gx]
let q2_gx = @q.xq2_unit.qnpn13g2[gx]
let q1_gpi = @q.xq1_unit.qnpn13g2[gpi]
let q2_gpi = @q.xq2_unit.qnpn13g2[gpi]
let card_rbx = @xq1_unit:npn13g2_nx_vbic[rbx]
let card_re = @xq1_unit:npn13g2_nx_vbic[re]
let card_nf = @xq1_unit:npn13g2_nx_vbic[nf]
let card_xrb = @xq1_unit:npn13g2_nx_vbic[xrb]
let card_xre = @xq1_unit:npn13g2_nx_vbic[xre]
print q1_units q2_units q1_gx q2_gx q1_gpi q2_gpi card_rbx card_re card_nf card_xrb card_xre
{resistor_prints}

alter vq1_base ac = 1
alter vq2_base ac = 1
{mim_on}
ac {grid}
if $sim_status <> 0
  echo "error: ac run failed"
  quit 1
end
wrdata units_base.txt i(vq1_base) i(vq1_collector) i(vq2_base) i(vq2_collector)
wrdata mims.txt {mim_currents}
alter vq1_base ac = 0
alter vq2_base ac = 0
{mim_off}
alter vq1_collector ac = 1
alter vq2_collector ac = 1
ac {grid}
wrdata units_collector.txt i(vq1_base) i(vq1_collector) i(vq2_base) i(vq2_collector)
alter vq1_collector ac = 0
alter vq2_collector ac = 0

alter vport1 ac = 1
ac {grid}
wrdata s21_transistors.txt v(p2)
alter vport1 ac = 0

alter imirror ac = 1
ac lin 1 {mirror} {mirror}
wrdata mirror_transistors.txt v(iref)
.endc
.end
"""


def transistor_deck(header, netlist, core):
    probes, resistor_prints, mim_on, mim_off, mim_currents = [], [], [], [], []
    for index, (width, length) in enumerate(mim_sizes(core)):
        probes.append(f"vmim_{index} mim_{index} 0 dc 0 ac 0")
        probes.append(f"xmim_{index} mim_{index} 0 cap_cmim w={width} l={length}")
        mim_on.append(f"alter vmim_{index} ac = 1")
        mim_off.append(f"alter vmim_{index} ac = 0")
        mim_currents.append(f"i(vmim_{index})")
    for index, (model, width, length) in enumerate(resistor_sizes(core)):
        probes.append(f"vres_{index} res_{index} 0 {RESISTOR_PROBE}")
        probes.append(f"xres_{index} res_{index} 0 0 {model} w={width} l={length}")
        resistor_prints.append(f"let resistor_{index} = {RESISTOR_PROBE}/(-i(vres_{index}))")
        resistor_prints.append(f"print resistor_{index}")
    return TRANSISTOR_DECK.format(
        header=header, netlist=netlist, coil=COIL, top=TOP, iref=IREF, grid=AC_GRID,
        mirror=MIRROR_FREQUENCY, probes="\n".join(probes), resistor_prints="\n".join(resistor_prints),
        mim_on="\n".join(mim_on), mim_off="\n".join(mim_off), mim_currents=" ".join(mim_currents))


# small dc across each resistor copy, under the drop of any divider segment
RESISTOR_PROBE = 0.05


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


def resistor_branches(core, values):
    branches = [(first, second, 1.0 / values[(model, width, length)])
                for model, first, second, width, length in core["resistors"]]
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
        else:
            parameters["gm2"] = unit["gm"] * count
    return parameters


# model

PARAMETER_ORDER = (
    "cg", "ccouple", "cbe", "cp", "c1", "cout", "cdec", "cbypass", "cvb2",
    "rfeed", "rtop", "rbottom", "rmirror", "lmirror",
    "rb1", "re1", "g1", "g2", "g3", "gpi1", "cpi1", "cmu1", "go1", "ccs1",
    "rb2", "re2", "gm2", "gpi2", "cpi2", "cmu2", "go2", "ccs2",
)


def write_parameters(path, parameters, corner):
    names = list(PARAMETER_ORDER) + sorted(name for name in parameters if name.startswith("cw_"))
    unknown = set(parameters) - set(names)
    if unknown:
        raise ModelError(f"the fit made parameters the model lacks: {', '.join(sorted(unknown))}")
    lines = [f"* hoatwin_core model at corner {corner}, written by hoatwin.model from the transistor core",
             ".model hoatwin_core_fit hoatwin_core"]
    lines += [f"+ {name}={parameters[name]:.10g}" for name in names]
    lines += [".subckt hoatwin_core rfin tank gate emit coll notch rfout vdd gnd iref",
              "ncore rfin tank gate emit coll notch rfout vdd gnd iref hoatwin_core_fit",
              ".ends hoatwin_core", ""]
    Path(path).write_text("\n".join(lines))


MODEL_AC_DECK = """* hoatwin model, small signal
.include {coil}
.include {top}
.include model_parameters.spice

* the model holds no bias, so vdd is an ac ground and iref takes no reference current
vdd vdd 0 0
imirror 0 iref dc 0 ac {mirror_drive}
xdut p1 p2 vdd 0 iref hoatwin
vport1 e1 0 dc 0 ac {port_drive}
rport1 e1 p1 50
rport2 p2 0 50

.control
pre_osdi {osdi}
ac {grid}
if $sim_status <> 0
  echo "error: ac run of the model failed"
  quit 1
end
wrdata {data} {probe}
.endc
.end
"""


def model_ac_deck(mirror=False):
    """S21 over the ac grid, or with mirror the admittance at iref at the tone spacing."""
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing, build it with make model")
    if mirror:
        run = dict(mirror_drive=1, port_drive=0, grid=f"lin 1 {MIRROR_FREQUENCY} {MIRROR_FREQUENCY}",
                   data="mirror_model.txt", probe="v(iref)")
    else:
        run = dict(mirror_drive=0, port_drive=1, grid=AC_GRID, data="s21_model.txt", probe="v(p2)")
    return MODEL_AC_DECK.format(coil=COIL, top=TOP, osdi=OSDI, **run)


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


def fit(folder, core, temperature, corner):
    folder = Path(folder)
    log = (folder / "transistors.log").read_text()
    names = ["q1_units", "q2_units", "q1_gx", "q2_gx", "q1_gpi", "q2_gpi", "card_rbx", "card_re", "card_nf",
             "card_xrb", "card_xre"]
    names += [f"resistor_{index}" for index in range(len(resistor_sizes(core)))]
    values = printed(log, names, "transistors.log")

    parameters = mim_branches(core, mim_values(folder, core))
    resistors = {size: values[f"resistor_{index}"] for index, size in enumerate(resistor_sizes(core))}
    parameters.update(resistor_branches(core, resistors))
    parameters.update(wire_parameters(core))
    frequency, units = unit_admittances(folder)
    parameters.update(device_parameters(values, frequency, units, temperature))

    # the mirror is what the transistors show at iref beyond the rest of the model
    parameters.update(rmirror=1e12, lmirror=0.0)
    write_parameters(folder / "model_parameters.spice", parameters, corner)
    run_ngspice(folder, "model_mirror", model_ac_deck(mirror=True))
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

TONE_DECK = """* hoatwin {title}
{includes}

{supply}
xdut rfin rfout vdd 0 iref hoatwin
btones emf 0 v = min(time/{ramp}, 1)*({tones})
rsource emf rfin 50
rload rfout 0 50

.options method=gear reltol=1e-4

.control
{osdi}
save v(emf) v(rfout)

* gear damps the 5.25 GHz tank unless the step stays at 4 ps or less
tran {step} {stop} 0 {step}
if $sim_status <> 0
  echo "error: transient failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata {data} v(emf) v(rfout)
.endc
.end
"""

RAMP = 5e-9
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
BLOCKER_DBM = tuple(range(-30, 1, 2))


def emf_amplitude(dbm):
    return math.sqrt(8 * Z0 * 10 ** ((dbm - 30) / 10))


def tone_deck(title, kind, tones, window, data, header=None, netlist=None):
    terms = " + ".join(f"{emf_amplitude(dbm):.10g}*sin(6.283185307179586*{frequency:.10g}*time)"
                       for frequency, dbm in tones)
    if kind == "transistors":
        includes = [header, netlist, COIL, TOP]
        supply = f"vdd vdd 0 {{vdd}}\niref vdd iref {IREF}"
        osdi = ""
    else:
        includes = [COIL, TOP, "model_parameters.spice"]
        supply = "* the model holds no bias\nvdd vdd 0 0"
        osdi = f"pre_osdi {OSDI}"
    return TONE_DECK.format(
        title=title, includes="\n".join(f".include {path}" for path in includes), supply=supply,
        ramp=RAMP, tones=terms, osdi=osdi, step=MAX_STEP, stop=SETTLE + window, data=data)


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


def start_tones(folder, name, kind, tones, window, header=None, netlist=None):
    deck = tone_deck(name.replace("_", " "), kind, tones, window, f"{name}.txt", header, netlist)
    return start_ngspice(folder, name, deck)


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
    return linearity.tone_gain(time, emf, out, CONCURRENT[0], SETTLE, CONCURRENT_WINDOW, MAX_STEP)


def probe_gain(folder, name, kind, level, header=None, netlist=None):
    run_tones(folder, name, kind, probe_tones(level), CONCURRENT_WINDOW, header, netlist)
    return read_probe_gain(folder, name)


def blocker_sweep(folder):
    """Gain of the 2.44 GHz probe with no blocker and at each blocker level, on the model."""
    gains = []
    for level in (None,) + BLOCKER_DBM:
        name = "blocker_none" if level is None else f"blocker_{-level}"
        gains.append(probe_gain(folder, name, "model", level))
    lines = ["blocker_dbm,gain_2g44_db"] + [f"none,{gains[0]:.6f}"]
    lines += [f"{level},{gain:.6f}" for level, gain in zip(BLOCKER_DBM, gains[1:])]
    (Path(folder) / "blocker.csv").write_text("\n".join(lines) + "\n")
    return linearity.cross_compression(BLOCKER_DBM, gains[1:], gains[0], top_dbm=BLOCKER_DBM[-1])


# bench

def centre_values(path):
    frequency, s21 = s21_db(path)
    return {name: s21[rf.grid_index(frequency, target, path.name)] for name, target in CENTRES.items()}


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def bench(folder, header, netlist, corner, temperature):
    folder = Path(folder)
    core = parse_core(Path(netlist).read_text())
    run_ngspice(folder, "transistors", transistor_deck(header, netlist, core))

    # the transistor transients need no fit, so they run beside the model
    two_tones = [(frequency, TWO_TONE_DBM) for frequency in TWO_TONE]
    both_bands = [(frequency, CONCURRENT_DBM) for frequency in CONCURRENT]
    started = [
        start_tones(folder, "two_tone_transistors", "transistors", two_tones, TWO_TONE_WINDOW,
                    header, netlist),
        start_tones(folder, "concurrent_transistors", "transistors", both_bands, CONCURRENT_WINDOW,
                    header, netlist),
        start_tones(folder, "blocker_transistors_none", "transistors", probe_tones(None),
                    CONCURRENT_WINDOW, header, netlist),
    ]
    try:
        model_steps(folder, core, corner, temperature, started, header, netlist)
    finally:
        stop_ngspice(started)


def model_steps(folder, core, corner, temperature, started, header, netlist):
    two_tone_run, concurrent_run, alone_run = started

    # small signal, the fit and the model at the centres
    fit(folder, core, temperature, corner)
    run_ngspice(folder, "model_ac", model_ac_deck())
    transistors = centre_values(folder / "s21_transistors.txt")
    model = centre_values(folder / "s21_model.txt")
    for name in CENTRES:
        report(f"s21_error_{name}_db", linearity.s21_error_db(model[name], transistors[name]))
    for name in CENTRES:
        report(f"s21_transistors_{name}_db", transistors[name])
        report(f"s21_model_{name}_db", model[name])

    # two tones in the lower band
    run_tones(folder, "two_tone_model", "model", [(f, TWO_TONE_DBM) for f in TWO_TONE], TWO_TONE_WINDOW)
    finish_ngspice(two_tone_run)
    measured = two_tone(folder, "two_tone_transistors")
    modelled = two_tone(folder, "two_tone_model")
    report("iip3_2g44_dbm", modelled.iip3_dbm)
    report("iip3_transistors_2g44_dbm", measured.iip3_dbm)
    report("im3_error_db", abs(max(modelled.im3_dbm) - max(measured.im3_dbm)))

    # both bands at once, as in the concurrent bench
    run_tones(folder, "concurrent_model", "model", [(f, CONCURRENT_DBM) for f in CONCURRENT],
              CONCURRENT_WINDOW)
    finish_ngspice(concurrent_run)
    measured = concurrent_gains(folder, "concurrent_transistors")
    modelled = concurrent_gains(folder, "concurrent_model")
    for name, model_gain, transistor_gain in zip(CENTRES, modelled, measured):
        report(f"concurrent_gain_error_{name}_db", abs(model_gain - transistor_gain))
        report(f"concurrent_gain_transistors_{name}_db", transistor_gain)

    # cross-band compression on the model
    xcp1, direction, bound = blocker_sweep(folder)
    report("xcp1_2g44_dbm", xcp1)
    report("xcp1_direction", direction)
    report("xcp1_bound", bound)

    # the transistors at that blocker level, because the cubic holds only while the blocker is small
    finish_ngspice(alone_run)
    alone = read_probe_gain(folder, "blocker_transistors_none")
    beside = probe_gain(folder, "blocker_transistors_xcp1", "transistors", xcp1, header, netlist)
    report("xcp1_transistors_gain_change_db", beside - alone)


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
