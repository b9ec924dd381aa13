import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from thstudy import pcells, template
from thstudy.layout import plan as plans
from thstudy import rules as kit_rules
from thstudy.layout.router import FAT, M1, M2, PIN, POLY, VIA, WIRE, CrowdedPin, Grid, Net, RouteError, Shapes, Terminal

EDGE_MARGIN = {"Metal1": 90, "GatPoly": 90, "Metal2": 105}    # half of M1.b, Gat.b and Mn.b, so any two cells abut
GRID = 5               # nm, the manufacturing grid
MEND_ATTEMPTS = 4      # routings of one cell while same-net gaps cannot be filled
MEND_ROUNDS = 8        # fills of one net and layer
PIN_AREA = 96000       # nm2: M1.d with room
# Metal2 tracks of the platform's routing grid run every 0.42 um and meet the 0.48 um sites in seven
# phases, so a block router reaches a pin's Via1 landing from a track up to half a pitch away
METAL2_TRACK_PITCH = 420


class LayoutError(Exception):
    pass


class MendError(LayoutError):
    """A same-net gap that cannot be filled, with the fill that failed."""

    def __init__(self, message, fill=None):
        super().__init__(message)
        self.fill = fill
        self.net = None
        self.level = None


@dataclass
class Geometry:
    """The fixed shapes of one plan, in nm, and the routing grid laid over them.

    NMOS diffusion grows up from its anchor and PMOS diffusion grows down from its own,
    so contacts sit next to the rails and the middle of the cell is left to poly.
    """

    plan: plans.Plan
    row: template.Row
    rules: dict
    pitch: int = 0
    step_x: int = 0
    step_y: int = 0
    first_row: int = 0
    width: int = 0
    columns: int = 0
    anchors: dict = field(default_factory=dict)
    thick: plans.ThickOxide | None = None              # band and box of thick-oxide PMOS, where the plan has any
    thick_slots: set = field(default_factory=set)      # slot indices of the PMOS row in thick diffusion
    thick_gates: set = field(default_factory=set)      # and gate indices
    activ: dict = field(default_factory=dict)          # (kind, slot) -> boxes; ("gate", kind, index) -> box
    narrow: dict = field(default_factory=dict)         # (kind, slot) -> (low, high) of the contactable box
    gate_poly: list = field(default_factory=list)      # (net, box) drawn with the stacks and stubs
    gate_terminals: dict = field(default_factory=dict) # (kind, gate index) -> (i, j)

    def x_slot(self, index: int) -> int:
        return plans.slot_x(self.plan, self.row, index)

    def x_gate(self, index: int) -> int:
        return self.x_slot(index) + self.pitch

    def y(self, j: int) -> int:
        return self.first_row + j * self.step_y

    def anchor(self, kind: str, thick: bool = False) -> int:
        return self.thick.top if thick else self.anchors[kind]

    def span(self, kind: str, extent: int, thick: bool = False):
        anchor = self.anchor(kind, thick)
        return (anchor, anchor + extent) if kind == "n" else (anchor - extent, anchor)

    def all_activ(self):
        boxes = []
        for value in self.activ.values():
            boxes.extend(value if isinstance(value, list) else [value])
        return boxes


def measure(plan: plans.Plan, row: template.Row, rules: dict) -> Geometry:
    geometry = Geometry(plan, row, rules)
    geometry.pitch = row.dbu(row.grid.column_pitch_um)
    geometry.step_x = geometry.pitch // 2
    geometry.step_y = row.dbu(row.grid.row_pitch_um)
    geometry.first_row = row.dbu(row.grid.first_row_um)
    geometry.anchors = {"n": row.dbu(row.devices.nmos_bottom_um), "p": row.dbu(row.devices.pmos_top_um)}
    limits = {"n": row.dbu(row.devices.nmos_top_max_um), "p": row.dbu(row.devices.pmos_bottom_min_um)}
    geometry.thick_slots, geometry.thick_gates = plan.thick_columns("p")
    if geometry.thick_gates:
        geometry.thick = plans.thick_oxide(row)

    contact_half = rules["Cnt_a"] // 2 + rules["Cnt_c"]              # a contact and its diffusion
    gate_half = geometry.pitch - contact_half                         # gate diffusion meets the slot box
    step = geometry.pitch - (row.dbu(row.devices.gate_length_um) // 2 + rules["Gat_d"])

    for kind, (slots, gates) in plan.rows.items():
        widths = [row.dbu(plan.width_um(kind, index)) for index in range(len(gates))]
        thick_slots, thick_gates = plan.thick_columns(kind)
        for index, slot in enumerate(slots):
            thick = index in thick_slots
            if slot.under_gate:
                # a long device's diffusion under its gate, as wide as the device, with no contact
                x = geometry.x_slot(index)
                low, high = geometry.span(kind, widths[index], thick)
                geometry.activ[(kind, index)] = [db.Box(x - contact_half, low, x + contact_half, high)]
                geometry.narrow[(kind, index)] = (low, high)
                continue
            if slot.net is None:
                continue
            sides = [widths[i] for i in (index - 1, index) if 0 <= i < len(gates) and widths[i]]
            if not sides:
                raise LayoutError(f"{plan.cell}: {kind}mos slot {index} ({slot.net}) touches no device")
            narrow, wide = min(sides), max(sides)
            x = geometry.x_slot(index)
            low, high = geometry.span(kind, narrow, thick)
            boxes = [db.Box(x - contact_half, low, x + contact_half, high)]
            if wide > narrow:
                left = x - step if index > 0 and 0 < widths[index - 1] < wide else x - contact_half
                right = x + step if index < len(gates) and 0 < widths[index] < wide else x + contact_half
                low_w, high_w = geometry.span(kind, wide, thick)
                boxes.append(db.Box(left, low_w, right, high_w))
            geometry.activ[(kind, index)] = boxes
            geometry.narrow[(kind, index)] = (low, high)
            far = geometry.span(kind, wide, thick)[1 if kind == "n" else 0]
            limit = geometry.thick.bottom if thick else limits[kind]
            if (kind == "n" and far > limit) or (kind == "p" and far < limit):
                raise LayoutError(f"{plan.cell}: {kind}mos diffusion reaches {far} nm, past {limit}")
        for index, width in enumerate(widths):
            if width:
                x = geometry.x_gate(index)
                low, high = geometry.span(kind, width, index in thick_gates)
                geometry.activ[("gate", kind, index)] = db.Box(x - gate_half, low, x + gate_half, high)

    geometry.width = plans.cell_width(plan, row)
    geometry.columns = geometry.width // geometry.step_x + 1
    return geometry


# ROUTING GRID

def shapes_of(rules: dict, row: template.Row) -> Shapes:
    wire = rules["M1_a"] // 2
    landing = rules["Cnt_a"] // 2 + rules["M1_c1"]
    poly = rules["Gat_a"] // 2
    pad = rules["Cnt_a"] // 2 + rules["Cnt_d"]
    via = rules["V1_a"] // 2
    metal2 = rules["Mn_a"] // 2
    return Shapes(
        step=(row.dbu(row.grid.column_pitch_um) // 2, row.dbu(row.grid.row_pitch_um)),
        half={(M1, WIRE): (wire, wire), (M1, FAT): (wire, landing),
              (M1, VIA): (via + rules["V1_c"], via + rules["V1_c1"]),
              (M1, PIN): (via + rules["V1_c"], round_up(-(-PIN_AREA // (4 * (via + rules["V1_c"]))))),
              (POLY, WIRE): (poly, poly), (POLY, FAT): (pad, pad),
              (M2, WIRE): (metal2, metal2), (M2, VIA): (max(metal2, via + rules["Mn_c"]), via + rules["Mn_c1"])},
        space={M1: rules["M1_b"], POLY: rules["Gat_b"], M2: rules["Mn_b"]},
    )


def round_up(value: int) -> int:
    return -(-value // GRID) * GRID


def box_distance(a: db.Box, b: db.Box) -> float:
    dx = max(a.left - b.right, b.left - a.right, 0)
    dy = max(a.bottom - b.top, b.bottom - a.top, 0)
    if a.overlaps(b):
        return -1.0
    return (dx * dx + dy * dy) ** 0.5


def node_box(geometry: Geometry, shapes: Shapes, layer: int, kind: int, i: int, j: int) -> db.Box:
    hx, hy = shapes.half[(layer, kind)]
    x, y = i * geometry.step_x, geometry.y(j)
    return db.Box(x - hx, y - hy, x + hx, y + hy)


def legality(geometry: Geometry, shapes: Shapes):
    row, rules = geometry.row, geometry.rules
    height = row.dbu(row.site.height_um)
    rail = row.dbu(row.rails.width_um) // 2
    columns, rows = geometry.columns, row.grid.rows
    activ = geometry.all_activ()
    legal = {}

    # Metal1 keeps M1.e from the wide rails and its margin from the cell sides
    for kind in (WIRE, FAT, VIA, PIN):
        array = np.zeros((columns, rows), dtype=bool)
        for i in range(columns):
            for j in range(rows):
                box = node_box(geometry, shapes, M1, kind, i, j)
                array[i, j] = (box.left >= EDGE_MARGIN["Metal1"] and box.right <= geometry.width - EDGE_MARGIN["Metal1"]
                               and box.bottom >= rail + rules["M1_e"] and box.top <= height - rail - rules["M1_e"])
        legal[(M1, kind)] = array

    # poly keeps Gat.d from every diffusion, and a pad Cnt.e from it
    for kind, clearance in ((WIRE, rules["Gat_d"]), (FAT, rules["Gat_d"])):
        array = np.zeros((columns, rows), dtype=bool)
        for i in range(columns):
            for j in range(rows):
                box = node_box(geometry, shapes, POLY, kind, i, j)
                if box.left < EDGE_MARGIN["GatPoly"] or box.right > geometry.width - EDGE_MARGIN["GatPoly"]:
                    continue
                if kind == FAT:
                    contact = db.Box(i * geometry.step_x - rules["Cnt_a"] // 2, geometry.y(j) - rules["Cnt_a"] // 2,
                                     i * geometry.step_x + rules["Cnt_a"] // 2, geometry.y(j) + rules["Cnt_a"] // 2)
                    if any(box_distance(contact, other) < rules["Cnt_e"] for other in activ):
                        continue
                array[i, j] = all(box_distance(box, other) >= clearance for other in activ)
        legal[(POLY, kind)] = array

    for kind in (WIRE, VIA):
        array = np.zeros((columns, rows), dtype=bool)
        for i in range(columns):
            for j in range(rows):
                box = node_box(geometry, shapes, M2, kind, i, j)
                array[i, j] = box.left >= EDGE_MARGIN["Metal2"] and box.right <= geometry.width - EDGE_MARGIN["Metal2"]
        legal[(M2, kind)] = array
    return legal


def gate_terminals(geometry: Geometry, legal):
    """Each gate's poly leaves its diffusion into the channel and ends on the first legal node."""
    plan, row, rules = geometry.plan, geometry.row, geometry.rules
    length = row.dbu(row.devices.gate_length_um)
    endcap = rules["Gat_c"]
    geometry.gate_terminals.clear()
    geometry.gate_poly.clear()
    node = rules["Gat_a"] // 2                  # half side of the poly node the gate ends on
    for kind in plan.rows:
        for name, index, columns in plan.placements(kind):
            # a long device's gate is centred on the '~' slot between its two gate columns
            if columns == 1:
                x, half = geometry.x_gate(index), length // 2
            else:
                x, half = geometry.x_slot(index + 1), row.dbu(plan.subckt.device(name).l_um) // 2
            i = x // geometry.step_x
            thick = kind == "p" and index in geometry.thick_gates
            low, high = geometry.span(kind, row.dbu(plan.width_um(kind, index)), thick)
            rows = [j for j in range(row.grid.rows) if legal[(POLY, WIRE)][i, j]]
            rows = [j for j in rows if geometry.y(j) > high] if kind == "n" else [j for j in rows if geometry.y(j) < low]
            if not rows:
                raise LayoutError(f"{plan.cell}: gate {name} has no poly node in the channel")
            j = min(rows) if kind == "n" else max(rows)
            geometry.gate_terminals[(kind, index)] = (i, j)
            y_end = geometry.y(j)
            if kind == "n":
                box = db.Box(x - half, low - endcap, x + half, y_end + node)
            else:
                box = db.Box(x - half, y_end - node, x + half, high + endcap)
            geometry.gate_poly.append((plan.subckt.device(name).gate, box))


def fixed_blocks(geometry: Geometry, shapes: Shapes):
    """Poly nodes that break Gat.b to a gate of another net, per gate net."""
    space = geometry.rules["Gat_b"]
    fixed = {}
    for net, box in geometry.gate_poly:
        maps = fixed.setdefault(net, {(POLY, WIRE): np.zeros((geometry.columns, geometry.row.grid.rows), dtype=bool),
                                      (POLY, FAT): np.zeros((geometry.columns, geometry.row.grid.rows), dtype=bool)})
        for kind in (WIRE, FAT):
            hx, hy = shapes.half[(POLY, kind)]
            i_low = max((box.left - hx - space) // geometry.step_x - 1, 0)
            i_high = min((box.right + hx + space) // geometry.step_x + 2, geometry.columns)
            for i in range(i_low, i_high):
                for j in range(geometry.row.grid.rows):
                    if box_distance(node_box(geometry, shapes, POLY, kind, i, j), box) < space:
                        maps[(POLY, kind)][i, j] = True
    return fixed


def terminals(geometry: Geometry, legal):
    plan, row, rules = geometry.plan, geometry.row, geometry.rules
    ports = set(plan.subckt.ports)
    found = {}
    contact_reach = rules["Cnt_a"] // 2 + rules["Cnt_c"]

    for kind, (slots, gates) in plan.rows.items():
        for index, slot in enumerate(slots):
            if slot.net is None:
                continue
            low, high = geometry.narrow[(kind, index)]
            i = geometry.x_slot(index) // geometry.step_x
            candidates = [(M1, i, j) for j in range(row.grid.rows)
                          if geometry.y(j) - contact_reach >= low and geometry.y(j) + contact_reach <= high
                          and legal[(M1, FAT)][i, j]]
            if not candidates:
                raise LayoutError(f"{plan.cell}: {kind}mos slot {index} ({slot.net}) has no room for a contact")
            found.setdefault(slot.net, []).append(Terminal(f"{kind}{index}", candidates, FAT))

    for (kind, index), (i, j) in geometry.gate_terminals.items():
        net = plan.gate_net(kind, index)
        found.setdefault(net, []).append(Terminal(f"gate {plan.rows[kind][1][index]}", [(POLY, i, j)]))

    nets = []
    for net, items in found.items():
        rail_row = None
        if net == "VSS":
            rail_row = min(j for j in range(row.grid.rows) if legal[(M1, WIRE)][:, j].any())
        elif net == "VDD":
            rail_row = max(j for j in range(row.grid.rows) if legal[(M1, WIRE)][:, j].any())
        # a signal pin holds a Via1 landing, so a block router reaches it without widening it
        if net in ports and net not in plans.RAILS:
            anywhere = [(M1, i, j) for i in range(geometry.columns) for j in range(row.grid.rows) if legal[(M1, VIA)][i, j]]
            reach = -(-(METAL2_TRACK_PITCH // 2) // geometry.step_x) if plan.pins == "clear" else 0
            items.append(Terminal("pin", anywhere, VIA, reach=reach))
        if len(items) < 2 and rail_row is None:
            continue
        nets.append(Net(net, items, rail_row))
    return nets


def route(geometry: Geometry, passes=100, metal2=False, avoid=None, retries=0):
    """Route every net; a pin too crowded to reach M1.d is routed again as a bar of that area.

    With retries, a negotiation that ends in clashes starts again with the clashing nets first.
    """
    shapes = shapes_of(geometry.rules, geometry.row)
    legal = legality(geometry, shapes)
    gate_terminals(geometry, legal)
    nets = terminals(geometry, legal)
    nets.sort(key=lambda net: (net.name in plans.RAILS, -len(net.terminals), net.name))
    grid = Grid(geometry.columns, geometry.row.grid.rows, shapes, legal, fixed_blocks(geometry, shapes), metal2=metal2)
    grid.avoid = avoid or {}
    attempt = 0
    while True:
        try:
            trees = grid.route(nets, passes=passes)
            for net in nets:
                tree = trees[net.name]
                for group in grid.components(tree):
                    if net.name in plans.RAILS and any(node[1:] in tree.stubs for node in group):
                        continue
                    grid.extend(trees, net.name, group,
                                lambda nodes: metal_area(geometry, shapes, tree, nodes) >= PIN_AREA)
            return shapes, nets, trees
        except CrowdedPin as error:
            pins = [terminal for net in nets if net.name == error.net
                    for terminal in net.terminals if terminal.name == "pin" and terminal.kind != PIN]
            if not pins:
                raise LayoutError(f"{geometry.plan.cell}: {error.args[0]}") from None
            pins[0].kind = PIN
            pins[0].candidates = [node for node in pins[0].candidates if legal[(M1, PIN)][node[1], node[2]]]
        except RouteError as error:
            if attempt >= retries or not grid.clashing:
                raise LayoutError(f"{geometry.plan.cell}: {error.args[0]}") from None
            attempt += 1
            first = set(grid.clashing)
            nets.sort(key=lambda net: net.name not in first)


def metal_area(geometry: Geometry, shapes: Shapes, tree, nodes) -> int:
    region = db.Region()
    for node in nodes:
        region.insert(node_box(geometry, shapes, M1, tree.nodes[node], *node[1:]))
    return region.merged().area()


# DRAWING

def touches(fill: db.Region, others: db.Region, space: int) -> bool:
    return not (fill & others).is_empty() or not fill.separation_check(others, space).is_empty()


def keep_clear(others: db.Region, space: int) -> db.Region:
    """Other nets grown by the spacing, kept rectilinear and on the grid."""
    zone = db.Region()
    for polygon in others.merged().decompose_trapezoids_to_region().each():
        zone.insert(polygon.bbox().enlarged(round_up(space), round_up(space)))
    return zone.merged()


def mend(region: db.Region, width: int, space: int, others: db.Region, keep_out: db.Region | None, keep_out_space: int):
    """Fill same-net notches and gaps below the spacing rule, where the fill stays clear of others."""
    region = region.merged()
    for _ in range(MEND_ROUNDS):
        pairs = list(region.space_check(space).each()) + list(region.width_check(width).each())
        if not pairs:
            return region
        fill = db.Region()
        for pair in pairs:
            box = pair.bbox()
            grow_x = -(-max(width - box.width(), 0) // 2)
            grow_y = -(-max(width - box.height(), 0) // 2)
            fill.insert(db.Box((box.left - grow_x) // GRID * GRID, (box.bottom - grow_y) // GRID * GRID,
                               -(-(box.right + grow_x) // GRID) * GRID, -(-(box.top + grow_y) // GRID) * GRID))
        fill.merge()
        if touches(fill, others, space):
            # fill only what keeps the spacing, and let the next round judge what is left
            fill = (fill - keep_clear(others, space)).merged()
            if fill.is_empty() or touches(fill, others, space):
                raise MendError("a same-net gap cannot be filled without touching another net", fill)
        if keep_out is not None and touches(fill, keep_out, keep_out_space):
            fill = (fill - keep_clear(keep_out, keep_out_space)).merged()
            if fill.is_empty() or touches(fill, keep_out, keep_out_space):
                raise MendError("a poly gap cannot be filled without nearing diffusion", fill)
        region = (region + fill).merged()
    raise MendError(f"same-net gaps remain after {MEND_ROUNDS} fills", fill)


def via_spacing(geometry: Geometry, trees) -> None:
    """Via1 cuts of one net keep V1.b to each other; the router spaces only the landings of different nets."""
    rules = geometry.rules
    half = rules["V1_a"] // 2
    for name, tree in sorted(trees.items()):
        cuts = sorted((i * geometry.step_x, geometry.y(j)) for level, i, j in tree.cuts if level == M1)
        for index, (x, y) in enumerate(cuts):
            for other_x, other_y in cuts[index + 1:]:
                box = db.Box(x - half, y - half, x + half, y + half)
                other = db.Box(other_x - half, other_y - half, other_x + half, other_y + half)
                if box_distance(box, other) < rules["V1_b"]:
                    error = MendError(f"{geometry.plan.cell}: {name} on Via1: two cuts at ({x / 1000:g}, "
                                      f"{y / 1000:g}) and ({other_x / 1000:g}, {other_y / 1000:g}) um are closer "
                                      f"than V1.b {rules['V1_b'] / 1000:g} um", db.Region(box) + db.Region(other))
                    error.net, error.level = name, M2
                    raise error


def pin_clearance(geometry: Geometry, shapes: Shapes, nets, trees) -> None:
    """Metal2 of other nets keeps Mn.b from the Metal2 that a block router lands on each signal pin.

    The landing may sit anywhere within half a track pitch of the pin's Via1 landing, where the router
    jogs to its track, so the cell's own jumpers cannot take away the pin's access at some placements.
    """
    rules = geometry.rules
    half_x = METAL2_TRACK_PITCH // 2 + shapes.half[(M2, VIA)][0] + rules["Mn_b"]
    half_y = shapes.half[(M2, VIA)][1] + rules["Mn_b"]
    for net in nets:
        for index, terminal in enumerate(net.terminals):
            if terminal.name != "pin" or index not in trees[net.name].contacts:
                continue
            _, i, j = trees[net.name].contacts[index]
            x, y = i * geometry.step_x, geometry.y(j)
            zone = db.Box(x - half_x, y - half_y, x + half_x, y + half_y)
            for other, tree in sorted(trees.items()):
                if other == net.name:
                    continue
                for (level, a, b), kind in sorted(tree.nodes.items()):
                    if (level, a, b) in tree.reserved:
                        continue
                    if level == M2 and node_box(geometry, shapes, M2, kind, a, b).overlaps(zone):
                        error = MendError(f"{geometry.plan.cell}: {other} on Metal2 at ({a * geometry.step_x / 1000:g}, "
                                          f"{geometry.y(b) / 1000:g}) um takes the access of pin {net.name}",
                                          db.Region(zone))
                        error.net, error.level = other, M2
                        raise error


def draw(geometry: Geometry, shapes: Shapes, nets, trees) -> db.Layout:
    row, plan, rules = geometry.row, geometry.plan, geometry.rules
    via_spacing(geometry, trees)
    if plan.pins == "clear":
        pin_clearance(geometry, shapes, nets, trees)
    pcells.register()
    layout = db.Layout()
    layout.dbu = row.dbu_um
    top = layout.create_cell(plan.cell)
    layer = lambda name: pcells.layer(layout, row, name)

    def place(name, params, x, y):
        cell = layout.create_cell(name, pcells.LIBRARY, params)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    place("rails", {"sites": geometry.width // row.dbu(row.site.width_um)}, 0, 0)

    # diffusion contacts where the routes landed
    contacts = {}
    by_name = {net.name: net for net in nets}
    for name, tree in trees.items():
        net = by_name[name]
        for index, node in tree.contacts.items():
            terminal = net.terminals[index]
            if terminal.kind != FAT:
                continue
            kind, slot = terminal.name[0], int(terminal.name[1:])
            contacts.setdefault((kind, slot), []).append(geometry.y(node[2]))

    # stacks: slot and gate diffusion, gate poly across it, contacts
    # Thick-oxide devices are a second stack, anchored at the top of their band.
    for kind, (slots, gates) in plan.rows.items():
        thick_slots, thick_gates = plan.thick_columns(kind)
        for thick in (False, True) if thick_gates else (False,):
            anchor = geometry.anchor(kind, thick)
            spec = {"slots": [], "gates": []}
            for index, slot in enumerate(slots):
                present = (slot.net is not None or slot.under_gate) and (index in thick_slots) == thick
                low, high = geometry.narrow.get((kind, index), (anchor, anchor)) if present else (anchor, anchor)
                offsets = [abs(y - anchor) for y in sorted(contacts.get((kind, index), []))] if present else []
                spec["slots"].append([present, high - low, offsets])
            spec["gates"] = [row.dbu(plan.width_um(kind, index)) if (index in thick_gates) == thick else 0
                             for index in range(len(gates))]
            long = [[index + 1, row.dbu(plan.subckt.device(name).l_um)]
                    for name, index, columns in plan.placements(kind) if columns == 2 and plan.thick(name) == thick]
            if long:
                spec["long"] = long
            place("stack", {"kind": kind, "spec": json.dumps(spec), "pitch": geometry.pitch},
                  geometry.x_slot(0), anchor)
        for index in range(len(slots)):
            for box in geometry.activ.get((kind, index), [])[1:]:
                top.shapes(layer("Activ")).insert(box)

    # thick-oxide boxes
    if geometry.thick:
        half = rules["Cnt_a"] // 2 + rules["Cnt_c"]
        for left, bottom, right, top_edge, _ in plans.thick_boxes(plan, row, geometry.thick, half):
            top.shapes(layer("ThickGateOx")).insert(db.Box(left, bottom, right, top_edge))

    # routed metal and poly, net by net
    regions = {M1: {}, POLY: {}, M2: {}}
    for name, tree in trees.items():
        for (level, i, j), kind in tree.nodes.items():
            if (level, i, j) in tree.reserved:
                continue
            regions[level].setdefault(name, db.Region()).insert(node_box(geometry, shapes, level, kind, i, j))
        for i, j in tree.stubs:
            x, y = i * geometry.step_x, geometry.y(j)
            target = 0 if name == "VSS" else row.dbu(row.site.height_um)
            hx = shapes.half[(M1, WIRE)][0]
            regions[M1][name].insert(db.Box(x - hx, min(y, target), x + hx, max(y, target)))
        for level, i, j in tree.cuts:
            x, y = i * geometry.step_x, geometry.y(j)
            if level == POLY:
                place("polycontact", {"pad": 2 * shapes.half[(POLY, FAT)][0],
                                      "landing": 2 * shapes.half[(M1, FAT)][1]}, x, y)
            else:
                half = rules["V1_a"] // 2
                top.shapes(layer("Via1")).insert(db.Box(x - half, y - half, x + half, y + half))
    for net, box in geometry.gate_poly:
        regions[POLY].setdefault(net, db.Region()).insert(box)

    activ = db.Region()
    for box in geometry.all_activ():
        activ.insert(box)
    for level, space, width, layer_name in ((M1, rules["M1_b"], rules["M1_a"], "Metal1"),
                                             (POLY, rules["Gat_b"], rules["Gat_a"], "GatPoly"),
                                             (M2, rules["Mn_b"], rules["Mn_a"], "Metal2")):
        for name in list(regions[level]):
            others = db.Region()
            for other, region in regions[level].items():
                if other != name:
                    others += region
            try:
                regions[level][name] = mend(regions[level][name], width, space, others,
                                            activ if level == POLY else None, rules["Gat_d"])
            except MendError as error:
                error.args = (f"{plan.cell}: {name} on {layer_name}: {error.args[0]}",)
                error.net, error.level = name, level
                raise
        merged = db.Region()
        for region in regions[level].values():
            merged += region
        top.shapes(layer(layer_name)).insert(merged.merged())

    # pins and labels
    height = row.dbu(row.site.height_um)
    rail = row.dbu(row.rails.width_um) // 2
    for net in plan.subckt.ports:
        if net in plans.RAILS:
            y = 0 if net == "VSS" else height
            top.shapes(layer("Metal1_pin")).insert(db.Box(0, y - rail, geometry.width, y + rail))
            top.shapes(layer("Metal1_text")).insert(db.Text(net, db.Trans(geometry.width // 2, y)))
            continue
        if net not in regions[M1]:
            raise LayoutError(f"{plan.cell}: port {net} has no metal")
        top.shapes(layer("Metal1_pin")).insert(regions[M1][net])
        point = label_point(regions[M1][net])
        top.shapes(layer("Metal1_text")).insert(db.Text(net, db.Trans(point)))

    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    return layout


def label_point(region: db.Region) -> db.Point:
    """The centre of the net's largest rectangle, so a label sits on metal."""
    best = None
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if best is None or box.area() > best.area():
            best = box
    return best.center()


def build(plan_path, out_path=None) -> db.Layout:
    row = template.load()
    plan = plans.load(plan_path)
    try:
        rules = kit_rules.load()
    except kit_rules.RulesError as error:
        raise LayoutError(str(error)) from None
    geometry = measure(plan, row, rules)

    # a gap that cannot be filled makes its net's nodes there dearer, and the cell is routed again
    avoid = {}
    for attempt in range(MEND_ATTEMPTS):
        shapes, nets, trees = route(geometry, metal2=plan.metal2, avoid=avoid, retries=plan.retries)
        try:
            layout = draw(geometry, shapes, nets, trees)
            break
        except MendError as error:
            if attempt == MEND_ATTEMPTS - 1:
                raise
            extra = avoid.setdefault(error.net, {})
            for node, kind in trees[error.net].nodes.items():
                if node[0] == error.level:
                    box = db.Region(node_box(geometry, shapes, node[0], kind, node[1], node[2]))
                    if not box.separation_check(error.fill, shapes.space[node[0]] + 1).is_empty() or \
                            not (box & error.fill).is_empty():
                        extra[node] = extra.get(node, 0.0) + 20.0
    if out_path:
        Path(out_path).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(out_path))
    return layout
