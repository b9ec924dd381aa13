import json
import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from thstudy import cdl, template
from thstudy.characterise import corners

KNOBS = ("width", "length", "stack", "oxide")
THICK = "sg13_hv_pmos"
THIN = "sg13_lv_pmos"
GRID_UM = 0.005
LONG = "~"          # plan slot under a gate that spans two gate columns


class PointError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    base: str                    # committed cell the point is written from
    knob: str | None             # None for the committed cell itself
    value: float | None = None

    @property
    def name(self) -> str:
        if self.knob is None:
            return self.base
        if self.knob == "stack":
            return f"{self.base}_st{int(self.value)}"
        if self.knob == "oxide":
            return f"{self.base}_hv"
        letter = {"width": "w", "length": "l"}[self.knob]
        return f"{self.base}_{letter}{self.value:.2f}".replace(".", "p")

    @property
    def label(self) -> str:
        if self.knob is None:
            return "committed"
        if self.knob == "stack":
            return f"{int(self.value)} headers in series"
        if self.knob == "oxide":
            return f"{THICK} header, L {self.value:.2f} um"
        return f"header {self.knob} {self.value:.2f} um"


# KIT MINIMUMS

def kit_minimums(pdk_root: Path | None = None) -> dict:
    """Least W and L (um) of each PMOS model, from the kit's PCell technology file."""
    root = Path(pdk_root) if pdk_root else corners.pdk_root()
    path = root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise PointError(f"{path}: no such technology file")
    try:
        params = json.loads(path.read_text())["techParams"]
        found = {}
        for model, prefix in ((THIN, "pmos"), (THICK, "pmosHV")):
            found[model] = tuple(round(cdl.value_um(params[f"{prefix}_min{side}"], str(path)), 6) for side in ("W", "L"))
    except (KeyError, ValueError, json.JSONDecodeError, cdl.CdlError) as error:
        raise PointError(f"{path}: cannot read the least PMOS sizes ({error})") from None
    return found


def widest_pmos_um(row: template.Row | None = None) -> float:
    row = row or template.load()
    return round(row.devices.pmos_top_um - row.devices.pmos_bottom_min_um, 6)


def thick_band_um(row: template.Row | None = None) -> float:
    row = row or template.load()
    return round(row.thick_oxide.pmos_top_um - row.thick_oxide.pmos_bottom_um, 6)


# THE HEADER

def header(subckt: cdl.Subckt, sleep: str, output: str) -> cdl.Device:
    """The first stage's sleep header: the PMOS on the sleep pin that does not touch the output."""
    found = [device for device in subckt.devices
             if device.kind == "p" and device.gate == sleep and output not in (device.drain, device.source)]
    if len(found) != 1:
        names = ", ".join(device.name for device in found) or "none"
        raise PointError(f"{subckt.name}: one header expected on {sleep} away from {output}, found {names}")
    return found[0]


def on_grid(value: float) -> bool:
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def check(point: Point, device: cdl.Device, minimums: dict, widest: float) -> None:
    if point.knob is not None and point.knob not in KNOBS:
        raise PointError(f"{point.base}: unknown knob '{point.knob}' (known: {', '.join(KNOBS)})")
    if point.knob in ("width", "length", "oxide"):
        if point.value is None or not math.isfinite(point.value) or not on_grid(point.value):
            raise PointError(f"{point.base}: {point.knob} '{point.value}' is not on the {GRID_UM} um grid")
    model = THICK if point.knob == "oxide" else device.model
    least_w, least_l = minimums[model]
    width = point.value if point.knob == "width" else device.w_um
    length = point.value if point.knob in ("length", "oxide") else device.l_um
    if width < least_w - 1e-9:
        raise PointError(f"{point.name}: width {width:.3f} um is under the least {least_w:.3f} um of {model}")
    if length < least_l - 1e-9:
        raise PointError(f"{point.name}: length {length:.3f} um is under the least {least_l:.3f} um of {model}")
    if point.knob == "stack" and (point.value is None or point.value != 2):
        raise PointError(f"{point.base}: a stack of {point.value} headers is not drawn, only 2")
    if point.knob == "width" and fingers(width, widest) > 2:
        raise PointError(f"{point.name}: width {width:.3f} um needs more than two fingers of {widest} um")


def fingers(width: float, widest: float) -> int:
    return math.ceil(width / widest - 1e-9)


def replacement(point: Point, device: cdl.Device, widest: float) -> list[cdl.Device]:
    """The devices that stand for the header at this point, the drain side first."""
    same = dict(drain=device.drain, gate=device.gate, source=device.source, bulk=device.bulk,
                model=device.model, w_um=device.w_um, l_um=device.l_um)
    if point.knob is None:
        return [device]
    if point.knob == "length":
        return [cdl.Device(device.name, **dict(same, l_um=point.value))]
    if point.knob == "oxide":
        count = fingers(device.w_um, thick_band_um())
        thick = dict(same, model=THICK, l_um=point.value, w_um=device.w_um / count)
        if count == 1:
            return [cdl.Device(device.name, **thick)]
        return [cdl.Device(f"{device.name}{chr(ord('A') + k)}", **thick) for k in range(count)]
    if point.knob == "stack":
        middle = f"{device.source}h"
        return [cdl.Device(f"{device.name}A", **dict(same, source=middle)),
                cdl.Device(f"{device.name}B", **dict(same, drain=middle))]
    count = fingers(point.value, widest)
    each = point.value / count
    if not on_grid(each):
        raise PointError(f"{point.name}: {count} fingers of {each:.4f} um are off the {GRID_UM} um grid")
    if count == 1:
        return [cdl.Device(device.name, **dict(same, w_um=each))]
    return [cdl.Device(f"{device.name}{chr(ord('A') + k)}", **dict(same, w_um=each)) for k in range(count)]


# SCHEMATIC

def device_line(device: cdl.Device) -> str:
    return (f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
            f"w={device.w_um:.2f}u l={device.l_um:.2f}u")


def reason(point: Point, widest: float) -> str:
    if point.knob == "width" and fingers(point.value, widest) > 1:
        return f"* header of {point.value:.2f} um as fingers in parallel: a PMOS diffusion of the row holds {widest} um"
    if point.knob == "stack":
        return "* two headers in series, each at the committed width"
    if point.knob == "oxide":
        return (f"* {THICK} header as fingers in parallel: the row's thick-oxide band holds "
                f"{thick_band_um()} um of diffusion")
    return f"* {point.label}"


def schematic(text: str, point: Point, sleep: str, output: str, source: str,
              minimums: dict | None = None, widest: float | None = None) -> str:
    """The committed CDL under the point's own name, with only the first stage's header changed."""
    subckt = cdl_from_text(text, point.base, source)
    device = header(subckt, sleep, output)
    widest = widest if widest is not None else widest_pmos_um()
    check(point, device, minimums if minimums is not None else kit_minimums(), widest)
    if point.knob is None:
        return text
    new = replacement(point, device, widest)
    taken = {d.name for d in subckt.devices} | {net for d in subckt.devices for net in (d.drain, d.source)}
    clash = [d.name for d in new if d.name != device.name and d.name in taken]
    if point.knob == "stack":
        clash += [d.source for d in new[:-1] if d.source in taken]
    if clash:
        raise PointError(f"{point.name}: the names {', '.join(clash)} are taken in {point.base}")

    lines = [f"* Header sweep point {point.name}, written by python3 -m thstudy.sweep from {source}.",
             "* Only the first stage's sleep header differs from the committed cell.", "*"]
    changed = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == point.base:
            line = line.replace(f" {point.base}", f" {point.name}", 1)
        elif words and words[0] == device.name:
            lines.append(reason(point, widest))
            lines += [device_line(d) for d in new]
            changed = True
            continue
        lines.append(line)
    if not changed:
        raise PointError(f"{source}: the header {device.name} is not on a line of its own")
    return "\n".join(lines) + "\n"


def cdl_from_text(text: str, cell: str, source: str) -> cdl.Subckt:
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{cell}.cdl"
        path.write_text(text)
        try:
            return cdl.read(path, cell)
        except cdl.CdlError as error:
            raise PointError(str(error).replace(str(path), source)) from None


# PLAN

def row_tokens(text: str) -> tuple[list[str], list[str]]:
    tokens = text.split()
    return tokens[0::2], tokens[1::2]


def row_text(slots: list[str], gates: list[str]) -> str:
    out = [slots[0]]
    for gate, slot in zip(gates, slots[1:]):
        out += [gate, slot]
    return " ".join(out)


def segment(point: Point, old: cdl.Device, new: list[cdl.Device], left: str, right: str):
    """Gates and inner slots that replace the header between its two slots, and the slot it ends on."""
    if point.knob in (None, "width") and len(new) == 1:
        return [new[0].name], [], right
    if point.knob == "length":
        return [old.name, old.name], [LONG], right
    if point.knob == "oxide":
        # thin diffusion and gates keep TGO.b and TGO.d from the ThickGateOx box: two empty columns a side
        gates, slots = [".", "."], ["-", left]
        for index, device in enumerate(new):
            gates += [device.name, device.name]
            slots += [LONG, right if index % 2 == 0 else left]
        return gates + [".", "."], slots + ["-"], "-"
    if point.knob == "stack":
        first, second = (new[0], new[1]) if left == old.drain else (new[1], new[0])
        return [first.name, second.name], [first.source if left == old.drain else first.drain], right
    if point.knob == "width":
        sides = [right if index % 2 == 0 else left for index in range(len(new))]
        return [device.name for device in new], sides[:-1], sides[-1]
    raise PointError(f"{point.name}: the {point.knob} knob has no drawn plan")


def derived_plan(text: str, point: Point, old: cdl.Device, new: list[cdl.Device]) -> str:
    """The committed plan with the header's column replaced, new columns taken from free ones where they exist."""
    lines = []
    rows = {}
    for line in text.splitlines():
        match = re.match(r'^(pmos|nmos)\s*=\s*"(.*)"\s*$', line)
        if match:
            rows[match.group(1)] = row_tokens(match.group(2))
    if set(rows) != {"pmos", "nmos"}:
        raise PointError(f"{point.base}: the plan has no pmos or nmos row")
    slots, gates = rows["pmos"]
    if gates.count(old.name) != 1:
        raise PointError(f"{point.base}: the header {old.name} stands {gates.count(old.name)} times in the pmos row")
    k = gates.index(old.name)
    left, right = slots[k], slots[k + 1]
    new_gates, inner, end = segment(point, old, new, left, right)
    extra = len(new_gates) - 1

    # after the header: keep its right slot for a device that shares it, else use free columns
    tail_slots, tail_gates = slots[k + 2:], gates[k + 1:]
    if end != right and tail_gates and tail_gates[0] != ".":
        new_gates.append(".")
        inner.append(end)
        end, extra = right, extra + 1
    free = 0
    while free < extra and free < len(tail_gates) and tail_gates[free] == "." and tail_slots[free] == "-":
        free += 1
    pmos_slots = slots[:k + 1] + inner + [end] + tail_slots[free:]
    pmos_gates = gates[:k] + new_gates + tail_gates[free:]
    added = extra - free

    n_slots, n_gates = rows["nmos"]
    if added:
        at = k + 1 if free == 0 else k + 1 + free
        keep_left = n_gates[at - 1] != "."
        keep_right = at < len(n_gates) and n_gates[at] != "."
        net = n_slots[at]
        fresh = ["-"] * (added + 1)
        fresh[0] = net if keep_left else "-"
        fresh[-1] = net if keep_right else "-"
        n_slots = n_slots[:at] + fresh + n_slots[at + 1:]
        n_gates = n_gates[:at] + ["."] * added + n_gates[at:]
    if len(n_gates) != len(pmos_gates):
        raise PointError(f"{point.name}: the rows of the derived plan differ in length")

    for line in text.splitlines():
        if line.startswith("cell"):
            line = f'cell = "{point.name}"'
        elif line.startswith("pmos"):
            line = f'pmos = "{row_text(pmos_slots, pmos_gates)}"'
        elif line.startswith("nmos"):
            line = f'nmos = "{row_text(n_slots, n_gates)}"'
        elif line.startswith("search"):
            line = f'search = "derived by python3 -m thstudy.sweep from the plan of {point.base}"'
        lines.append(line)
    return "\n".join(lines) + "\n"
