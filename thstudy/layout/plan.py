import tomllib
from dataclasses import dataclass
from pathlib import Path

from thstudy import cdl

RAILS = ("VDD", "VSS")


class PlanError(Exception):
    pass


@dataclass
class Slot:
    net: str | None          # None where the row has no diffusion; every other slot takes one contact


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

    @property
    def columns(self) -> int:
        return len(self.rows["n"][1])

    def gate_net(self, kind: str, index: int) -> str | None:
        name = self.rows[kind][1][index]
        return self.subckt.device(name).gate if name else None

    def width_um(self, kind: str, index: int) -> float:
        name = self.rows[kind][1][index]
        return self.subckt.device(name).w_um if name else 0.0


def parse_slot(token: str, where: str) -> Slot:
    if token == "-":
        return Slot(None)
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

    known = {"cell", "schematic", "pmos", "nmos", "search", "left", "right", "metal2", "retries"}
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
                metal2=bool(data.get("metal2", False)), retries=int(data.get("retries", 0)))
    check(plan, path)
    return plan


def check(plan: Plan, where) -> None:
    if len(plan.rows["n"][0]) != len(plan.rows["p"][0]):
        raise PlanError(f"{where}: the pmos and nmos rows have different numbers of columns")

    placed = []
    for kind, (slots, gates) in plan.rows.items():
        for index, name in enumerate(gates):
            if name is None:
                continue
            device = plan.subckt.device(name) if name in {d.name for d in plan.subckt.devices} else None
            if device is None:
                raise PlanError(f"{where}: {name} is not a device of {plan.cell}")
            if device.kind != kind:
                raise PlanError(f"{where}: {name} is placed in the wrong row")
            left, right = slots[index].net, slots[index + 1].net
            if {left, right} != {device.drain, device.source}:
                raise PlanError(f"{where}: {name} joins {device.drain} and {device.source}, "
                                f"but stands between {left} and {right}")
            placed.append(name)

    missing = sorted({d.name for d in plan.subckt.devices} - set(placed))
    doubled = sorted({name for name in placed if placed.count(name) > 1})
    if missing or doubled:
        raise PlanError(f"{where}: devices not placed {missing}, placed twice {doubled}")
