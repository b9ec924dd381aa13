from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thstudy.benches import netlist, setting
from thstudy.benches.setting import BenchError
from thstudy.characterise import corners as grid
from thstudy.characterise import logic, measure, run

EDGE_NS = 1.0            # SLEEP starts to fall
STOP_NS = 4.0
TIME_STEP_NS = 0.002
SLEW_NS = grid.SLEWS_NS[1]


@dataclass(frozen=True)
class Delays:
    inverted_ps: float   # SLEEP at half VDD to sn at half VDD, rising
    delayed_ps: float    # SLEEP at half VDD to sd at half VDD, falling


def deck(function: logic.Function, ports, header: Path, cell_netlist: Path, nets: tuple[str, str],
         load_pf: float) -> str:
    """A wake in NULL with the delay element's two nets brought out as ports."""
    inverted, delayed = nets
    ramp = SLEW_NS / (grid.SLEW_UPPER - grid.SLEW_LOWER)
    sleep = function.sleep
    lines = [
        f"* delay element of {function.cell}, SLEEP falling in NULL",
        f".include '{header}'",
        f".include '{cell_netlist}'",
        f".option {run.TIMING_OPTIONS}",
        f"Xdut {' '.join(ports)} {inverted} {delayed} {function.cell}",
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
        f"Cload {function.output} 0 {load_pf:.6g}p",
        f"V{sleep} {sleep} 0 PWL(0 {{vdd}} {EDGE_NS}n {{vdd}} {EDGE_NS + ramp:.6g}n 0)",
    ]
    lines += [f"V{name} {name} 0 0" for name in function.inputs]
    vectors = f"v({sleep}) v({inverted}) v({delayed})"
    lines += [f".save {vectors}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"tran {TIME_STEP_NS}n {STOP_NS}n", f"wrdata delay.txt {vectors}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(time, volts, level: float, rising: bool) -> float:
    time, volts = np.asarray(time), np.asarray(volts)
    above = volts >= level
    edges = np.flatnonzero(above[1:] != above[:-1]) + 1
    edges = [k for k in edges if above[k] == rising]
    if not edges:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V")
    k = edges[0]
    return float(np.interp(level, [volts[k - 1], volts[k]], [time[k - 1], time[k]]) if rising else
                 np.interp(level, [volts[k], volts[k - 1]], [time[k], time[k - 1]]))


def delays(time, sleep, inverted, delayed, vdd: float) -> Delays:
    half = vdd / 2
    start = crossing(time, sleep, half, False)
    return Delays((crossing(time, inverted, half, True) - start) * 1e12,
                  (crossing(time, delayed, half, False) - start) * 1e12)


def measure_delays(function: logic.Function, bench: setting.Setting, nets: tuple[str, str],
                   load_pf: float) -> Delays:
    """The delay element's two edges on a wake, in the cell's own netlist with its wiring."""
    text, cell = netlist.read_file(bench.netlist, function.cell)
    for net in nets:
        text = netlist.with_port(text, function.cell, net)
    copy = bench.folder / f"{function.cell}.ports.spice"
    copy.write_text(text)
    run.ngspice(bench.folder, deck(function, cell.ports, Path(bench.header).resolve(), copy.resolve(), nets,
                                   load_pf), "delay")
    names = [f"v({function.sleep})"] + [f"v({net})" for net in nets]
    wave = measure.read_wrdata(bench.folder / "delay.txt", names)
    return delays(wave["time"], *(wave[name] for name in names), bench.vdd)


# DRIVE OF A STACK

def stack_deck(header: Path, kind: str, width_um: float, count: int) -> str:
    """count devices in series, on, with the far end at half VDD; the current of the near supply."""
    model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
    supply, gate = ("VDD", "0") if kind == "p" else ("0", "VDD")
    nets = [supply] + [f"m{k}" for k in range(1, count)] + ["half"]
    bulk = "VDD" if kind == "p" else "0"
    lines = [f"* {count} {model} in series, on", f".include '{header}'",
             "Vvdd VDD 0 {vdd}", "Vhalf half 0 {vdd/2}"]
    lines += [f"X{k} {nets[k + 1]} {gate} {nets[k]} {bulk} {model} w={width_um:.6g}u l=0.13u pre_layout=0"
              for k in range(count)]
    source = "Vvdd" if kind == "p" else "Vhalf"
    lines += [".control", "op", f"print {source}#branch > current.txt", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def stack_current(corner: grid.Corner, kind: str, width_um: float, count: int, folder: Path) -> float:
    """The on current (A) of a stack of count devices with half VDD across it."""
    bench = setting.standalone(corner, folder / "none.spice", folder)
    run.ngspice(folder, stack_deck(Path(bench.header).resolve(), kind, width_um, count), "stack")
    text = (folder / "current.txt").read_text()
    try:
        value = float(text.split("=")[-1].split()[0])
    except (IndexError, ValueError):
        raise BenchError(f"{folder}: cannot read the stack current from '{text.strip()}'") from None
    if value == 0:
        raise BenchError(f"{folder}: no current through the stack")
    return abs(value)
