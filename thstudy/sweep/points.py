import dataclasses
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
LEAST_CONTACTED_PMOS_UM = 0.32    # narrowest PMOS whose diffusion takes a contact on the row grid
LATE_NMOS_UM = 0.30               # narrowest contacted NMOS, as the committed sleep devices
LATE_LENGTH_UM = 0.13
# The thick-oxide study point keeps the width it was first drawn at, two 0.40 um fingers, because
# the redrawn cells' 0.50 um header would split into fingers under the least hv width.
THICK_WIDTH_UM = 0.80


class PointError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    base: str                    # committed cell the point is written from
    knob: str | None             # header knob, None for the committed header
    value: float | None = None
    output: float | None = None  # output pull-up width (um), None for the committed one
    late: bool = False           # output stage woken late by an in-cell delay

    @property
    def header_name(self) -> str:
        if self.knob is None:
            return self.base
        if self.knob == "stack":
            return f"{self.base}_st{int(self.value)}"
        if self.knob == "oxide":
            return f"{self.base}_hv"
        letter = {"width": "w", "length": "l"}[self.knob]
        return f"{self.base}_{letter}{self.value:.2f}".replace(".", "p")

    @property
    def name(self) -> str:
        name = self.header_name
        if self.output is not None:
            name += f"_o{self.output:.2f}".replace(".", "p")
        return name + ("_late" if self.late else "")

    @property
    def committed(self) -> bool:
        return self.knob is None and self.output is None and not self.late

    @property
    def header_label(self) -> str:
        if self.knob is None:
            return "committed"
        if self.knob == "stack":
            return f"{int(self.value)} headers in series"
        if self.knob == "oxide":
            return f"{THICK} header, L {self.value:.2f} um"
        return f"header {self.knob} {self.value:.2f} um"

    @property
    def label(self) -> str:
        parts = [] if self.knob is None and not self.committed else [self.header_label]
        if self.output is not None:
            parts.append(f"output pull-up {self.output:.2f} um")
        if self.late:
            parts.append("woken late")
        return ", ".join(parts)


NAME = re.compile(r"^(?P<base>[a-z0-9]+_\d+)(?:_(?P<letter>[wl])(?P<value>\d+p\d\d)|_st(?P<stack>\d)|(?P<hv>_hv))?"
                  r"(?:_o(?P<output>\d+p\d\d))?(?P<late>_late)?$")


def parse(name: str, header_length: float = 0.4) -> Point:
    """The point a sweep name stands for; a thick-oxide header takes the kit's least hv length."""
    match = NAME.match(name)
    if not match:
        raise PointError(f"'{name}' is not the name of a sweep point")
    number = lambda text: float(text.replace("p", "."))
    knob, value = None, None
    if match["letter"]:
        knob, value = {"w": "width", "l": "length"}[match["letter"]], number(match["value"])
    elif match["stack"]:
        knob, value = "stack", float(match["stack"])
    elif match["hv"]:
        knob, value = "oxide", header_length
    output = number(match["output"]) if match["output"] else None
    point = Point(match["base"], knob, value, output, bool(match["late"]))
    if point.name != name:
        raise PointError(f"'{name}' is not the name of a sweep point (it reads as {point.name})")
    return point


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
    width = point.value if point.knob == "width" else THICK_WIDTH_UM if point.knob == "oxide" else device.w_um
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
        count = fingers(THICK_WIDTH_UM, thick_band_um())
        thick = dict(same, model=THICK, l_um=point.value, w_um=THICK_WIDTH_UM / count)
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
    """The committed CDL under the point's own name, with only the swept devices changed."""
    subckt = cdl_from_text(text, point.base, source)
    device = header(subckt, sleep, output)
    widest = widest if widest is not None else widest_pmos_um()
    minimums = minimums if minimums is not None else kit_minimums()
    check(point, device, minimums, widest)
    if point.committed:
        return text
    new = replacement(point, device, widest)
    taken = {d.name for d in subckt.devices} | {net for d in subckt.devices for net in (d.drain, d.source)}
    clash = [d.name for d in new if d.name != device.name and d.name in taken]
    if point.knob == "stack":
        clash += [d.source for d in new[:-1] if d.source in taken]
    if clash:
        raise PointError(f"{point.name}: the names {', '.join(clash)} are taken in {point.base}")

    stage = output_stage(subckt, sleep, output)
    check_output(point, stage, minimums)
    replaced, after = {}, {}
    if point.output is not None or point.late:
        pullup, added = new_stage(point, subckt, stage, sleep, output)
        order = [words[0] for words in (line.split() for line in text.splitlines()) if words]
        replaced = {d.name: [] for d in stage.pullup}
        replaced[min((d.name for d in stage.pullup), key=order.index)] = pullup
        after = {max((d.name for d in stage.pullup + stage.pulldown), key=order.index): added}

    lines = [f"* Sweep point {point.name}, written by python3 -m thstudy.sweep from {source}.",
             f"* Only the swept devices differ from the committed cell: {point.label}.", "*"]
    changed = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == point.base:
            line = line.replace(f" {point.base}", f" {point.name}", 1)
        elif words and words[0] == device.name and point.knob is not None:
            lines.append(reason(point, widest))
            lines += [device_line(d) for d in new]
            changed = True
            continue
        elif words and words[0] in replaced:
            if replaced[words[0]]:
                # the committed cell's reasons for its own pull-up no longer hold
                while lines[-1].startswith("*") and not lines[-1].startswith("* output stage"):
                    lines.pop()
            lines += replaced[words[0]]
            lines += after.get(words[0], [])
            continue
        lines.append(line)
        lines += after.get(words[0] if words else None, [])
    if point.knob is not None and not changed:
        raise PointError(f"{source}: the header {device.name} is not on a line of its own")
    return "\n".join(lines) + "\n"


# OUTPUT STAGE

@dataclass(frozen=True)
class Stage:
    pullup: tuple            # PMOS from X to VDD, X side first
    pulldown: tuple          # NMOS on X
    storage: str             # the first stage's node that drives the stage


def output_stage(subckt: cdl.Subckt, sleep: str, output: str) -> Stage:
    """The NOR of the storage node and SLEEP that drives X: a PMOS chain from X to VDD and NMOS on X."""
    chain, net = [], output
    pmos = [d for d in subckt.devices if d.kind == "p"]
    while net != "VDD":
        found = [d for d in pmos if net in (d.drain, d.source) and d not in chain and d.gate != output]
        if len(found) != 1:
            names = ", ".join(d.name for d in found) or "none"
            raise PointError(f"{subckt.name}: one pull-up device expected on {net}, found {names}")
        device = found[0]
        chain.append(device)
        net = device.source if device.drain == net else device.drain
        if len(chain) > 3:
            raise PointError(f"{subckt.name}: the output pull-up has more than three devices")
    pulldown = tuple(d for d in subckt.devices if d.kind == "n" and output in (d.drain, d.source))
    gates = {d.gate for d in chain} - {sleep}
    if len(gates) != 1 or {d.gate for d in pulldown} - {sleep} != gates:
        raise PointError(f"{subckt.name}: the output stage is not a NOR of one node and {sleep}")
    return Stage(tuple(chain), pulldown, gates.pop())


def stage_middle(stage: Stage, output: str) -> str:
    """The net between the committed pull-up's two devices, which the late-woken stage keeps next to X."""
    found = {net for d in stage.pullup for net in (d.drain, d.source)} - {output, "VDD"}
    if len(found) != 1:
        raise PointError(f"the output pull-up has inner nets {', '.join(sorted(found)) or 'none'}, not one")
    return found.pop()


def check_output(point: Point, stage: Stage, minimums: dict) -> None:
    if point.output is None:
        return
    least = minimums[THIN][0]
    if not math.isfinite(point.output) or not on_grid(point.output):
        raise PointError(f"{point.base}: output pull-up '{point.output}' is not on the {GRID_UM} um grid")
    if point.output < max(least, LEAST_CONTACTED_PMOS_UM) - 1e-9:
        raise PointError(f"{point.name}: output pull-up {point.output:.3f} um is under the least contacted "
                         f"{LEAST_CONTACTED_PMOS_UM:.2f} um PMOS of the row")
    if point.output > widest_pmos_um() + 1e-9:
        raise PointError(f"{point.name}: output pull-up {point.output:.3f} um is wider than a PMOS diffusion "
                         f"of the row")


def next_name(subckt: cdl.Subckt, prefix: str, count: int) -> list[str]:
    numbers = [int(d.name[len(prefix):]) for d in subckt.devices
               if d.name.startswith(prefix) and d.name[len(prefix):].isdigit()]
    start = max(numbers, default=-1) + 1
    return [f"{prefix}{start + k}" for k in range(count)]


def late_names(subckt: cdl.Subckt) -> dict:
    """Names of the devices that a late-woken stage adds, by role."""
    p = next_name(subckt, "MP", 4)
    n = next_name(subckt, "MN", 4)
    return {"pull_delayed": p[0], "lift_outer": p[1], "lift_inner": p[2], "delayed_up": p[3],
            "hold_delayed": n[0], "sink_inverted": n[1], "drop_outer": n[2], "drop_inner": n[3]}


LATE_NETS = ("nd", "sn", "snp", "sd", "sdn")


def new_stage(point: Point, subckt: cdl.Subckt, stage: Stage, sleep: str, output: str) -> tuple[list, list]:
    """Lines of the output pull-up at the point's width, and the lines a late-woken stage adds."""
    width = point.output if point.output is not None else stage.pullup[0].w_um
    if not point.late:
        lines = [f"* output pull-up of {width:.2f} um"]
        return lines + [device_line(dataclasses.replace(d, w_um=width)) for d in stage.pullup], []

    taken = {net for d in subckt.devices for net in (d.drain, d.gate, d.source)}
    clash = [net for net in LATE_NETS if net in taken]
    if clash:
        raise PointError(f"{point.name}: the nets {', '.join(clash)} are taken in {point.base}")
    if len(stage.pullup) != 2:
        raise PointError(f"{point.name}: the late-woken stage is written from a pull-up of two devices")
    on_storage = next(d for d in stage.pullup if d.gate == stage.storage)
    on_sleep = next(d for d in stage.pullup if d.gate == sleep)
    middle = stage_middle(stage, output)
    names = late_names(subckt)
    bulk, model = on_storage.bulk, on_storage.model
    nmos = next(d for d in subckt.devices if d.kind == "n")

    def pmos(name, drain, gate, source, w):
        return device_line(cdl.Device(name, drain, gate, source, bulk, model, w, LATE_LENGTH_UM))

    def nmos_line(name, drain, gate, source, w):
        return device_line(cdl.Device(name, drain, gate, source, nmos.bulk, nmos.model, w, LATE_LENGTH_UM))

    pullup = [
        "* output stage woken late: X = NOR(xb, SLEEP, sd), where sd is SLEEP delayed by two inverters",
        "* inside the cell. SLEEP holds the stage off on entry, so only its fall reaches the stage late.",
        "* The xb device sits next to X, so nv and nd charge while xb recovers and never dump into X.",
        pmos(on_storage.name, output, stage.storage, middle, width),
        pmos(on_sleep.name, middle, sleep, "nd", width),
        pmos(names["pull_delayed"], "nd", "sd", "VDD", width),
    ]
    added = [
        nmos_line(names["hold_delayed"], output, "sd", "VSS", LATE_NMOS_UM),
        "* delay element: sn = not SLEEP, sd = not sn. The devices that move on the wake edge, the PMOS",
        "* that lift sn and the NMOS that drop sd, are stacks of two: asleep each stack is off with the",
        "* whole supply across it, and two in series leak less than one, and the stacks lengthen the",
        "* wake delay. The devices of the entry edge are single, because SLEEP covers that edge.",
        "* Every device is the row's least contacted width.",
        pmos(names["lift_outer"], "snp", sleep, "VDD", LEAST_CONTACTED_PMOS_UM),
        pmos(names["lift_inner"], "sn", sleep, "snp", LEAST_CONTACTED_PMOS_UM),
        nmos_line(names["sink_inverted"], "sn", sleep, "VSS", LATE_NMOS_UM),
        pmos(names["delayed_up"], "sd", "sn", "VDD", LEAST_CONTACTED_PMOS_UM),
        nmos_line(names["drop_outer"], "sd", "sn", "sdn", LATE_NMOS_UM),
        nmos_line(names["drop_inner"], "sdn", "sn", "VSS", LATE_NMOS_UM),
    ]
    return pullup, added


def delay_element(subckt: cdl.Subckt, sleep: str, output: str) -> dict:
    """The delayed SLEEP of a late-woken stage and the two inverters that make it from SLEEP."""
    stage_gates = {d.gate for d in subckt.devices if output in (d.drain, d.source)}
    inner = {net for net in stage_gates if net not in subckt.ports}
    storage = {d.gate for d in subckt.devices if output in (d.drain, d.source)
               for other in subckt.devices if d.gate in (other.drain, other.source)
               and other.gate in set(subckt.ports) - {sleep, output, "VDD", "VSS"}}
    delayed = sorted(inner - storage)
    if len(delayed) != 1:
        raise PointError(f"{subckt.name}: one delayed SLEEP expected on the output stage, found "
                         f"{', '.join(delayed) or 'none'}")

    def inverter(net, gate):
        kinds = {d.kind for d in subckt.devices if net in (d.drain, d.source) and d.gate == gate}
        return kinds == {"p", "n"}

    sd = delayed[0]
    drivers = {d.gate for d in subckt.devices if sd in (d.drain, d.source)} - {output}
    inverted = [net for net in drivers if net not in subckt.ports and inverter(sd, net) and inverter(net, sleep)]
    if len(inverted) != 1:
        raise PointError(f"{subckt.name}: {sd} on the output stage is not SLEEP through two inverters")
    # the inverters' devices, with the inner nodes of their stacks
    candidates = [d for d in subckt.devices if d.gate in (sleep, inverted[0])]
    touching = {}
    for d in subckt.devices:
        for net in {d.drain, d.source}:
            touching.setdefault(net, set()).add(d.name)
    names = {d.name for d in candidates}
    ends = {sd, inverted[0], "VDD", "VSS"}
    devices = sorted(d.name for d in candidates
                     if all(net in ends or touching[net] <= names for net in (d.drain, d.source)))
    return {"delayed": sd, "inverted": inverted[0], "devices": devices}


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


def plan_rows(text: str, point: Point) -> dict:
    rows = {}
    for line in text.splitlines():
        match = re.match(r'^(pmos|nmos)\s*=\s*"(.*)"\s*$', line)
        if match:
            rows[match.group(1)] = row_tokens(match.group(2))
    if set(rows) != {"pmos", "nmos"}:
        raise PointError(f"{point.base}: the plan has no pmos or nmos row")
    return rows


def derived_plan(text: str, point: Point, old: cdl.Device, new: list[cdl.Device]) -> str:
    """The committed plan with the header's column replaced, new columns taken from free ones where they exist."""
    rows = plan_rows(text, point)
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

    return rewritten(text, point, pmos=row_text(pmos_slots, pmos_gates), nmos=row_text(n_slots, n_gates))


def rewritten(text: str, point: Point, **values) -> str:
    """The plan under the point's name, marked as derived, with the given keys set."""
    values = dict(values, cell=point.name, search=f"derived by python3 -m thstudy.sweep from the plan of {point.base}")
    lines, seen = [], set()
    for line in text.splitlines():
        key = line.split("=")[0].strip()
        if key in values:
            value = values[key]
            line = f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {str(value).lower()}"
            seen.add(key)
        lines.append(line)
    lines += [f"{key} = {str(value).lower()}" for key, value in values.items()
              if key not in seen and not isinstance(value, str)]
    return "\n".join(lines) + "\n"


def late_plan(text: str, point: Point, stage: Stage, names: dict, sleep: str, output: str) -> str:
    """The plan with the delay element and the late-woken stage in place of the output stage at its left end.

    Metal2 jumpers are allowed, because the delay element's SLEEP and sn cross the stage's nets.
    """
    rows = plan_rows(text, point)
    (p_slots, p_gates), (n_slots, n_gates) = rows["pmos"], rows["nmos"]
    pull = {d.name for d in stage.pullup}
    down = {d.name for d in stage.pulldown}
    if p_slots[0] != output or set(p_gates[:2]) != pull or n_slots[0] != output or set(n_gates[:2]) != down:
        raise PointError(f"{point.name}: the plan does not start with the output stage")
    if p_slots[2] != "VDD" and p_gates[2] != ".":
        raise PointError(f"{point.name}: the pull-up's third slot {p_slots[2]} is shared, but is not VDD")
    if n_slots[2] != "VSS" and n_gates[2] != ".":
        raise PointError(f"{point.name}: the pull-down's third slot {n_slots[2]} is shared, but is not VSS")

    def by_gate(devices, gate):
        return next(d.name for d in devices if d.gate == gate)

    p_new = ["sd", names["delayed_up"], "VDD", names["lift_outer"], "snp", names["lift_inner"], "sn", ".",
             output, by_gate(stage.pullup, stage.storage), stage_middle(stage, output),
             by_gate(stage.pullup, sleep), "nd", names["pull_delayed"], "VDD"]
    n_new = ["sd", names["drop_outer"], "sdn", names["drop_inner"], "VSS", names["sink_inverted"], "sn", ".",
             output, by_gate(stage.pulldown, stage.storage), "VSS", by_gate(stage.pulldown, sleep), output,
             names["hold_delayed"], "VSS"]
    pmos = " ".join(p_new) + " " + row_text(p_slots[2:], p_gates[2:]).split(" ", 1)[1]
    nmos = " ".join(n_new) + " " + row_text(n_slots[2:], n_gates[2:]).split(" ", 1)[1]

    return rewritten(text, point, pmos=pmos, nmos=nmos, metal2=True)
