import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL1_LABEL = (8, 25)
BOUNDARY = (189, 4)  # prBoundary
DBU_UM = 0.001

LAYER_NAME = "Metal1"
SITE_NAME = "CoreSite"
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
RAIL_USES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


# NUMBERS

def format_um(value_dbu, dbu=DBU_UM):
    text = f"{value_dbu * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def format_point(point, dbu=DBU_UM):
    return f"({format_um(point.x, dbu)}, {format_um(point.y, dbu)})"


# GDS READING

def load_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"GDS file {path} does not exist")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"cannot read GDS file {path}: {error}") from None

    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise LefError(f"{path} has a database unit of {layout.dbu} um, expected {DBU_UM} um")

    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"cell {cell_name} is not in {path}")

    if cell.child_instances() > 0:
        children = sorted({layout.cell(index).name for index in cell.each_child_cell()})
        raise LefError(f"cell {cell_name} is not flat, it places {', '.join(children)}")

    return layout, cell


def layer_shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return list(cell.shapes(index).each())


def boundary_box(layout, cell):
    shapes = layer_shapes(layout, cell, BOUNDARY)
    if not shapes:
        raise LefError(f"cell {cell.name} has no prBoundary box on {BOUNDARY[0]}/{BOUNDARY[1]}")
    if len(shapes) > 1:
        raise LefError(f"cell {cell.name} has {len(shapes)} prBoundary shapes, expected one")

    shape = shapes[0]
    if shape.is_box():
        box = shape.box
    elif shape.is_polygon() and shape.polygon.is_box():
        box = shape.polygon.bbox()
    else:
        raise LefError(f"the prBoundary of cell {cell.name} is not a rectangle")

    # LEF gives ORIGIN 0 0, so a shifted boundary would misplace every pin.
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"the prBoundary of cell {cell.name} starts at "
                       f"{format_point(box.p1)} um, expected (0, 0)")
    return box


def metal_polygons(layout, cell):
    index = layout.find_layer(*METAL1)
    if index is None:
        return []
    region = db.Region(cell.shapes(index))
    polygons = list(region.merged().each())

    for polygon in polygons:
        if not polygon.is_rectilinear():
            raise LefError(f"{LAYER_NAME} polygon at {format_point(polygon.bbox().p1)} um "
                           f"in cell {cell.name} is not Manhattan")
    return polygons


def labels(layout, cell):
    found = []
    for shape in layer_shapes(layout, cell, METAL1_LABEL):
        if shape.is_text():
            text = shape.text
            found.append((text.string, text.trans.disp.to_p()))
    return found


# PORT ASSIGNMENT

def assign_ports(cell_name, polygons, found_labels, pins):
    owners = [set() for _ in polygons]

    for name, point in found_labels:
        if name not in pins:
            raise LefError(f"label {name} at {format_point(point)} um in cell {cell_name} "
                           f"is not a port of the cell")
        hits = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
        if not hits:
            raise LefError(f"label {name} at {format_point(point)} um in cell {cell_name} "
                           f"has no {LAYER_NAME} under it")
        for index in hits:
            owners[index].add(name)

    for index, names in enumerate(owners):
        if len(names) > 1:
            where = format_point(polygons[index].bbox().p1)
            raise LefError(f"{LAYER_NAME} polygon at {where} um in cell {cell_name} is labelled "
                           f"{' and '.join(sorted(names))}, a short")

    labelled = {name for name, _ in found_labels}
    missing = [name for name in pins if name not in labelled]
    if missing:
        raise LefError(f"cell {cell_name} has no label for port {', '.join(missing)}")

    port_polygons = {name: [] for name in pins}
    obstructions = []
    for polygon, names in zip(polygons, owners):
        if names:
            port_polygons[next(iter(names))].append(polygon)
        else:
            obstructions.append(polygon)
    return port_polygons, obstructions


def rectangles(polygons):
    boxes = []
    for polygon in polygons:
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            boxes.append(piece.bbox())
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


# LEF TEXT

def rect_lines(polygons, indent):
    return [indent + "RECT " + " ".join(format_um(value) for value in rect) + " ;"
            for rect in rectangles(polygons)]


def macro_lines(cell_name, box, pins, port_polygons, obstructions, jumpers=()):
    lines = [
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {format_um(box.width())} BY {format_um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]

    for name, direction in pins.items():
        lines.append(f"  PIN {name}")
        lines.append(f"    DIRECTION {direction} ;")
        if name in RAIL_USES:
            lines.append(f"    USE {RAIL_USES[name]} ;")
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines.append("    USE SIGNAL ;")
        lines.append("    PORT")
        lines.append(f"      LAYER {LAYER_NAME} ;")
        lines.extend(rect_lines(port_polygons[name], "        "))
        lines.append("    END")
        lines.append(f"  END {name}")

    if obstructions or jumpers:
        lines.append("  OBS")
        if obstructions:
            lines.append(f"    LAYER {LAYER_NAME} ;")
            lines.extend(rect_lines(obstructions, "      "))
        if jumpers:
            lines.append("    LAYER Metal2 ;")
            lines.extend(rect_lines(jumpers, "      "))
        lines.append("  END")

    lines.append(f"END {cell_name}")
    return lines


def write_lef(gds_path, cell, pins, out_path, made_by):
    for name, direction in pins.items():
        if direction not in DIRECTIONS.values():
            raise LefError(f"port {name} has direction {direction}, expected "
                           f"{', '.join(DIRECTIONS.values())}")

    layout, top = load_cell(gds_path, cell)
    box = boundary_box(layout, top)
    polygons = metal_polygons(layout, top)
    port_polygons, obstructions = assign_ports(cell, polygons, labels(layout, top), pins)
    index = layout.find_layer(*METAL2)
    jumpers = list(db.Region(top.shapes(index)).merged().each()) if index is not None else []

    lines = [
        f"# Generated by {made_by}; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        *macro_lines(cell, box, pins, port_polygons, obstructions, jumpers),
        "",
        "END LIBRARY",
    ]
    text = "\n".join(lines) + "\n"

    with open(out_path, "w", newline="\n") as stream:
        stream.write(text)
    return text


# CDL PIN INFORMATION

def pin_directions(cdl_path, cell):
    path = Path(cdl_path)
    try:
        deck = path.read_text()
    except OSError as error:
        raise LefError(f"cannot read CDL file {path}: {error.strerror}") from None

    inside = False
    seen = False
    tokens = []
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
        elif keyword == ".ENDS":
            inside = False
        elif inside and keyword == "*.PININFO":
            tokens.extend(words[1:])

    if not seen:
        raise LefError(f"subcircuit {cell} is not in {path}")
    if not tokens:
        raise LefError(f"subcircuit {cell} in {path} has no *.PININFO line")

    pins = {}
    for token in tokens:
        match = re.fullmatch(r"(.+):([^:]*)", token)
        if match is None or match.group(2) not in DIRECTIONS:
            raise LefError(f"*.PININFO entry {token} of {cell} must end in :I, :O or :B")
        name, letter = match.groups()
        if name in pins:
            raise LefError(f"*.PININFO of {cell} lists pin {name} twice")
        pins[name] = DIRECTIONS[letter]
    return pins


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thstudy.lef",
                                     description="Write the LEF abstract of one flat GDS cell.")
    parser.add_argument("gds", help="flat GDS of the cell")
    parser.add_argument("cell", help="cell name")
    parser.add_argument("cdl", help="CDL netlist with the *.PININFO line of the cell")
    parser.add_argument("out", help="LEF file to write")
    options = parser.parse_args(argv)

    # Paths stay out of the header line so a rebuild elsewhere is byte-identical.
    try:
        pins = pin_directions(options.cdl, options.cell)
        write_lef(options.gds, options.cell, pins, options.out, f"thstudy lef {options.cell}")
    except (LefError, OSError) as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
