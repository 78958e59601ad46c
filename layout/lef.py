from pathlib import Path

# routing layers of the kit's technology lef, drawing and pin purposes
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
PURPOSES = (0, 2)
PIN_LAYER = "TopMetal2"
PIN_TEXTS = ((134, 25), (134, 0))

DIRECTION = {"rfin": "INPUT", "rfout": "OUTPUT", "mixout": "OUTPUT", "iref": "INPUT", "ibuf": "INPUT",
             "en": "INPUT", "gain_lo": "INPUT"}
USE = {"vdd": "POWER", "gnd": "GROUND"}

# the buffer takes the core's rfout as its input, and the esd cell only hangs on the pad node
CELL_DIRECTION = {"hoatwin_buffer": {"rfout": "INPUT"}, "hoatwin_esd": {"rfin": "INOUT"}}


class AbstractError(ValueError):
    pass


def direction(cell, pin):
    return CELL_DIRECTION.get(cell, {}).get(pin, DIRECTION.get(pin, "INOUT"))


def use(pin):
    return USE.get(pin, "SIGNAL")


def rectangles(region):
    import klayout.db as db

    boxes = []
    for polygon in region.each_merged():
        if polygon.is_box():
            boxes.append(polygon.bbox())
            continue
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise AbstractError(f"a shape at {piece.bbox()} is not manhattan")
            boxes.append(piece.bbox())
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def metal(layout, cell, name):
    import klayout.db as db

    region = db.Region()
    for purpose in PURPOSES:
        index = layout.find_layer(METALS[name], purpose)
        if index is not None:
            region.insert(cell.begin_shapes_rec(index))
    return region.merged()


def labels(layout, cell):
    found = []
    for number, purpose in PIN_TEXTS:
        index = layout.find_layer(number, purpose)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, shape.text_trans.disp))
    return found


def abstract(layout, cell=None):
    """Size, pins and obstructions of a cell in database units, pins from its top-level TopMetal2 labels."""
    import klayout.db as db

    cell = cell or layout.top_cell()
    bbox = cell.bbox()
    if bbox.empty():
        raise AbstractError(f"{cell.name} is empty")

    top_metal = metal(layout, cell, PIN_LAYER)
    polygons = list(top_metal.each())
    owners = {}
    for name, point in labels(layout, cell):
        under = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
        if not under:
            raise AbstractError(f"{cell.name}: label {name} at {point} is on no {PIN_LAYER} shape")
        for index in under:
            if owners.setdefault(index, name) != name:
                raise AbstractError(f"{cell.name}: labels {owners[index]} and {name} share one {PIN_LAYER} shape")
    if not owners:
        raise AbstractError(f"{cell.name} has no {PIN_LAYER} pin label")

    pins = {}
    for index, name in owners.items():
        pins.setdefault(name, []).append(rectangles(db.Region(polygons[index])))
    pin_metal = db.Region([polygons[index] for index in owners])

    obstructions = {}
    for name in METALS:
        region = top_metal - pin_metal if name == PIN_LAYER else metal(layout, cell, name)
        if not region.is_empty():
            obstructions[name] = rectangles(region)

    return {"name": cell.name, "dbu": layout.dbu, "box": (bbox.left, bbox.bottom, bbox.right, bbox.top),
            "pins": {name: sorted(ports) for name, ports in pins.items()}, "obstructions": obstructions}


def lef_text(cell):
    def um(value):
        return f"{value * cell['dbu']:.3f}".rstrip("0").rstrip(".")

    def rect(box):
        return "RECT " + " ".join(um(value) for value in box) + " ;"

    left, bottom, right, top = cell["box"]
    name = cell["name"]
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {um(-left)} {um(-bottom)} ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(right - left)} BY {um(top - bottom)} ;",
             "  SYMMETRY X Y ;"]

    for pin in sorted(cell["pins"]):
        lines += [f"  PIN {pin}", f"    DIRECTION {direction(name, pin)} ;", f"    USE {use(pin)} ;"]
        for port in cell["pins"][pin]:
            lines += ["    PORT", f"      LAYER {PIN_LAYER} ;"]
            lines += [f"        {rect(box)}" for box in port]
            lines.append("    END")
        lines.append(f"  END {pin}")

    lines.append("  OBS")
    for layer, boxes in cell["obstructions"].items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {rect(box)}" for box in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(layout, path, cell=None):
    text = lef_text(abstract(layout, cell))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
