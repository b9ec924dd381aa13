import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thstudy.characterise import corners


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Setting:
    corner: corners.Corner
    header: Path          # models, temperature and vdd
    netlist: Path         # the extracted subcircuits of the bench's cells
    folder: Path          # the bench's own run folder

    @property
    def vdd(self) -> float:
        return self.corner.vdd


def from_signoff() -> Setting:
    """The corner, files and folder that signoff hands a command bench."""
    names = ("CORNER", "HEADER", "NETLIST", "DIR", "VDD", "TEMP")
    given = {name: os.environ.get(f"SIGNOFF_{name}") for name in names}
    missing = [f"SIGNOFF_{name}" for name, value in given.items() if not value]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run under signoff")
    corner = corners.CORNERS.get(given["CORNER"])
    if corner is None:
        raise BenchError(f"no corner {given['CORNER']} among {', '.join(corners.CORNERS)}")
    try:
        vdd, temp = float(given["VDD"]), float(given["TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD '{given['VDD']}' or SIGNOFF_TEMP '{given['TEMP']}' is no number") from None
    if abs(vdd - corner.vdd) > 1e-6 or abs(temp - corner.temp) > 1e-6:
        raise BenchError(f"corner {corner.name} is {corner.vdd} V and {corner.temp} C, signoff gives {vdd} V and {temp} C")
    folder = Path(given["DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return Setting(corner, Path(given["HEADER"]), Path(given["NETLIST"]), folder)


def kit_header(corner: corners.Corner) -> str:
    """What signoff's header holds, for running a bench outside signoff (tests and hand checks)."""
    return "\n".join([
        f".lib '{corners.models()}' {corner.section}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        "",
    ])


def standalone(corner: corners.Corner, netlist: Path, folder: Path) -> Setting:
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit_header(corner))
    return Setting(corner, header, netlist, folder)


# WAVEFORM FIGURES

def peak(time, volts, start: float, stop: float) -> float:
    """Highest value between two times, the ends interpolated."""
    time, volts = np.asarray(time), np.asarray(volts)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise BenchError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = volts[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, volts)
    return float(max(inside.max(initial=-np.inf), ends.max()))
