import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "layout"))
import lef  # noqa: E402

VERSION = "xschem version=3.4.7 file_version=1.2"

# pins in subcircuit port order, each with the side of the symbol it leaves from
PINS = {
    "hoatwin_core": [
        ("rfin", "left"),
        ("tank", "left"),
        ("gate", "left"),
        ("emit", "bottom"),
        ("coll", "right"),
        ("notch", "right"),
        ("rfout", "right"),
        ("vdd", "top"),
        ("gnd", "bottom"),
        ("iref", "left"),
        ("en", "left"),
    ],
    "hoatwin_buffer": [
        ("rfout", "left"),
        ("mixout", "right"),
        ("vdd", "top"),
        ("gnd", "bottom"),
        ("ibuf", "left"),
        ("en", "left"),
    ],
    "hoatwin_esd": [
        ("rfin", "left"),
        ("vdd", "top"),
        ("gnd", "bottom"),
    ],
}

PITCH = 20
PITCH_ACROSS = 60
HALF_WIDTH = 120
LEAD = 20
TEXT = 0.2
XSCHEM_DIRECTION = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}


def spread(count, pitch=PITCH):
    return [pitch * index - pitch * (count - 1) // 2 for index in range(count)]


def symbol(cell, pins):
    sides = {side: [name for name, where in pins if where == side] for side in ("left", "right", "top", "bottom")}
    unknown = {where for _, where in pins} - set(sides)
    if unknown:
        raise ValueError(f"{cell}: no side {', '.join(sorted(unknown))}")

    half_height = PITCH * (max(len(sides["left"]), len(sides["right"]), 1) + 1) // 2
    half_height = max(half_height, 60)
    half_width = max(PITCH_ACROSS * max(len(sides["top"]), len(sides["bottom"]), 1) // 2, HALF_WIDTH)

    places = {}
    for name, y in zip(sides["left"], spread(len(sides["left"]))):
        places[name] = ((-half_width - LEAD, y), (-half_width, y), (-half_width + 5, y - 6, 0, 0))
    for name, y in zip(sides["right"], spread(len(sides["right"]))):
        places[name] = ((half_width + LEAD, y), (half_width, y), (half_width - 5, y - 6, 0, 1))
    for name, x in zip(sides["top"], spread(len(sides["top"]), PITCH_ACROSS)):
        places[name] = ((x, -half_height - LEAD), (x, -half_height), (x, -half_height + 4, 0, 0))
    for name, x in zip(sides["bottom"], spread(len(sides["bottom"]), PITCH_ACROSS)):
        places[name] = ((x, half_height + LEAD), (x, half_height), (x, half_height - 16, 0, 0))

    lines = [f"v {{{VERSION}", "* written by xschem/symbols.py, pins in the port order of ip/ and named as in the lef", "}",
             "G {}",
             "K {type=primitive",
             'format="@name @pinlist @symname"',
             'template="name=x1"',
             "}",
             "V {}", "S {}", "E {}"]
    x1, y1, x2, y2 = -half_width, -half_height, half_width, half_height
    for start, end in (((x1, y1), (x2, y1)), ((x2, y1), (x2, y2)), ((x1, y2), (x2, y2)), ((x1, y1), (x1, y2))):
        lines.append(f"L 4 {start[0]} {start[1]} {end[0]} {end[1]} {{}}")
    for name, _ in pins:
        (px, py), (bx, by), _ = places[name]
        lines.append(f"L 4 {px} {py} {bx} {by} {{}}")
    for name, _ in pins:
        (px, py), _, _ = places[name]
        direction = XSCHEM_DIRECTION[lef.direction(cell, name)]
        lines.append(f"B 5 {px - 2.5} {py - 2.5} {px + 2.5} {py + 2.5} {{name={name} dir={direction}}}")
    for name, where in pins:
        _, _, (tx, ty, rotation, mirror) = places[name]
        centred = "hcenter=true" if where in ("top", "bottom") else ""
        lines.append(f"T {{{name}}} {tx} {ty} {rotation} {mirror} {TEXT} {TEXT} {{{centred}}}")
    lines.append(f"T {{@symname}} 0 -6 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{@name}} {x1} {y1 - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    folder = Path(argv[0]) if argv else HERE
    for cell, pins in PINS.items():
        path = folder / f"{cell}.sym"
        path.write_text(symbol(cell, pins))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
