import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from thstudy import pcells, template
from thstudy.layout import plan as plans
from thstudy.layout.router import Grid, Net, RouteError, Terminal

CONTACT_HALF = pcells.CONTACT // 2 + pcells.DIFF_ENCLOSURE   # 150: a contact and its diffusion
PAD_HALF = 150                                               # poly pad around a gate contact
PAD_TO_ACTIV = PAD_HALF + 70                                 # Gat.d
STEP_TO_POLY = 135                                           # from a narrower gate's centre: 70 nm past its poly
EDGE_MARGIN = 120                                            # Metal1 to the cell side


class LayoutError(Exception):
    pass


@dataclass
class Geometry:
    """Everything the drawing needs, in nm, from one plan.

    NMOS diffusion grows up from its anchor and PMOS diffusion grows down from its own,
    so contacts sit next to the rails and the middle of the cell is left to the wiring.
    """

    plan: plans.Plan
    row: template.Row
    pitch: int = 0
    x0: int = 0
    anchors: dict = field(default_factory=dict)
    slot_boxes: dict = field(default_factory=dict)     # (kind, slot) -> list of boxes
    slot_rows: dict = field(default_factory=dict)      # (kind, slot) -> contact rows allowed
    extents: dict = field(default_factory=dict)        # (kind, slot) -> (narrow, wide) in nm
    reach: dict = field(default_factory=dict)          # (kind, grid column) -> far edge of diffusion
    bridges: dict = field(default_factory=dict)        # kind -> gate indices joined by diffusion
    width: int = 0

    def x(self, column: int) -> int:
        return self.x0 + column * self.pitch

    def y(self, row: int) -> int:
        return self.row.dbu(self.row.grid.first_row_um) + row * self.row.dbu(self.row.grid.row_pitch_um)

    def span(self, kind: str, extent: int):
        anchor = self.anchors[kind]
        return (anchor, anchor + extent) if kind == "n" else (anchor - extent, anchor)

    def far(self, kind: str, extent: int) -> int:
        return self.span(kind, extent)[1 if kind == "n" else 0]


def measure(plan: plans.Plan, row: template.Row) -> Geometry:
    geometry = Geometry(plan, row)
    geometry.pitch = row.dbu(row.grid.column_pitch_um)
    geometry.x0 = row.dbu(row.grid.first_column_um) + plan.left * geometry.pitch
    geometry.anchors = {"n": row.dbu(row.devices.nmos_bottom_um), "p": row.dbu(row.devices.pmos_top_um)}
    limits = {"n": row.dbu(row.devices.nmos_top_max_um), "p": row.dbu(row.devices.pmos_bottom_min_um)}
    step = geometry.pitch - STEP_TO_POLY

    for kind, (slots, gates) in plan.rows.items():
        widths = [row.dbu(plan.width_um(kind, index)) for index in range(len(gates))]
        geometry.bridges[kind] = [index for index, name in enumerate(gates)
                                  if name is None and slots[index].net and slots[index].net == slots[index + 1].net]

        for index, slot in enumerate(slots):
            if slot.net is None:
                continue
            sides = [widths[i] for i in (index - 1, index) if 0 <= i < len(gates) and widths[i]]
            narrow, wide = (min(sides), max(sides)) if sides else (2 * CONTACT_HALF, 2 * CONTACT_HALF)
            x = geometry.x(2 * index)
            boxes = [(x - CONTACT_HALF, *geometry.span(kind, narrow)[:1], x + CONTACT_HALF, geometry.span(kind, narrow)[1])]
            if wide > narrow:
                left = x - step if index > 0 and 0 < widths[index - 1] < wide else x - CONTACT_HALF
                right = x + step if index < len(gates) and 0 < widths[index] < wide else x + CONTACT_HALF
                low, high = geometry.span(kind, wide)
                boxes.append((left, low, right, high))
            geometry.slot_boxes[(kind, index)] = boxes
            geometry.extents[(kind, index)] = (narrow, wide)
            low, high = geometry.span(kind, narrow)
            geometry.slot_rows[(kind, index)] = [r for r in range(row.grid.rows)
                                                 if geometry.y(r) - CONTACT_HALF >= low
                                                 and geometry.y(r) + CONTACT_HALF <= high]
            edge = geometry.far(kind, wide)
            if (kind == "n" and edge > limits["n"]) or (kind == "p" and edge < limits["p"]):
                raise LayoutError(f"{plan.cell}: {kind}mos diffusion reaches {edge} nm, past {limits[kind]}")
            geometry.reach[(kind, 2 * index)] = edge

        for index, width in enumerate(widths):
            if index in geometry.bridges[kind]:
                width = min(geometry.extents[(kind, index)][0], geometry.extents[(kind, index + 1)][0])
            if width:
                geometry.reach[(kind, 2 * index + 1)] = geometry.far(kind, width)

    columns = 2 * len(plan.rows["n"][0]) - 1
    site = row.dbu(row.site.width_um)
    need = geometry.x(columns - 1 + plan.right) + geometry.pitch
    geometry.width = -(-need // site) * site
    return geometry


# TERMINALS

def gate_groups(plan: plans.Plan):
    """Poly-connected gate columns: one group for each strap and each lone column."""
    strapped = {}
    for number, strap in enumerate(plan.straps):
        for name in strap:
            strapped[plans.column_of(plan, name, plan.cell)] = number
    groups = {}
    for index in range(plan.columns):
        nets = {kind: plan.gate_net(kind, index) for kind in ("n", "p")}
        if nets["n"] and nets["p"] and nets["n"] != nets["p"]:
            groups[("split-n", index)] = (nets["n"], [index], "n")
            groups[("split-p", index)] = (nets["p"], [index], "p")
            continue
        net = nets["n"] or nets["p"]
        if net is None:
            continue
        key = ("strap", strapped[index]) if index in strapped else ("gate", index)
        entry = groups.setdefault(key, (net, [], "np"))
        entry[1].append(index)
    return groups


def channel_rows(geometry: Geometry, column: int, side: str) -> list:
    """Rows where a poly pad at this column keeps clear of every diffusion."""
    near = (column - 1, column, column + 1)
    n_top = max(geometry.reach.get(("n", c), geometry.anchors["n"]) for c in near)
    p_bottom = min(geometry.reach.get(("p", c), geometry.anchors["p"]) for c in near)
    rows = [r for r in range(geometry.row.grid.rows)
            if geometry.y(r) - PAD_TO_ACTIV >= n_top and geometry.y(r) + PAD_TO_ACTIV <= p_bottom]
    if side == "n":
        rows = rows[:1]
    elif side == "p":
        rows = rows[-1:]
    return rows


def terminals(geometry: Geometry):
    plan = geometry.plan
    ports = set(plan.subckt.ports)
    found = {}

    for kind, (slots, gates) in plan.rows.items():
        index = 0
        while index < len(slots):
            slot = slots[index]
            group = [index]
            while index + 1 < len(slots) and index in geometry.bridges[kind]:
                index += 1
                group.append(index)
            index += 1
            if slot.net is None:
                continue
            limit = min((slots[i].contacts for i in group if slots[i].contacts is not None), default=None)
            found.setdefault(slot.net, []).append(("slot", kind, group, limit))

    for key, (net, columns, side) in gate_groups(plan).items():
        found.setdefault(net, []).append(("gate", side, columns, key))

    nets, details = [], {}
    for net, items in found.items():
        rail = net in plans.RAILS
        if len(items) < 2 and not rail and net not in ports:
            continue
        terminal_list, detail_list = [], []
        for item in items:
            if item[0] == "slot":
                _, kind, group, limit = item
                if limit == 0:
                    continue
                candidates = [(2 * i, r) for i in group for r in geometry.slot_rows[(kind, i)]]
                if not candidates:
                    raise LayoutError(f"{plan.cell}: {net} slot {group} in the {kind}mos row is too narrow for a contact")
                terminal_list.append(Terminal(candidates, f"{kind}{group}"))
                detail_list.append(item)
            else:
                _, side, columns, key = item
                if key[0] == "strap":
                    span = range(2 * min(columns) + 1, 2 * max(columns) + 2)
                    rows = set.intersection(*[set(channel_rows(geometry, c, "np")) for c in span])
                    candidates = [(c, r) for c in span for r in sorted(rows)]
                else:
                    column = 2 * columns[0] + 1
                    candidates = [(column, r) for r in channel_rows(geometry, column, side if side != "np" else "np")]
                if not candidates:
                    raise LayoutError(f"{plan.cell}: gate of {net} in column {columns} has no room for a contact")
                terminal_list.append(Terminal(candidates, f"gate{columns}"))
                detail_list.append(item)
        rail_row = None
        if net == "VSS":
            rail_row = 0
        elif net == "VDD":
            rail_row = geometry.row.grid.rows - 1
        nets.append(Net(net, terminal_list, rail_row))
        details[net] = detail_list
    return nets, details


# ROUTING

def route(geometry: Geometry):
    nets, details = terminals(geometry)
    order = geometry.plan.order
    nets.sort(key=lambda net: (order.index(net.name) if net.name in order else len(order),
                               -len(net.terminals)))
    columns = (geometry.width - EDGE_MARGIN - geometry.row.dbu(geometry.row.grid.wire_um) // 2 - geometry.x0) // geometry.pitch + 1
    grid = Grid(columns, geometry.row.grid.rows, first=-geometry.plan.left)
    try:
        result = grid.route(nets)
    except RouteError as error:
        raise LayoutError(f"{geometry.plan.cell}: {error.args[0]}") from None
    mend_corners(grid, result)
    return grid, nets, details, result


def mend_corners(grid: Grid, result):
    """Two nodes of one net that touch only at a corner get one of the two corner nodes."""
    for (column, row), net in list(result.owner.items()):
        for dc, dr in ((1, 1), (1, -1)):
            other = (column + dc, row + dr)
            if result.owner.get(other) != net:
                continue
            corners = [(column + dc, row), (column, row + dr)]
            if any(result.owner.get(corner) == net for corner in corners):
                continue
            for corner in corners:
                if grid.free(corner, net, result.owner):
                    result.owner[corner] = net
                    break
            else:
                raise LayoutError(f"{net}: nodes {(column, row)} and {other} touch at a corner only")


# DRAWING

def contact_rows(geometry: Geometry, result, net, kind, group, limit, chosen):
    """Rows of the contacts in a slot: the chosen node, and more where the net already runs."""
    column, row = chosen
    rows = [row]
    if limit == 1:
        return [(column, row)]
    allowed = [r for r in geometry.slot_rows[(kind, column // 2)]]
    for r in allowed:
        if abs(r - row) < 2 or any(abs(r - other) < 2 for other in rows):
            continue
        path = range(min(r, row), max(r, row) + 1)
        if all(result.owner.get((column, p)) == net for p in path):
            rows.append(r)
    rows.sort()
    if limit:
        rows = rows[:limit]
    return [(column, r) for r in rows]


def draw(geometry: Geometry, grid, nets, details, result) -> db.Layout:
    row = geometry.row
    plan = geometry.plan
    pcells.register()
    layout = db.Layout()
    layout.dbu = row.dbu_um
    top = layout.create_cell(plan.cell)
    shapes = lambda name: top.shapes(pcells.layer(layout, row, name))

    def place(name, params, x, y):
        cell = layout.create_cell(name, pcells.LIBRARY, params)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    place("rails", {"sites": geometry.width // row.dbu(row.site.width_um)}, 0, 0)

    # contacts in slots
    contacts = {}
    for net in nets:
        for index, item in enumerate(details[net.name]):
            if item[0] != "slot":
                continue
            node = result.chosen[(net.name, index)]
            _, kind, group, limit = item
            for column, r in contact_rows(geometry, result, net.name, kind, group, limit, node):
                contacts.setdefault((kind, column // 2), []).append(geometry.y(r))

    # stacks
    length = row.dbu(row.devices.gate_length_um)
    for kind, (slots, gates) in plan.rows.items():
        anchor = geometry.anchors[kind]
        spec = {"slots": [], "gates": [], "bridges": geometry.bridges[kind]}
        for index, slot in enumerate(slots):
            narrow = geometry.extents.get((kind, index), (0, 0))[0]
            offsets = [abs(y - anchor) for y in sorted(contacts.get((kind, index), []))]
            spec["slots"].append([slot.net is not None, narrow, offsets])
        spec["gates"] = [row.dbu(plan.width_um(kind, index)) for index in range(len(gates))]
        place("stack", {"kind": kind, "spec": json.dumps(spec)}, geometry.x0, anchor)
        for index in range(len(slots)):
            for box in geometry.slot_boxes.get((kind, index), [])[1:]:
                shapes("Activ").insert(db.Box(*box))

    # gate poly into the channel, pads and straps
    pads = {}
    for net in nets:
        for index, item in enumerate(details[net.name]):
            if item[0] == "gate":
                pads[item[3]] = result.chosen[(net.name, index)]
    for key, (net, columns, side) in gate_groups(plan).items():
        if key not in pads:
            raise LayoutError(f"{plan.cell}: gate {columns} of {net} has no contact")
        column, r = pads[key]
        y = geometry.y(r)
        place("polycontact", {"pad": 2 * PAD_HALF}, geometry.x(column), y)
        for index in columns:
            x = geometry.x(2 * index + 1)
            ends = [y]
            if side in ("np", "n") and plan.width_um("n", index):
                ends.append(geometry.far("n", row.dbu(plan.width_um("n", index))))
            if side in ("np", "p") and plan.width_um("p", index):
                ends.append(geometry.far("p", row.dbu(plan.width_um("p", index))))
            shapes("GatPoly").insert(db.Box(x - length // 2, min(ends), x + length // 2, max(ends)))
        if key[0] == "strap":
            xs = [geometry.x(2 * index + 1) for index in columns] + [geometry.x(column)]
            shapes("GatPoly").insert(db.Box(min(xs) - length // 2, y - PAD_HALF, max(xs) + length // 2, y + PAD_HALF))

    # metal
    half = row.dbu(row.grid.wire_um) // 2
    metal = db.Region()
    by_net = {}
    for node, net in result.owner.items():
        x, y = geometry.x(node[0]), geometry.y(node[1])
        by_net.setdefault(net, db.Region()).insert(db.Box(x - half, y - half, x + half, y + half))
    for a, b in result.edges:
        net = result.owner[a]
        xa, ya, xb, yb = geometry.x(a[0]), geometry.y(a[1]), geometry.x(b[0]), geometry.y(b[1])
        by_net[net].insert(db.Box(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))
    for (column, r), net in result.owner.items():
        for other in ((column + 1, r), (column, r + 1)):
            if result.owner.get(other) == net:
                xa, ya, xb, yb = geometry.x(column), geometry.y(r), geometry.x(other[0]), geometry.y(other[1])
                by_net[net].insert(db.Box(xa - half, ya - half, xb + half, yb + half))
    height = row.dbu(row.site.height_um)
    for net, nodes in result.stubs.items():
        for column, r in nodes:
            x, y = geometry.x(column), geometry.y(r)
            target = 0 if net == "VSS" else height
            by_net[net].insert(db.Box(x - half, min(y, target), x + half, max(y, target)))
    for net, region in by_net.items():
        region.merge()
        metal += region
    shapes("Metal1").insert(metal)

    # pins and labels
    ports = plan.subckt.ports
    for net in ports:
        if net in plans.RAILS:
            y = 0 if net == "VSS" else height
            rail = row.dbu(row.rails.width_um) // 2
            shapes("Metal1_pin").insert(db.Box(0, y - rail, geometry.width, y + rail))
            shapes("Metal1_text").insert(db.Text(net, db.Trans(geometry.width // 2, y)))
            continue
        if net not in by_net:
            raise LayoutError(f"{plan.cell}: port {net} has no metal")
        shapes("Metal1_pin").insert(by_net[net])
        column, r = label_node(result, net)
        shapes("Metal1_text").insert(db.Text(net, db.Trans(geometry.x(column), geometry.y(r))))

    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    return layout


def label_node(result, net):
    """A node of the net with a neighbour of the same net, so a via fits under the label."""
    nodes = sorted(node for node, owner in result.owner.items() if owner == net)
    for column, r in nodes:
        if result.owner.get((column, r + 1)) == net or result.owner.get((column + 1, r)) == net:
            return (column, r)
    return nodes[0]


def build(plan_path, out_path=None) -> db.Layout:
    row = template.load()
    plan = plans.load(plan_path)
    geometry = measure(plan, row)
    grid, nets, details, result = route(geometry)
    layout = draw(geometry, grid, nets, details, result)
    if out_path:
        Path(out_path).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(out_path))
    return layout
