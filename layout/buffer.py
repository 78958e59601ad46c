import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import SHEET, THICKNESS, VIA, bar_inductance, draw_mos, draw_segment_column, load_kit, run_script  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "hoatwin_buffer.gds"

# metal1 thickness from the same interconnect technology file as the core's table (um)
THICKNESS = {**THICKNESS, "Metal1": 0.42}

WIDTH = 122.0
HEIGHT = 125.0

# tail row: qbref first, beside the bias bypass, then the ten tail units
ROW = 11.0
PITCH1 = 6.70
ROW_FIRST = 44.5
GND_RAIL = (0.5, 3.5)
IBUF_BUS = (5.0, 6.5)
FEMIT_BUS = (15.5, 17.5)

# follower, origin at its emitter strip centre
FOLLOWER = (62.0, 48.0)
BASE_PLATE = (43.0, 46.98)
BASE_STACK = (56.5, 46.0)
EMITTER_STACK = (16, 3)
RFOUT_BAR = (42.0, 50.0)
FEMIT_BAR = (44.5, 51.0)

# termination row above the rfout bar
TERM_X = 12.0
TERM_Y = 53.0
TERM_PITCH = 2.85
TERM_STACKS = (14.0, 20.1, 26.2)

VDD_RAIL = (58.5, 66.5)

# active pull-down: sense pair over the follower, cpull and rbase between cbias and cmix
RCOLL_X = (62.0, 65.0)
RCOLL_Y = 53.0
FCOLL_STACK = (70.4, 52.2)
RBASE = (43.5, 16.2)
TBASE_STRIP = (46.3, 47.7)

# mim sides (um), as in the schematic
SIDE = {"cbias": 36.5, "cmix": 36.5, "cdec": 57.7, "cpull": 25.8}
CBIAS = (3.0, 4.2)
CPULL = (47.5, 15.0)
CMIX = (83.0, 20.0)
CDEC_Y = 63.0
MIXOUT_PIN = (114.0, 33.0, WIDTH, 45.0)

# the rf stacks, vias per level
WIDE_STACK = {"vn": (8, 8), "vt1": (4, 4), "vt2": (2, 2)}

# power-down switches (kind, w, l, fingers), as in the schematic
SWITCH = {"inverter_n": ("n", 1.0, 0.45, 1), "inverter_p": ("p", 8.0, 0.45, 2), "tail_clamp": ("n", 2.0, 0.45, 1)}
SINK = {"w": 0.5, "l": 68.0, "count": 20, "x": 6.5, "y": 96.0, "pitch": 1.35}


def follower_x(offset):
    return FOLLOWER[0] + offset


def row_origin(index):
    return ROW_FIRST + PITCH1 * index


def topvia2_grid(x1, y1, x2, y2):
    # 0.9 um vias at 1.96 um pitch, 0.5 um inside the box on both metals, as in the core
    columns = int((x2 - x1 - 1.0 + 1.06) // 1.96)
    rows = int((y2 - y1 - 1.0 + 1.06) // 1.96)
    x0 = (x1 + x2) / 2 - (columns * 1.96 - 1.06) / 2
    y0 = (y1 + y2) / 2 - (rows * 1.96 - 1.06) / 2
    return [(x0 + 1.96 * column, y0 + 1.96 * row) for column in range(columns) for row in range(rows)]


def cmix_plate():
    # the 57.7 um and 36.5 um pcells differ in their top plate inset, so take the mim itself
    x = CMIX[0] + 0.6
    y = CMIX[1] + 0.6
    return x, y, x + SIDE["cmix"], y + SIDE["cmix"]


def mixout_vias():
    plate = cmix_plate()
    x1, y1, x2, y2 = MIXOUT_PIN
    return topvia2_grid(x1, y1, min(x2, plate[2]), y2)


def stack_resistance(levels):
    return sum(VIA[name] / count for name, count in levels.items())


def wide_stack_levels():
    vn = WIDE_STACK["vn"][0] * WIDE_STACK["vn"][1]
    levels = {name: vn for name in ("Via1", "Via2", "Via3", "Via4")}
    levels["TopVia1"] = WIDE_STACK["vt1"][0] * WIDE_STACK["vt1"][1]
    levels["TopVia2"] = WIDE_STACK["vt2"][0] * WIDE_STACK["vt2"][1]
    return levels


# rf traces between the pins and the follower: bars (layer, length, width in um) and via stacks
def traces():
    emitter_centre = follower_x(2.775)
    emitter_vias = EMITTER_STACK[0] * EMITTER_STACK[1]
    pin_centre = sum(x for x, _ in mixout_vias()) / len(mixout_vias()) + 0.45
    return {
        "rfout": {
            "path": "rfout pin to the follower base",
            "bars": [("TopMetal2", BASE_STACK[0], RFOUT_BAR[1] - RFOUT_BAR[0]),
                     ("Metal1", follower_x(-0.975) - BASE_STACK[0], BASE_STACK[1] + 0.5 - BASE_PLATE[0])],
            "vias": wide_stack_levels(),
        },
        "mixout": {
            "path": "follower emitter through cmix to the mixout pin",
            "bars": [("Metal5", cmix_plate()[0] - emitter_centre, FEMIT_BAR[1] - FEMIT_BAR[0]),
                     ("TopMetal2", WIDTH - pin_centre, MIXOUT_PIN[3] - MIXOUT_PIN[1])],
            "vias": {"Via2": emitter_vias, "Via3": emitter_vias, "Via4": emitter_vias,
                     "TopVia2": len(mixout_vias())},
        },
    }


def trace_figures():
    """Series L (H) and R (ohm) that ip/hoatwin_rx.spice must carry for each buffer trace."""
    figures = {}
    for name, trace in traces().items():
        inductance = sum(bar_inductance(length, width, THICKNESS[layer]) for layer, length, width in trace["bars"])
        resistance = sum(SHEET[layer] * length / width for layer, length, width in trace["bars"])
        resistance += stack_resistance(trace["vias"])
        figures[name] = {"path": trace["path"], "l": inductance, "r": resistance}
    return figures


def trace_report():
    lines = []
    for name, figure in trace_figures().items():
        lines.append(f"{name} trace to ltrace_{name} and rtrace_{name} ({figure['path']}): "
                     f"{figure['l'] * 1e12:.2f} pH, {figure['r'] * 1e3:.2f} mohm")
    return "\n".join(lines)


# drawing

def draw(path=GDS):
    load_kit()
    import klayout.db as db

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("hoatwin_buffer")
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("buffer.py: the SG13_dev PCell library did not load")

    layers = {name: layout.layer(number, 0) for name, number in (
        ("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
        ("TopMetal1", 126), ("TopMetal2", 134), ("TopVia2", 133), ("GatPoly", 5), ("Cont", 6), ("NWell", 31))}
    texts = {name: layout.layer(number, 25) for name, number in (
        ("Metal1", 8), ("Metal2", 10), ("TopMetal2", 134))}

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
            raise SystemExit(f"buffer.py: {name} has no parameter {', '.join(sorted(unknown))}")
        cell = layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise SystemExit(f"buffer.py: PCell {name} was not created")
        # across turns a resistor to run along x, its first contact at the left
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(3 if across else 0, False, um(x), um(y))))
        return cell

    def stack(bottom, top_layer, x, y, vn=(2, 2), vt1=(1, 1), vt2=(1, 1)):
        parameters = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": vn[0], "vn_rows": vn[1],
                      "vt1_columns": vt1[0], "vt1_rows": vt1[1], "vt2_columns": vt2[0], "vt2_rows": vt2[1]}
        place("via_stack", parameters, x, y)

    def wide_stack(x, y):
        stack("Metal1", "TopMetal2", x, y, **WIDE_STACK)

    def topvia2(x1, y1, x2, y2):
        for x, y in topvia2_grid(x1, y1, x2, y2):
            box("TopVia2", x, y, x + 0.9, y + 0.9)

    def mim(side, x, y):
        # the pcell's bounding box starts 0.6 um outside the mim
        place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x + 0.6, y + 0.6)
        return x, y, x + side + 1.2, y + side + 1.2

    def pin(name, x1, y1, x2, y2):
        box("TopMetal2", x1, y1, x2, y2)
        text("TopMetal2", name, (x1 + x2) / 2, (y1 + y2) / 2)

    # ground: metal1 rail along the bottom, metal5 strap up the left edge, metal5 rail along the top
    box("Metal1", 0.5, GND_RAIL[0], WIDTH - 0.5, GND_RAIL[1])
    box("Metal5", 0.0, 0.5, 3.6, HEIGHT)
    box("Metal5", 0.0, HEIGHT - 3.5, WIDTH, HEIGHT)
    stack("Metal1", "Metal5", 1.6, 2.0, vn=(4, 4))
    place("ptap1", {"w": "2u", "l": "2u"}, 30.0, 1.0)
    stack("Metal1", "TopMetal2", 6.0, 1.9, vn=(8, 4), vt1=(4, 2), vt2=(2, 1))
    pin("gnd", 0.0, 0.0, 10.0, 4.0)

    # tail mirror, one row in one orientation, emitters straight down to the rail
    for index in range(11):
        x = row_origin(index)
        place("npn13G2", {"Nx": 1}, x, ROW)
        box("Metal2", x - 0.6, 1.0, x + 0.6, ROW - 0.5)
        stack("Metal1", "Metal2", x, 2.0, vn=(2, 4))
        box("Metal1", x - 0.975, IBUF_BUS[0], x + 0.975, ROW - 1.02)
        if index == 0:
            # qbref collector back round its left side to the ibuf bus, and up to rbase
            box("Metal1", x - 0.925, ROW + 1.01, x + 0.925, RBASE[1] - 0.13)
            box("Metal1", x - 3.0, ROW + 2.3, x + 0.925, ROW + 2.9)
            box("Metal1", x - 3.0, IBUF_BUS[0], x - 2.4, ROW + 2.9)
        else:
            box("Metal1", x - 0.925, ROW + 1.01, x + 0.925, FEMIT_BUS[1])
            stack("Metal1", "Metal2", x, sum(FEMIT_BUS) / 2, vn=(4, 2))
    box("Metal1", row_origin(0) - 3.0, IBUF_BUS[0], row_origin(0) + 1.1, IBUF_BUS[1])
    box("Metal1", TBASE_STRIP[0], IBUF_BUS[0], row_origin(10) + 3.0, IBUF_BUS[1])
    text("Metal1", "tbase", 80.0, sum(IBUF_BUS) / 2)
    box("Metal1", row_origin(1) - 1.5, FEMIT_BUS[0], row_origin(10) + 1.0, FEMIT_BUS[1])
    box("Metal2", row_origin(1) - 1.5, FEMIT_BUS[0], row_origin(10) + 1.0, FEMIT_BUS[1])
    text("Metal2", "femit", 80.0, sum(FEMIT_BUS) / 2)

    # tail base bypass beside qbref, ibuf pin on its top plate
    cbias = mim(SIDE["cbias"], *CBIAS)
    stack("Metal1", "TopMetal1", 41.8, sum(IBUF_BUS) / 2)
    box("TopMetal1", cbias[2] - 1.2, 4.8, 42.75, 6.7)
    pin("ibuf", 16.0, 0.0, 26.0, 9.5)
    topvia2(16.0, 5.3, 26.0, 9.5)

    # follower: base plate from the rfout bar, emitter stack into the femit bar, collector on fcoll
    fx, fy = FOLLOWER
    place("npn13G2", {"Nx": 4}, fx, fy)
    box("Metal1", fx - 0.975, BASE_PLATE[0], fx + 6.525, BASE_PLATE[1])
    box("Metal1", BASE_STACK[0] - 1.5, BASE_PLATE[0], fx + 0.5, BASE_STACK[1] + 0.5)
    wide_stack(*BASE_STACK)
    stack("Metal2", "Metal5", fx + 2.775, fy - 0.0075, vn=EMITTER_STACK)
    box("Metal5", fx - 0.7, FEMIT_BAR[0], cmix_plate()[0] + 0.5, FEMIT_BAR[1])
    box("Metal1", fx - 0.925, fy + 1.02, FCOLL_STACK[0] + 0.35, RCOLL_Y - 0.13)
    text("Metal1", "fcoll", FCOLL_STACK[0] - 1.4, fy + 2.0)

    # sense pair from the collector up to the vdd rail
    for x in RCOLL_X:
        place("rppd", {"w": "2u", "l": "2.05u"}, x, RCOLL_Y)
    box("Metal1", RCOLL_X[0] + 0.02, RCOLL_Y + 2.18, RCOLL_X[1] + 1.98, VDD_RAIL[0] + 2.0)
    stack("Metal1", "TopMetal2", sum(RCOLL_X) / 2 + 1.0, VDD_RAIL[0] + 1.0, vn=(8, 4), vt1=(4, 2), vt2=(2, 1))

    # cpull, top plate up to fcoll beside the follower, bottom plate down to the tail bases
    mim(SIDE["cpull"], *CPULL)
    stack("Metal1", "TopMetal1", *FCOLL_STACK)
    box("TopMetal1", FCOLL_STACK[0] - 1.0, CPULL[1] + 25.0, FCOLL_STACK[0] + 1.0, FCOLL_STACK[1] + 0.9)
    box("Metal5", TBASE_STRIP[0], IBUF_BUS[0] + 0.1, TBASE_STRIP[1], RBASE[1] + 2.8)
    stack("Metal1", "Metal5", sum(TBASE_STRIP) / 2, sum(IBUF_BUS) / 2)

    # rbase from the qbref collector to the tbase strip
    place("rppd", {"w": "2u", "l": "2.05u"}, *RBASE)
    box("Metal1", RBASE[0] + 0.02, RBASE[1] + 2.18, TBASE_STRIP[1] - 0.35, RBASE[1] + 2.48)
    stack("Metal1", "Metal5", sum(TBASE_STRIP) / 2, RBASE[1] + 2.33)

    # rfout bar from the pin to the base stack, termination on top of it
    box("TopMetal2", 0.0, RFOUT_BAR[0], BASE_STACK[0] + 1.93, RFOUT_BAR[1])
    text("TopMetal2", "rfout", 2.0, sum(RFOUT_BAR) / 2)
    for index in range(6):
        place("rppd", {"w": "2u", "l": "2.05u"}, TERM_X + TERM_PITCH * index, TERM_Y)
    term_right = TERM_X + TERM_PITCH * 5 + 1.98
    box("Metal1", TERM_X + 0.02, RFOUT_BAR[1] - 4.2, term_right, TERM_Y - 0.13)
    box("Metal1", TERM_X + 0.02, TERM_Y + 2.18, term_right, VDD_RAIL[0] + 3.6)
    for x in TERM_STACKS:
        wide_stack(x, RFOUT_BAR[1] - 2.5)
        wide_stack(x, VDD_RAIL[0] + 1.95)

    # coupling mim at the mixout pin, femit from the tail bus into its bottom plate
    mim(SIDE["cmix"], *CMIX)
    stack("Metal2", "Metal5", 100.0, sum(FEMIT_BUS) / 2, vn=(8, 2))
    box("Metal5", 97.0, FEMIT_BUS[0] + 0.3, 103.0, CMIX[1] + 0.5)
    pin("mixout", *MIXOUT_PIN)
    for x, y in mixout_vias():
        box("TopVia2", x, y, x + 0.9, y + 0.9)

    # supply rail along the cdec row, cdec bottom plates on the top ground rail and the left strap
    box("TopMetal2", 0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    text("TopMetal2", "vdd", WIDTH - 2.0, sum(VDD_RAIL) / 2)
    # the two bottom plates 0.6 um apart, the space beside a metal5 line over 10 um wide (M5.f)
    for x in (3.4, 62.9):
        cdec = mim(SIDE["cdec"], x, CDEC_Y)
        topvia2(cdec[0] + 1.1, cdec[1] + 1.1, cdec[2] - 1.1, VDD_RAIL[1])

    # power-down group between the termination and the follower: inverter and tail clamp
    def mos(kind, width, length, fingers, x, y):
        return draw_mos((place, box, stack, layers), kind, width, length, fingers, x, y)

    inverter_n = mos(*SWITCH["inverter_n"], 31.0, 55.6)
    inverter_p = mos(*SWITCH["inverter_p"], 34.0, 52.6)
    clamp = mos(*SWITCH["tail_clamp"], 45.0, 52.6)
    place("ntap1", {"w": "1u", "l": "1u"}, 37.2, 52.6)
    box("NWell", 33.38, 51.98, 39.0, 57.22)

    # en pin on the left edge, clear of the ground strap
    pin("en", 0.0, 52.5, 6.0, 56.5)
    stack("Metal3", "TopMetal2", 5.0, 54.5)
    box("Metal3", 4.65, 54.5, 5.35, 57.0)
    box("Metal3", 4.65, 56.3, 30.65, 57.0)
    stack("Metal1", "Metal3", 30.3, 56.65)
    box("Metal1", 29.95, 56.35, 30.65, inverter_n["gate"][1] + 0.3)
    box("Metal1", 29.95, inverter_n["gate"][1] - 0.3, inverter_p["gate"][0] + 0.15, inverter_n["gate"][1] + 0.3)

    # enb to the clamp gate
    box("Metal2", inverter_n["drain"][0], inverter_p["drain"][2] - 0.25, inverter_p["drain"][1], inverter_n["drain"][2] + 0.25)
    stack("Metal2", "Metal3", 33.3, inverter_p["drain"][2])
    box("Metal3", 32.95, inverter_p["drain"][2], 33.65, 56.25)
    box("Metal3", 32.95, 55.55, clamp["gate"][0] + 0.35, 56.25)
    box("Metal3", clamp["gate"][0] - 0.35, 55.55, clamp["gate"][0] + 0.35, clamp["gate"][1])
    stack("Metal1", "Metal3", *clamp["gate"])

    # vdd to the pmos sources and the well tap, up into the rail
    box("Metal1", inverter_p["source"][0], inverter_p["source"][2] - 0.15, 38.12, inverter_p["source"][2] + 0.15)
    box("Metal1", 37.28, inverter_p["source"][2] - 0.15, 38.12, VDD_RAIL[0] + 0.4)
    stack("Metal1", "TopMetal2", 37.7, VDD_RAIL[0] + 0.1)

    # gnd on metal5 to the left strap, a substrate tie beside each nmos source for latch-up
    box("Metal5", 0.0, 51.0, 47.0, 52.0)
    for source, tie in ((inverter_n["source"], 29.6), (clamp["source"], 43.3)):
        stack("Metal1", "Metal5", source[0] + 0.43, 51.8)
        box("Metal1", source[0], 51.49, source[0] + 0.78, source[2] + 0.15)
        place("ptap1", {"w": "1u", "l": "1u"}, tie, 51.5)
        box("Metal1", tie + 0.08, 51.49, source[0] + 0.78, 52.11)

    # clamp drain down to the ibuf stack on metal4
    stack("Metal2", "Metal4", clamp["drain"][1] - 0.15, clamp["drain"][2])
    box("Metal4", 41.5, clamp["drain"][2] - 0.3, clamp["drain"][1] + 0.2, clamp["drain"][2] + 0.3)
    box("Metal4", 41.5, sum(IBUF_BUS) / 2, 42.1, clamp["drain"][2] + 0.3)

    # femit standby sink, rhigh rows under the cdec pair, femit at the top row's right end, gnd at the
    # bottom row's right end into the cdec bottom plate
    width, length = SINK["w"], SINK["l"]
    rows = draw_segment_column((place, box, stack, layers), SINK["x"], SINK["y"], SINK["pitch"], SINK["count"],
                               width, length)
    right = SINK["x"] + length + 0.28
    box("Metal1", right - 0.13, rows[0] - width + 0.02, 78.35, rows[0] - 0.02)
    stack("Metal1", "Metal3", 78.0, rows[0] - width / 2)
    box("Metal3", 77.65, sum(FEMIT_BUS) / 2, 78.35, rows[0] - width / 2)
    stack("Metal2", "Metal3", 78.0, sum(FEMIT_BUS) / 2)
    box("Metal1", right - 0.13, rows[-1] - width + 0.02, 76.55, rows[-1] - 0.02)
    stack("Metal1", "Metal5", 76.2, rows[-1] - width / 2)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout


def main(argv=None):
    return run_script(sys.argv[1:] if argv is None else argv, draw, GDS, trace_report)


if __name__ == "__main__":
    sys.exit(main())
