import re
from dataclasses import dataclass
from pathlib import Path

from thstudy import cdl

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    transistors: tuple[cdl.Device, ...]
    capacitors: tuple[tuple[str, str, float], ...]
    parameters: dict          # each transistor's instance parameters as written, "ad=0.1p" and so on


def transistor(words: list[str], where: str) -> cdl.Device:
    if not all("=" in word for word in words[6:]):
        raise NetlistError(f"{where}: cannot read the parameters of {words[0]}")
    params = dict(word.lower().split("=", 1) for word in words[6:])
    return cdl.Device(words[0], *words[1:6], cdl.value_um(params.get("w", ""), where),
                      cdl.value_um(params.get("l", ""), where))


def read(text: str, cell: str, where: str = "netlist") -> Cell:
    """The cell's subcircuit in an extracted netlist: transistors and coupling capacitors only."""
    try:
        return subcircuit(text, cell, where)
    except cdl.CdlError as error:
        raise NetlistError(str(error)) from None


def subcircuit(text: str, cell: str, where: str) -> Cell:
    inside, ports = False, ()
    transistors, capacitors, parameters = [], [], {}
    for number, line in cdl.joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        place = f"{where}:{number}"
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            if inside or transistors:
                raise NetlistError(f"{place}: a second subcircuit {cell}")
            inside, ports = True, tuple(words[2:])
        elif not inside:
            continue
        elif head == ".ends":
            inside = False
            break
        elif head.startswith("x") and len(words) >= 6 and MOS.match(words[5]):
            transistors.append(transistor(words, place))
            parameters[words[0]] = tuple(words[6:])
        elif head.startswith("c") and len(words) == 4:
            capacitors.append((words[1], words[2], cdl.value(words[3], place)))
        else:
            raise NetlistError(f"{place}: cannot read '{line.strip()}'")
    if not ports:
        raise NetlistError(f"{where}: no subcircuit {cell}")
    if inside:
        raise NetlistError(f"{where}: subcircuit {cell} has no .ends")
    if not transistors:
        raise NetlistError(f"{where}: subcircuit {cell} has no transistor")
    return Cell(cell, ports, tuple(transistors), tuple(capacitors), parameters)


def storage_net(cell: Cell, output: str, inputs: tuple[str, ...]) -> str:
    """The one net other than a port that gates a device on the output and is the drain or source
    of a device gated by a data input.

    Net names are not kept when a layout fault is extracted, so the node is found by structure. The
    data input test leaves out the gates that SLEEP drives through a delay inside the cell.
    """
    ports = set(cell.ports)
    if output not in ports:
        raise NetlistError(f"{cell.name}: {output} is no port")
    if not inputs:
        raise NetlistError(f"{cell.name}: no data input given")
    missing = [name for name in inputs if name not in ports]
    if missing:
        raise NetlistError(f"{cell.name}: data input {', '.join(missing)} is no port")

    stage = {t.gate for t in cell.transistors if output in (t.drain, t.source)} - ports
    networks = {net for t in cell.transistors if t.gate in inputs for net in (t.drain, t.source)}
    inner = sorted(stage & networks)
    if len(inner) != 1:
        found = ", ".join(inner) if inner else "none"
        raise NetlistError(f"{cell.name}: one storage net expected on the gates of the output stage and on a "
                           f"device gated by {', '.join(inputs)}, found {found}")
    return inner[0]


def with_port(text: str, cell: str, net: str) -> str:
    """The netlist with net added as the last port of the cell, for a source outside it."""
    out, done = [], False
    for _, line in cdl.joined_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            if net in words[2:]:
                raise NetlistError(f"{cell}: {net} is a port already")
            line, done = f"{line.rstrip()} {net}", True
        out.append(line)
    if not done:
        raise NetlistError(f"no subcircuit {cell}")
    return "\n".join(out) + "\n"


def read_file(path: str | Path, cell: str) -> tuple[str, Cell]:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    text = path.read_text()
    return text, read(text, cell, str(path))
