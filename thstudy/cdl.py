import re
from dataclasses import dataclass
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class CdlError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float

    @property
    def kind(self) -> str:
        return "p" if "pmos" in self.model else "n"


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    directions: dict
    devices: tuple[Device, ...]

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise CdlError(f"{self.name}: no device {name}")


def value(text: str, where: str) -> float:
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise CdlError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * UNITS[match.group(2)]


def value_um(text: str, where: str) -> float:
    return value(text, where) * 1e6


def joined_lines(text: str) -> list[tuple[int, str]]:
    """Lines with their continuations joined, each with the number of its first line.

    A '+' line continues the line before it. A '*+' line continues a '*.' statement such as *.PININFO,
    and is an ordinary comment after any other line.
    """
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        elif raw.startswith("*+") and lines and lines[-1][1].lstrip().startswith("*."):
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[2:])
        else:
            lines.append((number, raw))
    return lines


def pin_info(entries: list[tuple[str, str]], ports: tuple[str, ...], cell: str, path: Path) -> dict[str, str]:
    """Direction of every port, in the order of the *.PININFO entries (each with the place it was read)."""
    if not entries:
        raise CdlError(f"{path}: subcircuit {cell} has no *.PININFO line")

    directions = {}
    for where, entry in entries:
        name, _, letter = entry.rpartition(":")
        if not name or letter not in DIRECTIONS:
            raise CdlError(f"{where}: *.PININFO entry {entry} of {cell} must end in :I, :O or :B")
        if name in directions:
            raise CdlError(f"{where}: *.PININFO of {cell} lists pin {name} twice")
        directions[name] = DIRECTIONS[letter]

    missing = [port for port in ports if port not in directions]
    extra = [name for name in directions if name not in ports]
    if missing or extra:
        raise CdlError(f"{path}: *.PININFO of {cell} does not list exactly its ports "
                       f"(missing {', '.join(missing) or 'none'}, extra {', '.join(extra) or 'none'})")
    return directions


def read(path: str | Path, cell: str) -> Subckt:
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: no such CDL file")
    try:
        text = path.read_text()
    except OSError as error:
        raise CdlError(f"{path}: cannot read the CDL file ({error.strerror})") from None

    inside = False
    ports, entries, devices = (), [], []
    for number, line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            inside, ports = True, tuple(words[2:])
        elif not inside:
            continue
        elif head == ".ENDS":
            break
        elif head == "*.PININFO":
            entries += [(f"{path}:{number}", entry) for entry in words[1:]]
        elif head.startswith("*"):
            continue
        elif head.startswith("M"):
            if len(words) < 6:
                raise CdlError(f"{path}:{number}: a MOSFET needs four nodes and a model")
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if params.get("m", "1") != "1":
                raise CdlError(f"{path}:{number}: m= is not used in this library")
            where = f"{path}:{number}"
            devices.append(Device(words[0], words[1], words[2], words[3], words[4], words[5],
                                  value_um(params.get("w", ""), where), value_um(params.get("l", ""), where)))
        else:
            raise CdlError(f"{path}:{number}: cannot read '{line.strip()}'")

    if not inside:
        raise CdlError(f"{path}: no subcircuit {cell}")
    return Subckt(cell, ports, pin_info(entries, ports, cell, path), tuple(devices))


def spice(path: str | Path, cell: str) -> str:
    """The subcircuit as ngspice reads it, each device an instance of the kit's subcircuit.

    Every device takes pre_layout=0, as the extracted netlists do, and leaves its diffusion areas
    to the model. No wiring is added.
    """
    subckt = read(path, cell)
    lines = [f".subckt {cell} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"w={device.w_um:.6g}u l={device.l_um:.6g}u pre_layout=0")
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)
