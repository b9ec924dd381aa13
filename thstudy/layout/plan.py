import dataclasses
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from thstudy import cdl, template
from thstudy import rules as kit_rules

RAILS = ("VDD", "VSS")
LONG = "~"         # slot under a long gate: diffusion goes on beneath it, with no contact
THICK_MODELS = ("sg13_hv_pmos",)
PIN_STYLES = ("via", "clear")

# Band and ThickGateOx box of a thick-oxide PMOS. These belong in a table of the row template,
# but template.load refuses any table it does not know, so they stay here until it reads one.
THICK_RULES = ("TGO_a", "TGO_b", "TGO_c", "TGO_d", "TGO_e", "TGO_f", "NW_c1", "Gat_a4", "pSD_i1")


class PlanError(Exception):
    pass


@dataclass
class Slot:
    net: str | None          # None where the row has no diffusion; every other slot takes one contact
    under_gate: bool = False # '~': the diffusion of a long device, under its gate, between its two gate columns


@dataclass
class Plan:
    cell: str
    subckt: cdl.Subckt
    rows: dict               # "n" or "p" -> (slots, gates); gates hold device names or None
    search: str = ""         # the command and seed that found the device order
    metal2: bool = False     # Metal2 jumpers allowed
    retries: int = 0         # negotiations started again with the clashing nets first
    left: int = 0            # spare wiring columns before the first slot
    right: int = 0           # and after the last
    pins: str = "via"        # "clear": Metal2 jumpers keep clear of the block router's landing on each pin

    @property
    def columns(self) -> int:
        return len(self.rows["n"][1])

    def gate_net(self, kind: str, index: int) -> str | None:
        name = self.rows[kind][1][index]
        return self.subckt.device(name).gate if name else None

    def width_um(self, kind: str, index: int) -> float:
        name = self.rows[kind][1][index]
        return self.subckt.device(name).w_um if name else 0.0

    def placements(self, kind: str) -> list:
        """(device, first gate column, columns) of each device of a row, left to right.

        A long device takes two gate columns, with its '~' slot between them.
        """
        slots, gates = self.rows[kind]
        found, index = [], 0
        while index < len(gates):
            name = gates[index]
            if name is None:
                index += 1
                continue
            columns = 2 if index + 1 < len(gates) and slots[index + 1].under_gate else 1
            found.append((name, index, columns))
            index += columns
        return found

    def thick(self, name: str | None) -> bool:
        return name is not None and self.subckt.device(name).model in THICK_MODELS

    def thick_columns(self, kind: str) -> tuple[set, set]:
        """Slot and gate indices of a row that belong to thick-oxide devices."""
        slots, gates = set(), set()
        for name, index, columns in self.placements(kind):
            if self.thick(name):
                gates.update(range(index, index + columns))
                slots.update(range(index, index + columns + 1))
        return slots, gates


def parse_slot(token: str, where: str) -> Slot:
    if token == "-":
        return Slot(None)
    if token == LONG:
        return Slot(None, under_gate=True)
    if ":" in token:
        raise PlanError(f"{where}: '{token}' gives a contact count, but every slot takes exactly one contact")
    return Slot(token)


def parse_row(text: str, where: str):
    tokens = text.split()
    if len(tokens) % 2 == 0:
        raise PlanError(f"{where}: a row alternates slot, gate, slot and has an odd number of tokens")
    slots = [parse_slot(token, where) for token in tokens[0::2]]
    gates = [None if token == "." else token for token in tokens[1::2]]
    return slots, gates


def load(path: str | Path) -> Plan:
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{path}: no such cell plan")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{path}: {error}") from None

    known = {"cell", "schematic", "pmos", "nmos", "search", "left", "right", "metal2", "retries", "pins"}
    unknown = set(data) - known
    if unknown:
        raise PlanError(f"{path}: unknown keys {sorted(unknown)}")
    for key in ("cell", "pmos", "nmos"):
        if key not in data:
            raise PlanError(f"{path}: '{key}' is missing")

    schematic = path.parent / data.get("schematic", f"{data['cell']}.cdl")
    try:
        subckt = cdl.read(schematic, data["cell"])
    except cdl.CdlError as error:
        raise PlanError(str(error)) from None

    rows = {"p": parse_row(data["pmos"], f"{path}: pmos"), "n": parse_row(data["nmos"], f"{path}: nmos")}
    plan = Plan(data["cell"], subckt, rows, search=str(data.get("search", "")),
                left=int(data.get("left", 0)), right=int(data.get("right", 0)),
                metal2=bool(data.get("metal2", False)), retries=int(data.get("retries", 0)),
                pins=str(data.get("pins", "via")))
    if plan.pins not in PIN_STYLES:
        raise PlanError(f"{path}: pins is '{plan.pins}', not one of {', '.join(PIN_STYLES)}")
    check(plan, path)
    return plan


@dataclass(frozen=True)
class ThickOxide:
    """The thick-oxide band and box in nm, with the kit's rules that bound them."""

    bottom: int
    top: int
    box_bottom: int
    box_top: int
    margin: int
    rules: dict


def thick_oxide(row: template.Row, numbers: dict | None = None, values: dict | None = None) -> ThickOxide:
    """The band and box, checked against the row and the kit's rules."""
    numbers = dataclasses.asdict(row.thick_oxide) if numbers is None else numbers
    values = values or kit_rules.load(names=THICK_RULES)
    thick = ThickOxide(row.dbu(numbers["pmos_bottom_um"]), row.dbu(numbers["pmos_top_um"]),
                       row.dbu(numbers["box_bottom_um"]), row.dbu(numbers["box_top_um"]),
                       row.dbu(numbers["box_margin_um"]), values)

    if thick.top <= thick.bottom:
        raise PlanError(f"thick-oxide band y {thick.bottom / 1000:g} to {thick.top / 1000:g} um is empty")

    height = row.dbu(row.site.height_um)
    tie = height - row.dbu(row.ties.activ_height_um) // 2
    reach = max(values["TGO_a"], values["TGO_c"])
    limits = [
        (thick.bottom - row.dbu(row.nwell.bottom_um), values["NW_c1"], "NW.c1", "band bottom above the NWell bottom"),
        (thick.bottom - thick.box_bottom, reach, "TGO.a, TGO.c", "box below the band"),
        (thick.box_top - thick.top, reach, "TGO.a, TGO.c", "box above the band"),
        (thick.margin, values["TGO_a"], "TGO.a", "box past the diffusion ends"),
        (thick.box_top - thick.box_bottom, values["TGO_f"], "TGO.f", "box height"),
        (tie - thick.box_top, values["TGO_b"], "TGO.b", "box top below the VDD tie"),
        (2 * (height - thick.box_top), values["TGO_e"], "TGO.e", "box to the box of the flipped row above"),
        (thick.bottom - row.dbu(row.psd.pmos_bottom_um), values["pSD_i1"], "pSD.i1", "pSD below the band"),
        (row.dbu(row.psd.pmos_top_um) - thick.top, values["pSD_i1"], "pSD.i1", "pSD above the band"),
    ]
    for value, least, rule, what in limits:
        if value < least:
            raise PlanError(f"thick-oxide band y {thick.bottom / 1000:g} to {thick.top / 1000:g} um, box y "
                            f"{thick.box_bottom / 1000:g} to {thick.box_top / 1000:g} um: {what} is "
                            f"{value / 1000:g} um, less than {rule} {least / 1000:g} um")
    return thick


def slot_x(plan: Plan, row: template.Row, index: int) -> int:
    return row.dbu(row.grid.first_column_um) + (plan.left + 2 * index) * row.dbu(row.grid.column_pitch_um)


def cell_width(plan: Plan, row: template.Row) -> int:
    """Width in nm, whole sites, with the first column's margin mirrored after the last."""
    pitch = row.dbu(row.grid.column_pitch_um)
    columns = 2 * len(plan.rows["n"][0]) - 1
    need = slot_x(plan, row, 0) + (columns - 1 + plan.right) * pitch + slot_x(plan, row, 0) - plan.left * pitch
    site = row.dbu(row.site.width_um)
    return -(-need // site) * site


def box_gap(a: tuple, b: tuple) -> float:
    """Euclidean distance between two (left, bottom, right, top) boxes, negative where they overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
        return -1.0
    return math.hypot(dx, dy)


def thick_boxes(plan: Plan, row: template.Row, thick: ThickOxide, half: int) -> list:
    """ThickGateOx boxes as (left, bottom, right, top, devices), one per thick diffusion.

    Boxes closer than TGO.e along the row are joined, because the gap between them would be a notch.
    """
    runs = []
    for name, index, columns in plan.placements("p"):
        if not plan.thick(name):
            continue
        left, right = slot_x(plan, row, index) - half, slot_x(plan, row, index + columns) + half
        if runs and runs[-1][1] == index:
            runs[-1] = (runs[-1][0], index + columns, runs[-1][2], right, runs[-1][4] + [name])
        else:
            runs.append((index, index + columns, left, right, [name]))

    boxes = []
    for _, _, left, right, names in runs:
        box = [left - thick.margin, thick.box_bottom, right + thick.margin, thick.box_top, names]
        if boxes and box[0] - boxes[-1][2] < thick.rules["TGO_e"]:
            boxes[-1][2], boxes[-1][4] = box[2], boxes[-1][4] + names
        else:
            boxes.append(box)
    return [tuple(box) for box in boxes]


def check_thick(plan: Plan, where, row: template.Row) -> None:
    """Thick-oxide PMOS: inside the band, in diffusions of their own, with thin shapes kept off the box."""
    try:
        thick = thick_oxide(row)
        values = kit_rules.load()
    except kit_rules.RulesError as error:
        raise PlanError(f"{where}: the plan has thick-oxide devices, and the kit's rules that place them "
                        f"cannot be read: {error}") from None
    except PlanError as error:
        raise PlanError(f"{where}: {error}") from None
    rules = thick.rules
    half = values["Cnt_a"] // 2 + values["Cnt_c"]              # a slot's diffusion each side of its contact
    band = (f"{(thick.top - thick.bottom) / 1000:g}u thick-oxide band "
            f"(y {thick.bottom / 1000:g} to {thick.top / 1000:g} um)")

    # devices
    for name, index, columns in plan.placements("p"):
        if not plan.thick(name):
            continue
        device = plan.subckt.device(name)
        if row.dbu(device.l_um) < rules["Gat_a4"]:
            raise PlanError(f"{where}: {name} has l={device.l_um:g}u, shorter than Gat.a4 "
                            f"{rules['Gat_a4'] / 1000:g}u for {device.model}")
        if row.dbu(device.w_um) > thick.top - thick.bottom:
            raise PlanError(f"{where}: {name} has w={device.w_um:g}u, wider than the {band}; "
                            f"split it into parallel fingers")

    # diffusion shared with a thin device
    slots, gates = plan.rows["p"]
    for index, slot in enumerate(slots):
        sides = [gates[i] for i in (index - 1, index) if 0 <= i < len(gates) and gates[i] is not None]
        if slot.net is not None and len({plan.thick(name) for name in sides}) == 2:
            raise PlanError(f"{where}: {' and '.join(sides)} share pmos slot {index} ({slot.net}), but a thin and "
                            f"a thick-oxide device need diffusions of their own: leave empty columns between "
                            f"them, as in '{slot.net} . - . {slot.net}'")

    # box against the cell edges and every thin shape
    width = cell_width(plan, row)
    boxes = thick_boxes(plan, row, thick, half)
    edge = -(-rules["TGO_e"] // 2)
    for left, bottom, right, top, names in boxes:
        if left < edge or right > width - edge:
            side, x = ("left edge", left) if left < edge else (f"right edge at {width / 1000:g} um", right)
            raise PlanError(f"{where}: the ThickGateOx box of {', '.join(names)} comes to x {x / 1000:g} um, less "
                            f"than {edge / 1000:g} um inside the cell's {side} (half of TGO.e, for the box of "
                            f"a cell beside it); add empty or spare columns on that side")

    height = row.dbu(row.site.height_um)
    tie = row.dbu(row.ties.activ_height_um) // 2
    thin = [("the VSS tie", "Activ", (0, -tie, width, tie)),
            ("the VDD tie", "Activ", (0, height - tie, width, height + tie))]
    anchors = {"n": row.dbu(row.devices.nmos_bottom_um), "p": row.dbu(row.devices.pmos_top_um)}
    for kind in ("p", "n"):
        for name, index, columns in plan.placements(kind):
            if plan.thick(name):
                continue
            device = plan.subckt.device(name)
            w = row.dbu(device.w_um)
            low, high = (anchors[kind], anchors[kind] + w) if kind == "n" else (anchors[kind] - w, anchors[kind])
            left, right = slot_x(plan, row, index), slot_x(plan, row, index + columns)
            thin.append((name, "Activ", (left - half, low, right + half, high)))
            centre, length = (left + right) // 2, row.dbu(device.l_um)
            thin.append((name, "gate", (centre - length // 2, low, centre + length // 2, high)))

    for left, bottom, right, top, names in boxes:
        for name, what, shape in thin:
            gap = box_gap((left, bottom, right, top), shape)
            least, rule = (rules["TGO_b"], "TGO.b") if what == "Activ" else (rules["TGO_d"], "TGO.d")
            if gap < least:
                text = "overlaps it" if gap < 0 else f"is {gap / 1000:g} um from it"
                owner = name if name.startswith("the ") else f"thin {name}"
                raise PlanError(f"{where}: the ThickGateOx box of {', '.join(names)} reaches x "
                                f"{left / 1000:g} to {right / 1000:g} um, and the {what} of {owner} {text}, "
                                f"less than {rule} {least / 1000:g} um; leave empty columns (. -) between them")


def longest_gate(row: template.Row, values: dict) -> int:
    """The longest gate in nm that two gate columns hold, centred on the slot between them.

    Cnt.f: the gate keeps Cnt.f from the contacts of the slots on either side, two pitches away.
    Gat.d: where a neighbour beyond such a slot is wider, its diffusion stops Gat.d short of a
    row-length gate's edge, so a long gate's edge may come no nearer the slot than that.
    """
    pitch = row.dbu(row.grid.column_pitch_um)
    length = row.dbu(row.devices.gate_length_um)
    by_contact = 2 * (2 * pitch - values["Cnt_a"] // 2 - values["Cnt_f"])
    step = pitch - (length // 2 + values["Gat_d"])          # the wider diffusion's reach past a slot's centre
    by_diffusion = 2 * (2 * pitch - step - values["Gat_d"])
    return min(by_contact, by_diffusion)


def check(plan: Plan, where, row: template.Row | None = None) -> None:
    if len(plan.rows["n"][0]) != len(plan.rows["p"][0]):
        raise PlanError(f"{where}: the pmos and nmos rows have different numbers of columns")

    row = row or template.load()
    row_length = row.dbu(row.devices.gate_length_um)
    longest = None
    names = {d.name for d in plan.subckt.devices}
    placed = []
    for kind, (slots, gates) in plan.rows.items():
        label = {"p": "pmos", "n": "nmos"}[kind]
        for index, slot in enumerate(slots):
            if not slot.under_gate:
                continue
            before = gates[index - 1] if index > 0 else None
            after = gates[index] if index < len(gates) else None
            if before is None or before != after:
                raise PlanError(f"{where}: {label} slot {index} is '{LONG}' between {before or '.'} and {after or '.'}, "
                                f"but '{LONG}' joins the two gate columns of one long device, written on both sides "
                                f"(drain NAME {LONG} NAME source)")

        for name, index, columns in plan.placements(kind):
            if name not in names:
                raise PlanError(f"{where}: {name} is not a device of {plan.cell}")
            device = plan.subckt.device(name)
            if device.kind != kind:
                raise PlanError(f"{where}: {name} is placed in the wrong row")
            if device.model not in (row.devices.nmos, row.devices.pmos, *THICK_MODELS):
                raise PlanError(f"{where}: {name} is a {device.model}, which the row does not draw "
                                f"(it draws {row.devices.nmos}, {row.devices.pmos} and {', '.join(THICK_MODELS)})")
            left, right = slots[index], slots[index + columns]
            if left.under_gate or right.under_gate:
                raise PlanError(f"{where}: {name} runs on past '{LONG}' on both sides, "
                                f"but a long device takes exactly two gate columns")
            if {left.net, right.net} != {device.drain, device.source}:
                raise PlanError(f"{where}: {name} joins {device.drain} and {device.source}, "
                                f"but stands between {left.net} and {right.net}")

            length = row.dbu(device.l_um)
            if length < row_length:
                raise PlanError(f"{where}: {name} has l={device.l_um:g}u, shorter than the row's gate length "
                                f"{row.devices.gate_length_um:g}u")
            if columns == 1 and length != row_length:
                raise PlanError(f"{where}: {name} has l={device.l_um:g}u, longer than the row's gate length "
                                f"{row.devices.gate_length_um:g}u, so it takes two gate columns: "
                                f"write it as {left.net} {name} {LONG} {name} {right.net}")
            if columns == 2 and length == row_length:
                raise PlanError(f"{where}: {name} takes two gate columns, but its l={device.l_um:g}u is the row's "
                                f"gate length: write it in one gate column, {left.net} {name} {right.net}")
            if columns == 2:
                if longest is None:
                    try:
                        longest = longest_gate(row, kit_rules.load())
                    except kit_rules.RulesError as error:
                        raise PlanError(f"{where}: {name} is a long device, and the kit's rules that bound its "
                                        f"length cannot be read: {error}") from None
                if length > longest:
                    raise PlanError(f"{where}: {name} has l={device.l_um:g}u, longer than the {longest / 1000:g}u "
                                    f"that two gate columns hold (Cnt.f to the contacts of its slots, Gat.d to "
                                    f"wider diffusion beside them)")
                if length % round(2 * template.GRID_UM / row.dbu_um) or abs(device.l_um * 1000 - length) > 1e-6:
                    raise PlanError(f"{where}: {name} has l={device.l_um:g}u, whose gate edges fall off the "
                                    f"{template.GRID_UM * 1000:g} nm grid about its centre; "
                                    f"give a length in steps of {2 * template.GRID_UM * 1000:g} nm")
            placed.append(name)

    missing = sorted(names - set(placed))
    doubled = sorted({name for name in placed if placed.count(name) > 1})
    if missing or doubled:
        raise PlanError(f"{where}: devices not placed {missing}, placed twice {doubled}")

    if any(plan.thick(name) for name in names):
        check_thick(plan, where, row)
