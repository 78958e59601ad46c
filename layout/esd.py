import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import SHEET, THICKNESS, bar_inductance, load_kit, run_script  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "hoatwin_esd.gds"

WIDTH = 32.0
HEIGHT = 49.0

# the esd pcell is 9.72 by 37.05 um, with its pad pin on metal2 along its left side.
# diodevss is mirrored, so both pad pins face the gap between the two
DIODE = (9.72, 37.05)
DIODE_Y = 6.0
VSS_RIGHT = 13.0
VDD_LEFT = 19.0

# pad pins of the two pcells, and the metal2 strap that joins them (um)
PAD_STRAP = (VSS_RIGHT - 1.52, DIODE_Y + 7.745, VDD_LEFT + 1.48, DIODE_Y + 29.305)
RFIN_BAR = (12.0, 20.0)
RFIN_STACKS = (17.5, 25.0, 32.5)

GND_PIN = (0.0, 0.0, WIDTH, 4.5)
GND_RAIL = (0.5, DIODE_Y + 1.35)
VDD_PIN = (22.0, 44.0, WIDTH, HEIGHT)
VDD_RAIL = (44.0, HEIGHT)

STACK = {"vn": (8, 4), "vt1": (4, 2), "vt2": (2, 1)}


def strap():
    """rfin pin to the middle of the pad strap, on topmetal2: length, width (um), series L (H) and R (ohm)."""
    length = HEIGHT - RFIN_STACKS[1]
    width = RFIN_BAR[1] - RFIN_BAR[0]
    inductance = bar_inductance(length, width, THICKNESS["TopMetal2"])
    resistance = SHEET["TopMetal2"] * length / width
    return length, width, inductance, resistance


def strap_report():
    length, width, inductance, resistance = strap()
    return (f"rfin strap: topmetal2, {length:.1f} um by {width:.1f} um, "
            f"{inductance * 1e12:.2f} pH, {resistance * 1e3:.2f} mohm")


def draw(path=GDS):
    load_kit()
    import klayout.db as db

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("hoatwin_esd")
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("esd.py: the SG13_dev PCell library did not load")

    layers = {name: layout.layer(number, 0) for name, number in (
        ("Metal1", 8), ("Metal2", 10), ("TopMetal2", 134))}
    pin_texts = layout.layer(134, 25)

    def um(value):
        return int(round(value * 200)) * 5

    def box(layer, x1, y1, x2, y2):
        top.shapes(layers[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    declared = {}

    def place(name, parameters, x, y, mirror=False):
        if name not in declared:
            declared[name] = {p.name for p in library.layout().pcell_declaration(name).get_parameters()}
        unknown = set(parameters) - declared[name]
        if unknown:
            raise SystemExit(f"esd.py: {name} has no parameter {', '.join(sorted(unknown))}")
        cell = layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise SystemExit(f"esd.py: PCell {name} was not created")
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M90 if mirror else db.Trans.R0,
                                                                 um(x), um(y))))
        return cell

    def stack(bottom, top_layer, x, y, vn=(2, 2), vt1=(1, 1), vt2=(1, 1)):
        parameters = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": vn[0], "vn_rows": vn[1],
                      "vt1_columns": vt1[0], "vt1_rows": vt1[1], "vt2_columns": vt2[0], "vt2_rows": vt2[1]}
        place("via_stack", parameters, x, y)

    def pin(name, x1, y1, x2, y2):
        box("TopMetal2", x1, y1, x2, y2)
        top.shapes(pin_texts).insert(db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))

    # the two diodes, pad pins facing each other
    place("esd", {"model": "diodevss_2kv"}, VSS_RIGHT, DIODE_Y, mirror=True)
    place("esd", {"model": "diodevdd_2kv"}, VDD_LEFT, DIODE_Y)

    # rfin: pad strap in the gap, stacked up to a topmetal2 bar to the top edge
    box("Metal2", *PAD_STRAP)
    for y in RFIN_STACKS:
        stack("Metal2", "TopMetal2", (VSS_RIGHT + VDD_LEFT) / 2, y, **STACK)
    pin("rfin", RFIN_BAR[0], RFIN_STACKS[0] - 2.0, RFIN_BAR[1], HEIGHT)

    # gnd: diodevss vss pin down to a metal2 rail that also takes the substrate ring of diodevdd
    vss_pin = (VSS_RIGHT - 10.98, VSS_RIGHT - 7.38)
    box("Metal2", vss_pin[0], GND_RAIL[0], vss_pin[1], DIODE_Y + 4.0)
    box("Metal2", vss_pin[0], GND_RAIL[0], VDD_LEFT + DIODE[0], GND_RAIL[1])
    stack("Metal1", "Metal2", VDD_LEFT + DIODE[0] / 2, DIODE_Y + 0.675, vn=(16, 2))
    for x in (5.0, 16.0, 27.0):
        stack("Metal2", "TopMetal2", x, 2.5, vn=(8, 4), vt1=(4, 2), vt2=(2, 1))
    pin("gnd", *GND_PIN)

    # vdd: the nwell ring of diodevss over to the vdd pin of diodevdd, on a metal2 rail along the top
    ring_top = DIODE_Y + DIODE[1]
    box("Metal2", VSS_RIGHT - DIODE[0], ring_top - 1.35, VSS_RIGHT, VDD_RAIL[0])
    stack("Metal1", "Metal2", VSS_RIGHT - DIODE[0] / 2, ring_top - 0.675, vn=(16, 2))
    vdd_pin = (VDD_LEFT + 7.34, VDD_LEFT + 10.94)
    box("Metal2", vdd_pin[0], DIODE_Y + 33.0, vdd_pin[1], VDD_RAIL[1])
    box("Metal2", VSS_RIGHT - DIODE[0], VDD_RAIL[0], WIDTH - 0.5, VDD_RAIL[1] - 0.5)
    stack("Metal2", "TopMetal2", (VDD_PIN[0] + VDD_PIN[2]) / 2, (VDD_RAIL[0] + VDD_RAIL[1]) / 2 - 0.25, **STACK)
    pin("vdd", *VDD_PIN)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout


def main(argv=None):
    return run_script(sys.argv[1:] if argv is None else argv, draw, GDS, strap_report)


if __name__ == "__main__":
    sys.exit(main())
