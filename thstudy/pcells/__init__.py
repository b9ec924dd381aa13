import json
from dataclasses import dataclass

import klayout.db as db

from thstudy import template
from thstudy import rules as kit_rules

LIBRARY = "THSTUDY"
SITES = 4              # default width of a bare rails cell in the PCell browser; every placement passes its own


# RULE VALUES

@dataclass(frozen=True)
class Sizes:
    contact: int                 # Cnt.a
    diff_enclosure: int          # Cnt.c
    poly_enclosure: int          # Cnt.d
    poly_endcap: int             # Gat.c
    landing: tuple[int, int]     # Metal1 on a poly contact
    pitch: int                   # slot to gate, from the row template

    @property
    def slot_half(self) -> int:
        return self.contact // 2 + self.diff_enclosure

    @property
    def pad(self) -> int:
        return self.contact + 2 * self.poly_enclosure


def load_sizes(pdk_root=None, row=None) -> Sizes:
    values = kit_rules.load(pdk_root)
    row = row or template.load()
    return Sizes(
        contact=values["Cnt_a"],
        diff_enclosure=values["Cnt_c"],
        poly_enclosure=values["Cnt_d"],
        poly_endcap=values["Gat_c"],
        landing=(values["M1_a"], values["Cnt_a"] + 2 * values["M1_c1"]),    # M1.a wide, M1.c1 above and below
        pitch=row.dbu(row.grid.column_pitch_um),
    )


def layer(layout, row, name):
    number, datatype = row.layers[name]
    return layout.layer(number, datatype)


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def square(x, y, side):
    half = side // 2
    return db.Box(x - half, y - half, x + half, y + half)


# RAILS AND TIES

class Rails(db.PCellDeclarationHelper):
    def __init__(self, sizes: Sizes):
        super().__init__()
        self.sizes = sizes
        self.param("sites", self.TypeInt, "Width in sites", default=SITES)

    def display_text_impl(self):
        return f"rails_{self.sites}"

    def produce_impl(self):
        row = template.load()
        width = self.sites * row.dbu(row.site.width_um)
        height = row.dbu(row.site.height_um)
        shapes = lambda name: self.cell.shapes(layer(self.layout, row, name))

        shapes("prBoundary").insert(db.Box(0, 0, width, height))

        rail = row.dbu(row.rails.width_um) // 2
        tie = row.dbu(row.ties.activ_height_um) // 2
        for y in (0, height):
            shapes("Metal1").insert(db.Box(0, y - rail, width, y + rail))
            shapes("Activ").insert(db.Box(0, y - tie, width, y + tie))
            x = row.dbu(row.ties.contact_offset_um)
            while x < width:
                shapes("Cont").insert(square(x, y, self.sizes.contact))
                x += row.dbu(row.ties.contact_pitch_um)

        well = row.dbu(row.nwell.overhang_um)
        shapes("NWell").insert(db.Box(-well, row.dbu(row.nwell.bottom_um), width + well, row.dbu(row.nwell.top_um)))
        implant = row.dbu(row.psd.overhang_um)
        shapes("pSD").insert(db.Box(-implant, row.dbu(row.psd.tie_bottom_um), width + implant, row.dbu(row.psd.tie_top_um)))
        shapes("pSD").insert(db.Box(-implant, row.dbu(row.psd.pmos_bottom_um), width + implant, row.dbu(row.psd.pmos_top_um)))


# TRANSISTOR STACK

class Stack(db.PCellDeclarationHelper):
    """A row of sg13_lv_nmos or sg13_lv_pmos gates sharing diffusion.

    Columns alternate slot, gate, slot at the template's column pitch. Each slot is
    a source or drain box (or absent), each gate a device of its own width (or a gap).
    Contacts stand in slots at the given distances from the stack's anchored edge.
    A long device takes the two gate columns beside one slot: spec["long"] lists
    [slot, length in nm], and its one gate of that length is centred on the slot.
    Thick-oxide PMOS are placed as a stack of their own, anchored at their band, and
    the ThickGateOx box over them is drawn by the cell builder.
    """

    def __init__(self, sizes: Sizes):
        super().__init__()
        self.sizes = sizes
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("spec", self.TypeString, "Slots and gates as JSON", default="{}")
        self.param("pitch", self.TypeInt, "Slot to gate pitch in nm", default=sizes.pitch)

    def display_text_impl(self):
        return f"stack_{self.kind}"

    def produce_impl(self):
        row = template.load()
        spec = json.loads(self.spec)
        pitch = self.pitch
        length = row.dbu(row.devices.gate_length_um)
        activ = self.cell.shapes(layer(self.layout, row, "Activ"))
        poly = self.cell.shapes(layer(self.layout, row, "GatPoly"))
        contact = self.cell.shapes(layer(self.layout, row, "Cont"))
        sizes = self.sizes
        half = sizes.slot_half
        gate_half = pitch - half                      # gate diffusion meets the slot boxes (Cnt.a, Cnt.c)

        # slots: [present, extent, contact offsets], gates: width or 0
        # A p stack grows downwards from its origin, an n stack upwards.
        sign = -1 if self.kind == "p" else 1
        span = lambda a, b: (min(sign * a, sign * b), max(sign * a, sign * b))
        slots, gates = spec["slots"], spec["gates"]
        long = {slot: gate_length for slot, gate_length in spec.get("long", [])}
        for index, (present, extent, offsets) in enumerate(slots):
            if not present:
                continue
            x = 2 * index * pitch
            low, high = span(0, extent)
            activ.insert(db.Box(x - half, low, x + half, high))
            for offset in offsets:
                contact.insert(square(x, sign * offset, sizes.contact))

        for index, width in enumerate(gates):
            x = (2 * index + 1) * pitch
            if width:
                low, high = span(0, width)
                activ.insert(db.Box(x - gate_half, low, x + gate_half, high))
                if index in long or index + 1 in long:
                    continue                              # a column of a long gate, drawn over its slot below
                low, high = span(-sizes.poly_endcap, width + sizes.poly_endcap)
                poly.insert(db.Box(x - length // 2, low, x + length // 2, high))

        for slot, gate_length in long.items():
            x = 2 * slot * pitch
            low, high = span(-sizes.poly_endcap, gates[slot] + sizes.poly_endcap)
            poly.insert(db.Box(x - gate_length // 2, low, x + gate_length // 2, high))


# POLY CONTACT

class PolyContact(db.PCellDeclarationHelper):
    def __init__(self, sizes: Sizes):
        super().__init__()
        self.sizes = sizes
        self.param("pad", self.TypeInt, "Poly pad side in nm", default=sizes.pad)
        self.param("landing", self.TypeInt, "Metal1 landing height in nm", default=sizes.landing[1])

    def display_text_impl(self):
        return "polycontact"

    def produce_impl(self):
        row = template.load()
        self.cell.shapes(layer(self.layout, row, "GatPoly")).insert(square(0, 0, self.pad))
        self.cell.shapes(layer(self.layout, row, "Cont")).insert(square(0, 0, self.sizes.contact))
        half_x, half_y = self.sizes.landing[0] // 2, self.landing // 2
        self.cell.shapes(layer(self.layout, row, "Metal1")).insert(db.Box(-half_x, -half_y, half_x, half_y))


class Library(db.Library):
    def __init__(self, sizes: Sizes):
        self.description = "NCL threshold-gate cells for SG13G2"
        self.sizes = sizes
        self.layout().register_pcell("rails", Rails(sizes))
        self.layout().register_pcell("stack", Stack(sizes))
        self.layout().register_pcell("polycontact", PolyContact(sizes))
        self.register(LIBRARY)


_library = None


def register():
    """The library, with rule values read once from the kit.

    The rules are read here and not in produce_impl, because KLayout prints an
    exception raised there and leaves the cell empty.
    """
    global _library
    if _library is None:
        _library = Library(load_sizes())
    return _library
