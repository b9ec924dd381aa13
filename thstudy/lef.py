import argparse
import sys
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import klayout.db as db

from thstudy import cdl, template

DBU_UM = 0.001
AREA_STEP_UM2 = Decimal("0.0001")  # the kit's LEF gives antenna areas to four decimals

LAYER_NAME = "Metal1"
SITE_NAME = "CoreSite"
RAIL_USES = {"VDD": "POWER", "VSS": "GROUND"}
ANTENNA_MODEL = "OXIDE1"

# template layers, by their names in [layers]
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1_text", "Via1", "Metal2", "prBoundary")
CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2")
CONNECTIONS = (("gate", "GatPoly"), ("GatPoly", "Cont"), ("diffusion", "Cont"),
               ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"))


class LefError(Exception):
    pass


# NUMBERS

def format_um(value_dbu, dbu=DBU_UM):
    text = f"{value_dbu * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def format_point(point, dbu=DBU_UM):
    return f"({format_um(point.x, dbu)}, {format_um(point.y, dbu)})"


def format_area(area_dbu2, dbu=DBU_UM):
    value = (Decimal(area_dbu2) * Decimal(str(dbu)) ** 2).quantize(AREA_STEP_UM2, ROUND_HALF_UP)
    return format(value, "f").rstrip("0").rstrip(".")


# TEMPLATE LAYERS

def template_layers(row=None):
    try:
        row = row or template.load()
    except template.TemplateError as error:
        raise LefError(str(error)) from None
    missing = [name for name in LAYERS if name not in row.layers]
    if missing:
        raise LefError(f"{row.path}: [layers] has no {', '.join(missing)}")
    return {name: row.layers[name] for name in LAYERS}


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


def boundary_box(layout, cell, layers):
    boundary = layers["prBoundary"]
    shapes = layer_shapes(layout, cell, boundary)
    if not shapes:
        raise LefError(f"cell {cell.name} has no prBoundary box on {boundary[0]}/{boundary[1]}")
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


def metal_polygons(layout, cell, layers):
    index = layout.find_layer(*layers["Metal1"])
    if index is None:
        return []
    region = db.Region(cell.shapes(index))
    polygons = list(region.merged().each())

    for polygon in polygons:
        if not polygon.is_rectilinear():
            raise LefError(f"{LAYER_NAME} polygon at {format_point(polygon.bbox().p1)} um "
                           f"in cell {cell.name} is not Manhattan")
    return polygons


def labels(layout, cell, layers):
    found = []
    for shape in layer_shapes(layout, cell, layers["Metal1_text"]):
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


# ANTENNA AREAS

def extract_nets(layout, cell, layers):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: extractor.make_polygon_layer(layout.layer(*layers[name]), name)
               for name in ("Activ", *CONDUCTORS)}

    # Gates and source/drain diffusion are separate layers, so that a channel never joins its two sides.
    regions["gate"] = regions["Activ"] & regions["GatPoly"]
    regions["diffusion"] = regions["Activ"] - regions["GatPoly"]
    extractor.register(regions["gate"], "gate")
    extractor.register(regions["diffusion"], "diffusion")

    for name in (*CONDUCTORS, "gate", "diffusion"):
        extractor.connect(regions[name])
    for first, second in CONNECTIONS:
        extractor.connect(regions[first], regions[second])
    extractor.extract_netlist()
    return extractor, regions


def antenna_areas(layout, cell, layers, found_labels):
    """Gate and diffusion area in dbu^2 reached by each labelled pin, through the drawn conductors."""
    extractor, regions = extract_nets(layout, cell, layers)

    nets = {}
    for name, point in found_labels:
        net = extractor.probe_net(regions["Metal1"], point)
        if net is None:
            raise LefError(f"label {name} at {format_point(point)} um in cell {cell.name} "
                           f"is on no extracted net")
        nets.setdefault(name, {})[net.cluster_id] = net

    owners = {}
    for name, found in nets.items():
        for cluster in found:
            if owners.setdefault(cluster, name) != name:
                raise LefError(f"pins {owners[cluster]} and {name} of cell {cell.name} are one net "
                               f"in the layout, a short")

    areas = {}
    for name, found in nets.items():
        gates, diffusions = db.Region(), db.Region()
        for net in found.values():
            gates += extractor.shapes_of_net(net, regions["gate"], True)
            diffusions += extractor.shapes_of_net(net, regions["diffusion"], True)
        areas[name] = (gates.area(), diffusions.area())
    return areas


def antenna_lines(cell_name, pins, areas):
    """Antenna statements of each signal pin, in the kit's order and indentation."""
    lines = {}
    for name, direction in pins.items():
        if name in RAIL_USES:
            continue
        gate, diffusion = areas[name]
        if direction == "INPUT" and not gate:
            raise LefError(f"input {name} of cell {cell_name} reaches no transistor gate")
        if direction == "OUTPUT" and not diffusion:
            raise LefError(f"output {name} of cell {cell_name} reaches no source or drain diffusion")
        if not gate and not diffusion:
            raise LefError(f"pin {name} of cell {cell_name} reaches neither a gate nor a diffusion")

        # As in the kit, a pin carries what its net reaches, so an output with feedback gates has both.
        block = []
        if diffusion:
            block.append(f"    ANTENNADIFFAREA {format_area(diffusion)} LAYER {LAYER_NAME} ;")
        if gate:
            block.append(f"    ANTENNAMODEL {ANTENNA_MODEL} ;")
            block.append(f"      ANTENNAGATEAREA {format_area(gate)} LAYER {LAYER_NAME} ;")
        lines[name] = block
    return lines


# LEF TEXT

def rect_lines(polygons, indent):
    return [indent + "RECT " + " ".join(format_um(value) for value in rect) + " ;"
            for rect in rectangles(polygons)]


def macro_lines(cell_name, box, pins, port_polygons, obstructions, jumpers=(), antennas=None):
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
            lines.extend((antennas or {}).get(name, []))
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


def write_lef(gds_path, cell, pins, out_path, made_by, row=None):
    for name, direction in pins.items():
        if direction not in cdl.DIRECTIONS.values():
            raise LefError(f"port {name} has direction {direction}, expected "
                           f"{', '.join(cdl.DIRECTIONS.values())}")

    layers = template_layers(row)
    layout, top = load_cell(gds_path, cell)
    box = boundary_box(layout, top, layers)
    polygons = metal_polygons(layout, top, layers)
    found_labels = labels(layout, top, layers)
    port_polygons, obstructions = assign_ports(cell, polygons, found_labels, pins)
    index = layout.find_layer(*layers["Metal2"])
    jumpers = list(db.Region(top.shapes(index)).merged().each()) if index is not None else []
    antennas = antenna_lines(cell, pins, antenna_areas(layout, top, layers, found_labels))

    lines = [
        f"# Generated by {made_by}; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        *macro_lines(cell, box, pins, port_polygons, obstructions, jumpers, antennas),
        "",
        "END LIBRARY",
    ]
    text = "\n".join(lines) + "\n"

    with open(out_path, "w", newline="\n") as stream:
        stream.write(text)
    return text


# CDL PIN INFORMATION

def pin_directions(cdl_path, cell):
    try:
        return cdl.read(cdl_path, cell).directions
    except cdl.CdlError as error:
        raise LefError(str(error)) from None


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
