import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "hoatwin_core.gds"

# sheet and via resistance, the kit's typical interconnect technology file (ohm/sq, ohm per via)
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
THICKNESS = {"Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49, "Metal5": 0.49, "TopMetal1": 2.0, "TopMetal2": 3.0}
VIA = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

WIDTH = 430.0
HEIGHT = 262.0

# q1 row and q2 row, emitter strip centres
ROW1 = 36.0
ROW2 = 62.0
PITCH4 = 12.25
PITCH1 = 6.70
QREF_LEFT = (85.35, 92.05)
Q1_FIRST = 98.75
QREF_RIGHT = (343.75, 350.45)
Q2_FIRST = Q1_FIRST + 10 * PITCH4

# emitter stacks per level (via2 to via4, topvia1, topvia2); qref is a quarter of q1
Q1_EMITTER_STACK = {"vn": (16, 3), "vt1": (8, 1), "vt2": (4, 1)}
QREF_EMITTER_STACK = {"vn": (4, 3), "vt1": (2, 1), "vt2": (1, 1)}
COLLECTOR_STACK = {"vn": (8, 3), "vt1": (4, 1), "vt2": (2, 1)}
STUB_VIA1 = (8, 2)

# mim sides and the qref emitter rsil (um), as in the schematic
SIDE = {"cg": 34.65, "ccouple": 46.9, "cbe": 9.99, "cp": 19.59, "c1": 19.41, "cout": 44.7,
        "cdec": 66.6, "bypass": 70.0, "vb2": 40.8}
RSIL = {"w": 2.0, "l": 2.09}

# power-down switches (kind, w, l, fingers) and the standby divider, as in the schematic
SWITCH = {"inverter_n": ("n", 1.0, 0.45, 1), "inverter_p": ("p", 8.0, 0.45, 1),
          "divider_top": ("p", 120.0, 0.45, 8), "divider_bottom": ("n", 10.0, 0.45, 2),
          "mirror_clamp": ("n", 4.0, 0.45, 1)}
STANDBY = {"w": 0.5, "l": 68.0, "count": 20, "tap": 6, "x": 210.0, "y": 102.65, "pitch": 1.35}

# buses (y ranges)
BREF_BUS = (21.5, 23.0)
BASE_BUS = (25.5, 30.5)
MID_STRAP = (40.0, 43.0)
IREF_BUS = (45.0, 46.5)
VB2_BUS = (50.0, 51.5)
COLL_BUS = (67.0, 70.0)
COLL_BAR = (64.0, 74.0)
VDD_BUS = (104.0, 112.0)
EMIT_PLATE = (97.0, 339.0)
EMIT_FINGERS = 11
EMIT_SLIT = 3.0
BASE_LEFT = 56.0


def q1_origin(index):
    return Q1_FIRST + PITCH4 * index


def q2_origin(index):
    return Q2_FIRST + PITCH4 * index


def stack_resistance(stack, levels):
    columns, rows = stack["vn"]
    total = sum(VIA[name] / (columns * rows) for name in levels)
    total += VIA["TopVia1"] / (stack["vt1"][0] * stack["vt1"][1])
    total += VIA["TopVia2"] / (stack["vt2"][0] * stack["vt2"][1])
    return total


def bar_inductance(length, width, thickness):
    """Partial self-inductance of a flat bar in henry, dimensions in um, as in ip/coil.spice."""
    if length <= 0:
        return 0.0
    return 2e-10 * length * 1e-3 * (math.log(2 * length / (width + thickness)) + 0.5
                                    + 0.2235 * (width + thickness) / length)


# rf traces inside the core, from the devices to a coil terminal: layer, length, width (um)
def traces():
    q2_centre = (q2_origin(0) + q2_origin(9)) / 2 + 2.775
    # a bus that feeds a row evenly from one end acts as its feed length plus a third of the row
    row = q1_origin(19) - q1_origin(0)
    return {
        "emit": {"coil": "xle", "layer": "TopMetal2", "length": ROW1,
                 "width": (EMIT_PLATE[1] - EMIT_PLATE[0]) / 2},
        "base": {"coil": "xls", "layer": "Metal4", "length": q1_origin(0) - BASE_LEFT + row / 3,
                 "width": BASE_BUS[1] - BASE_BUS[0], "layers": 2},
        "coll": {"coil": "xlp", "layer": "TopMetal2", "length": WIDTH - q2_centre,
                 "width": COLL_BAR[1] - COLL_BAR[0]},
        "input": {"coil": "xlg", "layer": "TopMetal2", "length": 20.0, "width": 10.0},
    }


def trace_figures():
    """Series L (H) and R (ohm) that each coil instance at the top level must carry for its core trace."""
    figures = {}
    for name, trace in traces().items():
        layer = trace["layer"]
        inductance = bar_inductance(trace["length"], trace["width"], THICKNESS[layer])
        resistance = SHEET[layer] / trace.get("layers", 1) * trace["length"] / trace["width"]
        figures[name] = {"coil": trace["coil"], "l": inductance, "r": resistance}

    # q2 collector stacks carry the 5 mA of the cascode to the collector bar
    coll_stacks = stack_resistance(COLLECTOR_STACK, ("Via2", "Via3", "Via4")) / 10
    coll_stubs = VIA["Via1"] / (STUB_VIA1[0] * STUB_VIA1[1]) / 10
    figures["coll"]["r"] += coll_stacks + coll_stubs
    return figures


def via_report():
    q1 = stack_resistance(Q1_EMITTER_STACK, ("Via2", "Via3", "Via4"))
    qref = stack_resistance(QREF_EMITTER_STACK, ("Via2", "Via3", "Via4"))
    lines = []
    for name, stack in (("q1 emitter", Q1_EMITTER_STACK), ("qref emitter", QREF_EMITTER_STACK),
                        ("q2 collector", COLLECTOR_STACK)):
        columns, rows = stack["vn"]
        lines.append(f"{name} stack: via2 to via4 {columns * rows} each, topvia1 "
                     f"{stack['vt1'][0] * stack['vt1'][1]}, topvia2 {stack['vt2'][0] * stack['vt2'][1]}")
    lines.append(f"emitter stack resistance: q1 unit {q1:.3f} ohm at 0.25 mA, qref unit {qref:.3f} ohm at 62.5 uA, "
                 f"drops {q1 * 0.25:.3f} and {qref * 0.0625:.3f} mV")
    for name, figure in trace_figures().items():
        lines.append(f"{name} trace to {figure['coil']}: {figure['l'] * 1e12:.2f} pH, {figure['r'] * 1e3:.2f} mohm")
    return "\n".join(lines)


# drawing

def draw_mos(tools, kind, width, length, fingers, x, y):
    """An hv switch with its gate, source and drain brought out, for the power-down wiring of both cells."""
    import klayout.db as db
    place, box, stack, layers = tools
    # gates joined over the top, sources down to a metal1 bar, drains on a metal2 bar through one via each
    cell = place("nmosHV" if kind == "n" else "pmosHV", {"w": f"{width}u", "l": f"{length}u", "ng": fingers}, x, y)
    strips = sorted(shape.bbox().left / 1000 for shape in db.Region(cell.begin_shapes_rec(layers["Metal1"])).each())
    gates = sorted(shape.bbox().left / 1000 for shape in db.Region(cell.begin_shapes_rec(layers["GatPoly"])).each())
    finger = width / fingers
    top_edge = y + finger
    left, right = x + gates[0], x + gates[-1] + length
    box("GatPoly", left, top_edge + 0.18, right, top_edge + 0.6)
    for gate in gates:
        middle = x + gate + length / 2
        box("Cont", middle - 0.08, top_edge + 0.31, middle + 0.08, top_edge + 0.47)
    box("Metal1", left, top_edge + 0.24, right, top_edge + 0.54)
    middle = (left + right) / 2
    box("Metal1", middle - 0.15, top_edge + 0.24, middle + 0.15, top_edge + 2.4)
    sources, drains = strips[0::2], strips[1::2]
    for strip in sources:
        box("Metal1", x + strip, y - 0.9, x + strip + 0.16, y)
    box("Metal1", x + sources[0], y - 1.2, x + sources[-1] + 0.16, y - 0.9)
    for strip in drains:
        stack("Metal1", "Metal2", x + strip + 0.08, y + finger / 2, vn=(1, 1))
    box("Metal2", x + drains[0] - 0.07, y + finger / 2 - 0.25, x + drains[-1] + 0.23, y + finger / 2 + 0.25)
    return {"gate": (middle, top_edge + 2.05), "source": (x + sources[0], x + sources[-1] + 0.16, y - 1.05),
            "drain": (x + drains[0] - 0.07, x + drains[-1] + 0.23, y + finger / 2)}


def draw_segment_column(tools, x, y0, pitch, count, width, length, kind="rhigh", free="right"):
    """Equal resistor segments along x, stacked downwards from y0 and joined end to end as a snake whose
    first segment is free at the side named by free. Gives each segment's y."""
    place, box, stack, layers = tools
    ys = [y0 - pitch * position for position in range(count)]
    for y in ys:
        place(kind, {"w": f"{width}u", "l": f"{length}u"}, x, y, across=True)
    for upper in range(count - 1):
        end = x - 0.41 if (upper % 2 == 0) == (free == "right") else x + length + 0.15
        box("Metal1", end, ys[upper + 1] - width + 0.02, end + 0.26, ys[upper] - 0.02)
    return ys


def load_kit():
    """Registers the kit's PCell library SG13_dev.

    Its import writes preprocessed modules under fixed names into the temporary folder and deletes
    them again, so two layout scripts started together, as the fault builds are, delete each other's
    files. Each import therefore gets a folder of its own."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
    private = tempfile.mkdtemp(prefix="hoatwin-pcells-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)


def draw(path=GDS):
    load_kit()
    import klayout.db as db

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("hoatwin_core")
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("core.py: the SG13_dev PCell library did not load")

    layers = {name: layout.layer(number, 0) for name, number in (
        ("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
        ("TopMetal1", 126), ("TopMetal2", 134), ("TopVia2", 133), ("GatPoly", 5), ("Cont", 6), ("NWell", 31))}
    texts = {name: layout.layer(number, 25) for name, number in (("Metal2", 10), ("Metal3", 30), ("TopMetal2", 134))}

    def um(value):
        return int(round(value * 200)) * 5

    def box(layer, x1, y1, x2, y2):
        top.shapes(layers[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def text(layer, name, x, y):
        top.shapes(texts[layer]).insert(db.Text(name, db.Trans(um(x), um(y))))

    declared = {}

    def place(name, parameters, x, y, across=False):
        if name not in declared:
            declared[name] = {p.name for p in library.layout().pcell_declaration(name).get_parameters()}
        unknown = set(parameters) - declared[name]
        if unknown:
            raise SystemExit(f"core.py: {name} has no parameter {', '.join(sorted(unknown))}")
        cell = layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise SystemExit(f"core.py: PCell {name} was not created")
        # across turns a resistor to run along x, its first contact at the left
        rotation = 3 if across else 0
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, um(x), um(y))))
        return cell

    def stack(bottom, top_layer, x, y, vn=(2, 2), vt1=(1, 1), vt2=(1, 1)):
        parameters = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": vn[0], "vn_rows": vn[1],
                      "vt1_columns": vt1[0], "vt1_rows": vt1[1], "vt2_columns": vt2[0], "vt2_rows": vt2[1]}
        place("via_stack", parameters, x, y)

    def topvia2(x1, y1, x2, y2, plate=None):
        # 0.9 um vias at 1.96 um pitch, 0.5 um inside the box on both metals; a mim's top plate, where
        # given, narrows the box to the topmetal1 that the vias land on, its edges taken inwards to the
        # 10 nm grid that keeps the centred vias on the 5 nm grid
        if plate is not None:
            left, bottom, right, top_edge = (round(edge * 1000) for edge in plate)
            x1, y1 = max(x1, -(-left // 10) / 100), max(y1, -(-bottom // 10) / 100)
            x2, y2 = min(x2, right // 10 / 100), min(y2, top_edge // 10 / 100)
        columns = int((x2 - x1 - 1.0 + 1.06) // 1.96)
        rows = int((y2 - y1 - 1.0 + 1.06) // 1.96)
        x0 = (x1 + x2) / 2 - (columns * 1.96 - 1.06) / 2
        y0 = (y1 + y2) / 2 - (rows * 1.96 - 1.06) / 2
        for column in range(columns):
            for row in range(rows):
                box("TopVia2", x0 + 1.96 * column, y0 + 1.96 * row, x0 + 1.96 * column + 0.9, y0 + 1.96 * row + 0.9)

    def mim(width, x, y):
        # the pcell's bounding box starts 0.6 um outside the mim; the fifth entry is the top plate on
        # topmetal1, read from the cell because its inset from the mim differs between sizes
        cell = place("cmim", {"w": f"{width}u", "l": f"{width}u"}, x + 0.6, y + 0.6)
        plate = cell.dbbox_per_layer(layers["TopMetal1"])
        return (x, y, x + width + 1.2, y + width + 1.2,
                (x + 0.6 + plate.left, y + 0.6 + plate.bottom, x + 0.6 + plate.right, y + 0.6 + plate.top))

    def segment_row(x0, y, pitch, count, width, length, bottom_pairs, top_pairs, kind="rppd"):
        # equal segments side by side, neighbours joined at their heads on metal1
        xs = [x0 + pitch * position for position in range(count)]
        for x in xs:
            place(kind, {"w": f"{width}u", "l": f"{length}u"}, x, y)
        foot = (y - 0.43, y - 0.13)
        head = (y + length + 0.13, y + length + 0.43)
        for pairs, contact in ((bottom_pairs, foot), (top_pairs, head)):
            for left, right in pairs:
                box("Metal1", xs[left] + 0.02, contact[0], xs[right] + width - 0.02, contact[1])
        return xs, foot, head

    def pin(name, x1, y1, x2, y2):
        box("TopMetal2", x1, y1, x2, y2)
        text("TopMetal2", name, (x1 + x2) / 2, (y1 + y2) / 2)

    # ground ring on metal1 with substrate ties at the corners
    box("Metal1", 0.5, 0.5, WIDTH - 0.5, 3.5)
    box("Metal1", 0.5, HEIGHT - 3.5, WIDTH - 0.5, HEIGHT - 0.5)
    box("Metal1", 0.5, 0.5, 3.5, HEIGHT - 0.5)
    box("Metal1", WIDTH - 3.5, 0.5, WIDTH - 0.5, HEIGHT - 0.5)
    for x, y in ((1, 1), (WIDTH - 3, 1), (1, HEIGHT - 3), (WIDTH - 3, HEIGHT - 3)):
        place("ptap1", {"w": "2u", "l": "2u"}, x, y)

    # q1 row: two qref units at each end, one orientation
    for origin in QREF_LEFT + QREF_RIGHT:
        place("npn13G2", {"Nx": 1}, origin, ROW1)
    for index in range(20):
        place("npn13G2", {"Nx": 4}, q1_origin(index), ROW1)

    # q1 bases to the base bus, collectors to mid, emitters up to the emitter plate
    for index in range(20):
        x = q1_origin(index)
        box("Metal1", x + 0.5, BASE_BUS[0], x + 5.0, ROW1 - 1.02)
        stack("Metal1", "Metal2", x + 2.75, 27.0, vn=STUB_VIA1)
        box("Metal1", x + 0.5, ROW1 + 1.02, x + 5.0, MID_STRAP[1])
        stack("Metal1", "Metal2", x + 2.75, 40.7, vn=STUB_VIA1)
        stack("Metal2", "TopMetal2", x + 2.775, ROW1 - 0.0075, vn=Q1_EMITTER_STACK["vn"],
              vt1=Q1_EMITTER_STACK["vt1"], vt2=Q1_EMITTER_STACK["vt2"])
        if index < 19:
            stack("Metal2", "Metal4", x + 8.6, 28.0, vn=(8, 4))

    # base bus, metal3 only under the row because bref climbs on metal3 at its left end
    box("Metal2", BASE_LEFT, BASE_BUS[0], EMIT_PLATE[1], BASE_BUS[1])
    box("Metal4", BASE_LEFT, BASE_BUS[0], EMIT_PLATE[1], BASE_BUS[1])
    box("Metal3", 95.0, BASE_BUS[0], EMIT_PLATE[1], BASE_BUS[1])
    stack("Metal2", "Metal4", 95.9, 28.0, vn=(2, 4))
    text("Metal2", "base", 200.0, 28.0)

    box("Metal2", EMIT_PLATE[0], MID_STRAP[0], EMIT_PLATE[1], MID_STRAP[1])
    text("Metal2", "mid", 150.0, 41.5)

    # emitter plate as fingers under the row, because topmetal2 wider than 30 um needs slits
    box("TopMetal2", EMIT_PLATE[0], ROW1 - 1.6, EMIT_PLATE[1], ROW1 + 1.1)
    finger = (EMIT_PLATE[1] - EMIT_PLATE[0] + EMIT_SLIT) / EMIT_FINGERS
    for index in range(EMIT_FINGERS):
        x = EMIT_PLATE[0] + finger * index
        box("TopMetal2", x, 0.0, x + finger - EMIT_SLIT, ROW1)
    text("TopMetal2", "emit", (EMIT_PLATE[0] + EMIT_PLATE[1]) / 2, 4.0)

    # qref: bases to bref, collectors to iref, emitters to their own rsil
    for origin in QREF_LEFT + QREF_RIGHT:
        box("Metal1", origin - 0.7, BREF_BUS[0], origin + 0.7, ROW1 - 1.02)
        stack("Metal1", "Metal3", origin, 22.25)
        box("Metal1", origin - 0.7, ROW1 + 1.01, origin + 0.7, IREF_BUS[1])
        stack("Metal1", "Metal4", origin, 45.75)
        stack("Metal2", "TopMetal2", origin, ROW1 - 0.0075, vn=QREF_EMITTER_STACK["vn"],
              vt1=QREF_EMITTER_STACK["vt1"], vt2=QREF_EMITTER_STACK["vt2"])
    box("Metal3", 80.3, BREF_BUS[0], 354.0, BREF_BUS[1])
    box("Metal4", 44.0, IREF_BUS[0], 354.0, IREF_BUS[1])

    for pair, rsil_x in ((QREF_LEFT, 85.5), (QREF_RIGHT, 347.0)):
        box("TopMetal2", pair[0] - 1.1, ROW1 - 1.1, pair[1] + 1.1, ROW1 + 1.1)
        box("TopMetal2", rsil_x - 1.0, 9.5, rsil_x + 3.0, ROW1 + 1.0)
        place("rsil", {"w": f"{RSIL['w']}u", "l": f"{RSIL['l']}u"}, rsil_x, 7.0)
        head = 7.0 + RSIL["l"] + 0.07
        box("Metal1", rsil_x + 0.02, head, rsil_x + 1.98, head + 1.6)
        box("Metal1", rsil_x - 0.8, head + 1.1, rsil_x + 2.8, head + 4.9)
        stack("Metal1", "TopMetal2", rsil_x + 1.0, head + 3.0, vn=(8, 8), vt1=(4, 4), vt2=(2, 2))
        box("Metal1", rsil_x + 0.02, 3.0, rsil_x + 1.98, 6.93)

    # q2 row above the right half of q1
    for index in range(10):
        x = q2_origin(index)
        place("npn13G2", {"Nx": 4}, x, ROW2)
        box("Metal1", x + 0.5, VB2_BUS[0], x + 5.0, ROW2 - 1.02)
        stack("Metal1", "Metal2", x + 2.75, 50.75, vn=STUB_VIA1)
        stack("Metal2", "Metal5", x + 2.775, ROW2 - 0.0075, vn=(16, 3))
        box("Metal5", x + 0.5, 41.5, x + 5.0, ROW2 + 0.5)
        stack("Metal2", "Metal5", x + 2.775, 42.3, vn=(16, 2))
        box("Metal1", x + 0.5, ROW2 + 1.02, x + 5.0, COLL_BUS[1])
        stack("Metal1", "Metal2", x + 2.75, 68.5, vn=STUB_VIA1)
        stack("Metal2", "TopMetal2", x + 8.6, 68.5, vn=COLLECTOR_STACK["vn"],
              vt1=COLLECTOR_STACK["vt1"], vt2=COLLECTOR_STACK["vt2"])
    box("Metal2", 100.0, VB2_BUS[0], q2_origin(9) + 6.5, VB2_BUS[1])
    text("Metal2", "vb2", 200.0, 50.75)
    box("Metal2", q2_origin(0) - 1.0, COLL_BUS[0], q2_origin(9) + 10.5, COLL_BUS[1])
    box("TopMetal2", q2_origin(0) - 2.0, COLL_BAR[0], WIDTH, COLL_BAR[1])
    text("TopMetal2", "coll", WIDTH - 2.0, 69.0)

    # rb and its twin, one row of equal segments with rb in the middle
    rb_y = 60.0
    twin_x, bottom, upper = segment_row(
        44.0, rb_y, 1.85, 21, 1, 7.6,
        [(0, 1), (2, 3), (4, 5), (6, 7), (8, 9), (11, 12), (13, 14), (15, 16), (17, 18), (19, 20)],
        [(1, 2), (3, 4), (5, 6), (7, 8), (12, 13), (14, 15), (16, 17), (18, 19)])

    # twin jumps over rb on metal2
    for position in (9, 11):
        box("Metal1", twin_x[position] + 0.02, upper[0], twin_x[position] + 0.98, rb_y + 9.4)
        stack("Metal1", "Metal2", twin_x[position] + 0.5, rb_y + 8.9, vn=(2, 2))
    box("Metal2", twin_x[9] + 0.1, rb_y + 8.6, twin_x[11] + 0.9, rb_y + 9.2)

    # iref at the first segment and at rb, bref at the last segment
    for position in (0, 10, 20):
        box("Metal1", twin_x[position] + 0.02, upper[0], twin_x[position] + 0.98, rb_y + 11.5)
    stack("Metal1", "Metal4", twin_x[0] + 0.5, rb_y + 10.8, vn=(2, 2))
    stack("Metal1", "Metal4", twin_x[10] + 0.5, rb_y + 10.8, vn=(2, 2))
    box("Metal4", twin_x[0], rb_y + 10.5, twin_x[10] + 1.0, rb_y + 11.1)
    stack("Metal1", "Metal3", twin_x[20] + 0.5, rb_y + 10.8, vn=(2, 2))
    box("Metal3", 80.3, BREF_BUS[0], 81.7, rb_y + 11.2)
    box("Metal3", 80.3, rb_y + 10.4, twin_x[20] + 1.0, rb_y + 11.2)

    # rb foot down to the base bus
    box("Metal1", twin_x[10] + 0.02, rb_y - 1.6, twin_x[10] + 0.98, bottom[1])
    stack("Metal1", "Metal2", twin_x[10] + 0.5, rb_y - 1.1, vn=(2, 2))
    box("Metal2", twin_x[10] - 0.2, BASE_BUS[0], twin_x[10] + 1.2, rb_y - 0.8)

    # iref to the bypass field and the iref pin
    box("Metal4", 44.0, IREF_BUS[0], 45.5, 113.5)
    stack("Metal4", "TopMetal2", 44.75, 112.5, vn=(2, 4), vt1=(1, 2), vt2=(1, 1))
    box("TopMetal2", 40.0, 111.0, 50.0, HEIGHT)
    text("TopMetal2", "iref", 45.0, HEIGHT - 2.0)

    # input network
    # ccouple has its bottom plate on the gate side, which keeps the plate's substrate capacitance off the base
    ccouple = mim(SIDE["ccouple"], 6.0, 6.0)
    box("TopMetal1", ccouple[2] - 2.0, 25.0, 60.0, 31.0)
    stack("Metal4", "TopMetal1", 58.5, 28.0, vn=(4, 4), vt1=(2, 2))
    box("Metal5", 2.0, 26.0, ccouple[0] + 1.0, 30.0)
    stack("Metal5", "TopMetal2", 3.5, 28.0, vt1=(2, 2))
    pin("gate", 0.0, 24.0, 8.0, 32.0)

    cbe = mim(SIDE["cbe"], 98.0, 6.0)
    box("TopMetal1", cbe[0] + 1.0, cbe[3] - 1.0, cbe[2] - 1.0, 30.0)
    stack("Metal4", "TopMetal1", cbe[0] + 7.0, 28.0, vn=(4, 4), vt1=(2, 2))
    box("Metal5", cbe[2] - 1.0, 8.0, 116.2, 12.0)
    stack("Metal5", "TopMetal2", 115.0, 10.0, vt1=(2, 2))

    cg = mim(SIDE["cg"], 6.0, 74.0)
    box("TopMetal2", 0.0, 96.0, 20.0, 106.0)
    topvia2(10.0, 96.0, 20.0, 106.0)
    text("TopMetal2", "rfin", 2.0, 101.0)
    box("Metal5", 10.0, 69.0, 16.0, cg[1] + 1.0)
    stack("Metal5", "TopMetal2", 13.0, 71.0, vt1=(2, 2))
    box("TopMetal2", 0.0, 68.5, 15.0, 73.5)
    text("TopMetal2", "tank", 2.0, 71.0)

    # divider, 29 equal segments in one snake, vb2 after the seventh, gnd at the last foot
    divider_y = 52.9
    divider_x, low, high = segment_row(
        100.0, divider_y, 2.85, 29, 2, 2.1,
        [(left, left + 1) for left in range(0, 27, 2)], [(left, left + 1) for left in range(1, 28, 2)])
    tap = (divider_x[6] + divider_x[7]) / 2 + 1.0
    box("Metal1", tap - 0.6, VB2_BUS[1] - 0.3, tap + 0.6, low[1])
    stack("Metal1", "Metal2", tap, VB2_BUS[1] + 0.2, vn=(2, 2))
    box("Metal2", tap - 0.6, VB2_BUS[0], tap + 0.6, VB2_BUS[1] + 0.6)

    box("Metal1", 94.5, high[0], divider_x[0] + 1.98, high[1])
    box("Metal1", 94.5, high[0] - 0.4, 97.5, high[1] + 0.4)
    stack("Metal1", "TopMetal2", 96.0, divider_y + 2.4, vn=(2, 2))
    box("TopMetal2", 94.0, divider_y + 1.0, 98.0, 92.5)

    # vb2 bypass, two units beside q2
    for x in (100.0, 146.0):
        bypass = mim(SIDE["vb2"], x, 56.0)
        box("TopMetal1", x + 19.5, VB2_BUS[0] + 0.2, x + 22.5, bypass[1] + 1.5)
        stack("Metal2", "TopMetal1", x + 21.0, VB2_BUS[0] + 0.75, vn=(4, 2), vt1=(2, 1))
    box("Metal5", 140.0, 70.0, 148.0, 80.0)
    box("Metal1", divider_x[28] + 0.02, low[0], 193.6, low[1])
    box("Metal5", 187.0, divider_y - 1.5, 192.0, 60.0)
    box("Metal5", 110.0, 97.0, 130.0, 116.5)

    # load: cout below the collector bar, cp and c1 above it
    cout = mim(SIDE["cout"], 372.0, 8.0)
    box("TopMetal2", 372.0, 46.0, 418.0, COLL_BAR[1])
    topvia2(373.0, 46.5, 417.0, 52.5, plate=cout[4])
    box("Metal5", cout[2] - 1.0, 12.0, 424.0, 20.0)
    stack("Metal5", "TopMetal2", 421.5, 16.0, vt1=(2, 2))
    pin("rfout", 420.0, 12.0, WIDTH, 20.0)

    cp = mim(SIDE["cp"], 372.0, 78.0)
    box("TopMetal2", 372.0, COLL_BAR[0], 395.0, 84.0)
    topvia2(373.0, 79.0, 394.0, 84.0, plate=cp[4])
    c1 = mim(SIDE["c1"], 398.0, 78.0)
    pin("notch", 398.0, 84.0, WIDTH, 94.0)
    topvia2(399.0, 84.0, 419.0, 94.0, plate=c1[4])
    for capacitor in (cp, c1):
        middle = (capacitor[0] + capacitor[2]) / 2
        box("Metal5", middle - 3.5, capacitor[3] - 1.0, middle + 3.5, 107.5)
        stack("Metal5", "TopMetal2", middle, 106.0, vt1=(2, 2))

    # supply bus and pin
    box("TopMetal2", 56.0, VDD_BUS[0], WIDTH, VDD_BUS[1])
    text("TopMetal2", "vdd", WIDTH - 2.0, 108.0)

    # mim field: cdec row over the supply bus, mirror bypass row above it, metal5 ground underneath
    for column in range(6):
        x = 4.0 + 68.5 * column
        cdec = mim(SIDE["cdec"], x, 116.0)
        if column == 0:
            finger = (56.0, 70.0)
        else:
            finger = ((cdec[0] + cdec[2]) / 2 - 8.0, (cdec[0] + cdec[2]) / 2 + 8.0)
        box("TopMetal2", finger[0], VDD_BUS[0], finger[1], 130.0)
        topvia2(finger[0], 117.5, finger[1], 130.0)
        if column < 5:
            box("TopMetal1", cdec[2] - 3.0, 130.0, cdec[2] + 3.7, 170.0)
            box("Metal5", cdec[2] - 0.3, 120.0, cdec[2] + 1.0, 180.0)
    for column in range(3):
        x = 4.0 + 72.7 * column
        bypass = mim(SIDE["bypass"], x, 186.0)
        if column < 2:
            box("TopMetal1", bypass[2] - 3.0, 200.0, bypass[2] + 4.5, 240.0)
            box("Metal5", bypass[2] - 0.3, 190.0, bypass[2] + 1.8, 250.0)
    topvia2(40.0, 188.0, 50.0, 254.0)
    box("Metal5", 10.0, 183.0, 60.0, 187.0)
    box("Metal5", 150.0, 183.0, 200.0, 187.0)

    # field ground to the ring and the gnd pin
    box("Metal5", 1.3, 140.0, 4.6, 160.0)
    stack("Metal1", "Metal5", 2.0, 150.0, vn=(2, 8))
    box("Metal5", 413.5, 140.0, 428.7, 160.0)
    stack("Metal1", "Metal5", 428.0, 150.0, vn=(2, 8))
    stack("Metal1", "TopMetal2", 310.0, HEIGHT - 2.0, vn=(2, 2))
    pin("gnd", 300.0, HEIGHT - 3.0, 320.0, HEIGHT)

    # power-down group between the rb row and the vb2 bypass: inverter, divider top switch, mirror clamp
    def mos(kind, width, length, fingers, x, y):
        return draw_mos((place, box, stack, layers), kind, width, length, fingers, x, y)

    inverter_n = mos(*SWITCH["inverter_n"], 49.0, 91.0)
    inverter_p = mos(*SWITCH["inverter_p"], 53.0, 84.0)
    divider_top = mos(*SWITCH["divider_top"], 57.0, 84.0)
    clamp = mos(*SWITCH["mirror_clamp"], 84.0, 84.0)
    box("NWell", 52.38, 81.5, 67.0, 99.62)
    place("ntap1", {"w": "1u", "l": "1u"}, 65.0, 82.0)

    # en from its pin down the left of the group, on to the divider bottom switch
    box("Metal1", 47.2, inverter_n["gate"][1] - 0.3, inverter_p["gate"][0] + 0.15, inverter_n["gate"][1] + 0.3)
    stack("Metal1", "Metal3", 47.5, inverter_n["gate"][1])
    box("Metal3", 47.15, 75.5, 47.85, 256.7)
    box("Metal3", 47.15, 256.0, 57.5, 256.7)
    box("Metal3", 56.8, 256.0, 57.5, 259.5)
    stack("Metal3", "TopMetal2", 57.15, 259.5)
    pin("en", 53.0, HEIGHT - 4.0, 62.0, HEIGHT)

    # enb from the inverter drains to the top switch and clamp gates
    box("Metal2", inverter_n["drain"][0], inverter_p["drain"][2] - 0.25, inverter_p["drain"][1], inverter_n["drain"][2] + 0.25)
    stack("Metal2", "Metal3", 52.0, inverter_p["drain"][2])
    box("Metal3", 51.65, inverter_p["drain"][2], 52.35, 93.1)
    box("Metal3", 51.65, 92.5, clamp["gate"][0] + 0.35, 93.1)
    for gate in (divider_top["gate"], clamp["gate"]):
        stack("Metal1", "Metal3", *gate)
        box("Metal3", gate[0] - 0.35, min(gate[1], 92.5), gate[0] + 0.35, max(gate[1], 93.1))

    # vdd to the pmos sources and the well tap
    box("Metal1", 53.07, inverter_p["source"][2] - 0.15, 66.85, inverter_p["source"][2] + 0.15)
    stack("Metal1", "TopMetal2", 66.5, 83.0)
    box("TopMetal2", 65.5, 82.0, 67.5, VDD_BUS[0] + 0.5)

    # gnd on metal5 into the vb2 bypass bottom plates, a substrate tie beside each nmos source for latch-up
    box("Metal5", 48.5, 79.3, 101.0, 80.7)
    for source in (inverter_n["source"], clamp["source"]):
        box("Metal1", source[0], 79.7, source[0] + 0.5, source[2])
        stack("Metal1", "Metal5", source[0] + 0.35, 80.0)
        place("ptap1", {"w": "1u", "l": "1u"}, source[0] - 1.07, 81.0)
        box("Metal1", source[0] - 0.99, 81.03, source[0] + 0.5, 81.97)

    # clamp drain on iref, top switch drain on the divider top
    stack("Metal2", "Metal4", clamp["drain"][1] - 0.15, clamp["drain"][2])
    box("Metal4", clamp["drain"][1] - 0.5, clamp["drain"][2], clamp["drain"][1] + 0.2, 102.0)
    box("Metal4", 44.0, 101.0, clamp["drain"][1] + 0.2, 102.0)
    box("Metal2", divider_top["drain"][0], divider_top["drain"][2] - 0.25, 96.3, divider_top["drain"][2] + 0.25)
    stack("Metal2", "TopMetal2", 96.0, divider_top["drain"][2])

    # divider bottom switch at the divider's gnd end
    divider_bottom = mos(*SWITCH["divider_bottom"], 196.0, 54.8)
    stack("Metal1", "Metal2", 193.3, sum(low) / 2, vn=(1, 1))
    box("Metal2", 193.0, sum(low) / 2, 193.6, divider_bottom["drain"][2] + 0.25)
    box("Metal2", 193.0, divider_bottom["drain"][2] - 0.25, divider_bottom["drain"][1], divider_bottom["drain"][2] + 0.25)
    box("Metal1", divider_bottom["source"][0], divider_bottom["source"][2] - 0.15, 200.95, divider_bottom["source"][2] + 0.15)
    stack("Metal1", "Metal5", 200.6, divider_bottom["source"][2] - 0.2)
    # its substrate tie right of the source bar, because the nearest other tie is over 20 um away (LU.b)
    place("ptap1", {"w": "1u", "l": "1u"}, 199.2, 54.4)
    box("Metal1", 199.28, divider_bottom["source"][2] - 0.15, 200.95, 55.32)
    box("Metal5", 187.0, divider_y - 1.5, 201.0, divider_bottom["source"][2] + 0.15)
    stack("Metal1", "Metal3", *divider_bottom["gate"])
    box("Metal3", divider_bottom["gate"][0] - 0.35, divider_bottom["gate"][1], divider_bottom["gate"][0] + 0.35, 76.3)
    box("Metal3", 47.15, 75.5, divider_bottom["gate"][0] + 0.35, 76.3)

    # standby divider, rhigh rows above the collector bar, vdd at the top row, gnd at the bottom row and
    # the vb2 tap at the left end, which sets the side the snake starts from
    width, length, tap = STANDBY["w"], STANDBY["l"], STANDBY["tap"]
    first = "left" if (tap - 1) % 2 else "right"
    last = first if STANDBY["count"] % 2 == 0 else ("left" if first == "right" else "right")
    rows = draw_segment_column((place, box, stack, layers), STANDBY["x"], STANDBY["y"], STANDBY["pitch"],
                               STANDBY["count"], width, length, free=first)
    ends = {"left": STANDBY["x"] - 0.28, "right": STANDBY["x"] + length + 0.28}
    top_end = ends[first]
    box("Metal1", top_end - 0.35, rows[0] - 0.48, top_end + 0.35, rows[0] + 0.7)
    stack("Metal1", "TopMetal2", top_end, rows[0] + 0.7)
    box("TopMetal2", top_end - 1.0, rows[0] + 0.2, top_end + 1.0, VDD_BUS[0] + 0.5)

    left = ends["left"]
    joint = (rows[tap - 1] + rows[tap]) / 2 - width / 2
    box("Metal1", left - 1.6, joint - 0.3, left + 0.13, joint + 0.3)
    stack("Metal1", "Metal3", left - 1.6, joint)
    box("Metal3", 202.65, VB2_BUS[0] + 0.4, 203.35, joint + 0.35)
    box("Metal3", 202.65, joint - 0.35, left - 1.6, joint + 0.35)
    stack("Metal2", "Metal3", 203.0, sum(VB2_BUS) / 2)

    bottom_end = ends[last]
    outward = 1.0 if last == "right" else -1.0
    box("Metal1", bottom_end - 0.13 * outward, rows[-1] - width + 0.02, bottom_end + 1.95 * outward, rows[-1] - 0.02)
    stack("Metal1", "Metal5", bottom_end + 1.6 * outward, rows[-1] - width / 2)
    if last == "right":
        box("Metal5", bottom_end + 0.9, rows[-1] - 0.6, bottom_end + 2.3, 118.0)
    else:
        box("Metal5", 185.0, rows[-1] - 0.6, bottom_end - 0.9, rows[-1] + 0.1)
    text("Metal3", "bref", 200.0, sum(BREF_BUS) / 2)

    # standby clamp from vdd to vb2 beside the tap, collector and base on vdd, emitter into the tap line
    clamp_x, clamp_y = 196.0, 90.0
    place("npn13G2", {"Nx": 1}, clamp_x, clamp_y)
    box("Metal1", clamp_x - 0.7, clamp_y + 1.01, clamp_x + 0.7, 101.8)
    box("Metal1", clamp_x - 0.7, 86.0, clamp_x + 0.7, clamp_y - 1.02)
    box("Metal1", 191.5, 86.0, clamp_x + 0.7, 86.6)
    box("Metal1", 191.5, 86.0, 192.1, 101.8)
    box("Metal1", 191.5, 101.2, clamp_x + 0.7, 101.8)
    stack("Metal1", "TopMetal2", clamp_x, 101.5)
    box("TopMetal2", clamp_x - 1.0, 100.8, clamp_x + 1.0, VDD_BUS[0] + 0.5)
    stack("Metal2", "Metal3", clamp_x, clamp_y - 0.0075)
    box("Metal3", clamp_x - 0.35, clamp_y - 0.35, 203.35, clamp_y + 0.35)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout


def run_script(argv, draw_cell, default, report):
    """Command line of every layout script: a GDS path to draw, or --report for the figures alone.

    The cell's LEF abstract goes beside the GDS folder, build/gds/CELL.gds giving build/lef/CELL.lef."""
    if argv == ["--report"]:
        print(report())
        return 0
    path = Path(argv[0]) if argv else default
    layout = draw_cell(path)
    print(f"wrote {path}")
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import lef

    abstract = lef.write(layout, path.parent.parent / "lef" / f"{layout.top_cell().name}.lef")
    print(f"wrote {abstract}")
    print(report())
    return 0


def main(argv=None):
    return run_script(sys.argv[1:] if argv is None else argv, draw, GDS, via_report)


if __name__ == "__main__":
    sys.exit(main())
