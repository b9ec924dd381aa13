import argparse
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thstudy.benches import netlist
from thstudy.benches.setting import BenchError, Setting, from_signoff
from thstudy.characterise import logic, measure, run

SUPPLY, GROUND = "VDD", "VSS"
TERMINALS = ("d", "g", "s", "b")

# Both routes run with gmin and abstol far below the cell currents, because the defaults (1e-12)
# are of the order of a cell's leakage at 25 C.
OPTIONS = run.LEAKAGE_OPTIONS

# SUPPLY ROUTE TIMING (us)
STOP_US = 4.0
WINDOW_US = (2.0, 4.0)
TIME_STEP_US = 0.02
SETTLED_PCT = 1.0        # the two halves of the window must agree within this

# X must lie within this share of VDD of its expected rail
LEVEL_SHARE = 0.1

STATES = ("static_null", "sleep_asserted", "sleep_released")
PRINTED = re.compile(r"^(\S+) = (\S+)\s*$", re.MULTILINE)


@dataclass(frozen=True)
class State:
    name: str
    cell: str
    levels: dict          # every input pin, SLEEP included
    inputs: tuple         # data inputs
    sleep: str | None
    output: str
    expected: int         # level of X


@dataclass(frozen=True)
class Transistor:
    name: str
    nets: tuple           # drain, gate, source, bulk
    model: str
    parameters: tuple     # every instance parameter as written, "ad=0.1p" and so on


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    transistors: tuple


# STATES

def null_states(static: logic.Function, gated: logic.Function) -> list[State]:
    if not static.static:
        raise BenchError(f"{static.cell} has a sleep pin, a static cell was expected")
    if gated.static:
        raise BenchError(f"{gated.cell} has no sleep pin, a sleep-gated cell was expected")
    states = []
    for name, function, sleep in ((STATES[0], static, None), (STATES[1], gated, 1), (STATES[2], gated, 0)):
        levels = {pin: 0 for pin in function.inputs}
        if sleep is not None:
            levels[function.sleep] = sleep
        states.append(State(name, function.cell, levels, function.inputs, function.sleep, function.output,
                            function.settled(levels, 0)))
    return states


# EXTRACTED NETLIST

def read_cell(path: Path, name: str) -> Cell:
    """The cell's ports and its transistors with every instance parameter, because junction
    currents depend on ad, as, pd and ps."""
    try:
        _, read = netlist.read_file(path, name)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    for port in (SUPPLY, GROUND):
        if port not in read.ports:
            raise BenchError(f"{name} has no port {port}")
    transistors = tuple(Transistor(t.name, (t.drain, t.gate, t.source, t.bulk), t.model, read.parameters[t.name])
                        for t in read.transistors)
    return Cell(name, read.ports, transistors)


def node(net: str, cell: Cell) -> str:
    """The op's name of a net of the cell instance Xdut."""
    return net.lower() if net in cell.ports else f"xdut.{net.lower()}"


# SHARED DECK PARTS

def own_folder(parent: Path, *parts: str) -> Path:
    folder = parent.joinpath(*parts)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def cell_deck(title: str, setting: Setting, cell: Cell, state: State, control: list[str]) -> str:
    missing = [pin for pin in state.levels if pin not in cell.ports]
    if missing:
        raise BenchError(f"{cell.name} has no port {', '.join(missing)}")
    lines = [
        f"* {title}",
        f".include '{setting.header.resolve()}'",
        f".include '{setting.netlist.resolve()}'",
        f".option {OPTIONS}",
        f"Xdut {' '.join(cell.ports)} {cell.name}",
        f"Vvdd {SUPPLY} 0 {{vdd}}",
        f"Vvss {GROUND} 0 0",
    ]
    lines += [f"V{pin} {pin} 0 {{{level}*vdd}}" for pin, level in state.levels.items()]
    lines += [".control", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def printed(log: str, names: list[str]) -> dict:
    """Values that ngspice's print wrote as 'name = value', each exactly once."""
    found = {}
    for name, value in PRINTED.findall(log):
        found.setdefault(name.lower(), []).append(value)
    values = {}
    for name in names:
        texts = found.get(name.lower(), [])
        if len(texts) != 1:
            raise BenchError(f"'{name}' printed {len(texts)} times")
        try:
            values[name] = float(texts[0])
        except ValueError:
            raise BenchError(f"'{name} = {texts[0]}' is no number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"'{name} = {texts[0]}' is not finite")
    return values


def check_level(state: State, volts: float, vdd: float, where: str):
    if abs(volts - state.expected * vdd) > LEVEL_SHARE * vdd:
        raise BenchError(f"{state.name}: X at {volts:.4g} V {where}, expected {state.expected}")


# SUPPLY ROUTE

@dataclass(frozen=True)
class Supply:
    vdd_pa: float
    inputs_pa: float          # sum over the data inputs
    sleep_pa: float | None
    x_volts: float            # farthest from the expected rail over the window


def average(time, current, start: float, stop: float) -> float:
    return measure.integral(time, current, start, stop) / (stop - start)


def settled_average(time, current, start: float, stop: float, what: str) -> float:
    """Mean over the window, once both halves agree."""
    middle = (start + stop) / 2
    first, second = average(time, current, start, middle), average(time, current, middle, stop)
    if first <= 0 or second <= 0 or gap_pct(first, second) > SETTLED_PCT:
        raise BenchError(f"{what} has not settled: {first * 1e12:.4g} pA, then {second * 1e12:.4g} pA")
    return average(time, current, start, stop)


def supply_vectors(state: State) -> list[str]:
    return ["i(vvdd)"] + [f"i(v{pin.lower()})" for pin in state.levels] + [f"v({state.output.lower()})"]


def supply_route(setting: Setting, cell: Cell, state: State, folder: Path) -> Supply:
    # the transient starts from the op of the held state (no uic): a node between off devices
    # takes microseconds to charge at 25 C, so a cold start would read its charging current
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"tran {TIME_STEP_US}u {STOP_US}u", f"wrdata supply.txt {' '.join(supply_vectors(state))}"]
    deck = cell_deck(f"leakage supply route, {cell.name} {state.name}", setting, cell, state, control)
    run.ngspice(folder, deck, "supply")
    return read_supply(folder / "supply.txt", state, setting.vdd)


def read_supply(path: Path, state: State, vdd: float) -> Supply:
    try:
        wave = measure.read_wrdata(path, supply_vectors(state))
        time = wave["time"]
        start, stop = WINDOW_US[0] * 1e-6, WINDOW_US[1] * 1e-6
        if time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"{state.name}: the transient ends at {time[-1] * 1e6:.4g} us, before {STOP_US} us")
        supply = settled_average(time, -wave["i(vvdd)"], start, stop, f"{state.name} supply current") * 1e12
        drawn = {pin: average(time, -wave[f"i(v{pin.lower()})"], start, stop) * 1e12 for pin in state.levels}
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None

    x = wave[f"v({state.output.lower()})"][time >= start]
    far = float(x[np.argmax(np.abs(x - state.expected * vdd))])
    check_level(state, far, vdd, "in the transient")
    return Supply(supply, sum(drawn[pin] for pin in state.inputs), drawn[state.sleep] if state.sleep else None, far)


# DEVICE ROUTE

@dataclass(frozen=True)
class Devices:
    vdd_pa: float
    x_volts: float
    shares_pa: dict           # each transistor's current from the VDD net


def operating_point(setting: Setting, cell: Cell, state: State, folder: Path) -> dict:
    """Every net's voltage in the held state, read to full precision.

    An on device between VDD and an inner net carries the leakage with a drop of well under
    1 uV, so the voltages are printed with 16 digits.
    """
    nets = sorted({net for t in cell.transistors for net in t.nets} | {state.output})
    names = [f"v({node(net, cell)})" for net in nets]
    control = ["op", "option numdgt=15", f"print {' '.join(names)}"]
    deck = cell_deck(f"leakage operating point, {cell.name} {state.name}", setting, cell, state, control)
    log = run.ngspice(folder, deck, "op")
    values = printed(log, names)
    return {net: values[name] for net, name in zip(nets, names)}


def device_deck(title: str, setting: Setting, cell: Cell, volts: dict) -> str:
    lines = [f"* {title}", f".include '{setting.header.resolve()}'", f".option {OPTIONS}"]
    for k, transistor in enumerate(cell.transistors):
        nodes = [f"{terminal}_{k}" for terminal in TERMINALS]
        lines.append(f"X{k} {' '.join(nodes)} {transistor.model} {' '.join(transistor.parameters)}")
        lines += [f"V{n} {n} 0 {volts[net]:.15e}" for n, net in zip(nodes, transistor.nets)]
    currents = [f"i(v{terminal}_{k})" for k in range(len(cell.transistors)) for terminal in TERMINALS]
    lines += [".control", "op", "option numdgt=15", f"print {' '.join(currents)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def device_route(setting: Setting, cell: Cell, state: State, folder: Path) -> Devices:
    volts = operating_point(setting, cell, state, folder)
    check_level(state, volts[state.output], setting.vdd, "at the operating point")
    deck = device_deck(f"leakage device route, {cell.name} {state.name}", setting, cell, volts)
    names = [f"i(v{terminal}_{k})" for k in range(len(cell.transistors)) for terminal in TERMINALS]
    values = printed(run.ngspice(folder, deck, "devices"), names)

    # every terminal on the VDD net, so that a series stack counts once
    shares = {}
    for k, transistor in enumerate(cell.transistors):
        tied = [terminal for terminal, net in zip(TERMINALS, transistor.nets) if net == SUPPLY]
        shares[transistor.name] = -sum(values[f"i(v{terminal}_{k})"] for terminal in tied) * 1e12
    (folder / "shares.txt").write_text("".join(f"{name} {pa:.6g} pA\n" for name, pa in shares.items()))
    return Devices(sum(shares.values()), volts[state.output], shares)


# FIGURES

def positive(value: float | None, what: str) -> float:
    if value is None or not math.isfinite(value) or value <= 0:
        raise BenchError(f"{what} is {value}, a positive number was expected")
    return value


def gap_pct(a: float | None, b: float | None) -> float:
    """Gap between two routes' figures, over the smaller."""
    a, b = positive(a, "the first figure of a gap"), positive(b, "the second figure of a gap")
    return abs(a - b) / min(a, b) * 100


def figures(supply: dict, devices: dict) -> dict:
    for name in STATES:
        if name not in supply or name not in devices:
            raise BenchError(f"state {name} was not measured by both routes")
    out = {}
    for name in STATES:
        out[f"{name}_supply_pa"] = supply[name].vdd_pa
        out[f"{name}_device_pa"] = devices[name].vdd_pa
        out[f"route_gap_pct_{name}"] = gap_pct(supply[name].vdd_pa, devices[name].vdd_pa)
    out[f"{STATES[0]}_inputs_pa"] = supply[STATES[0]].inputs_pa
    for name in STATES[1:]:
        if supply[name].sleep_pa is None:
            raise BenchError(f"{name} has no SLEEP current")
        out[f"{name}_inputs_pa"] = supply[name].inputs_pa
        out[f"{name}_sleep_pa"] = supply[name].sleep_pa
    for ratio, gated in (("asleep", STATES[1]), ("awake", STATES[2])):
        for route, values in (("supply", supply), ("device", devices)):
            static = positive(values[STATES[0]].vdd_pa, f"{STATES[0]} by the {route} route")
            out[f"ratio_{ratio}_{route}"] = static / positive(values[gated].vdd_pa, f"{gated} by the {route} route")
    out["ratio_gap_pct"] = max(gap_pct(out["ratio_asleep_supply"], out["ratio_asleep_device"]),
                               gap_pct(out["ratio_awake_supply"], out["ratio_awake_device"]))
    return out


def figure_lines(results: dict) -> list[str]:
    return [f"{name} = {value:.6g}" for name, value in results.items()]


def measure_states(setting: Setting, cells: dict, states: list[State]) -> tuple[dict, dict]:
    if [state.name for state in states] != list(STATES):
        raise BenchError(f"states {[state.name for state in states]}, expected exactly {list(STATES)}")
    supply, devices = {}, {}
    for state in states:
        cell = cells[state.cell]
        supply[state.name] = supply_route(setting, cell, state, own_folder(setting.folder, state.name, "supply"))
        devices[state.name] = device_route(setting, cell, state, own_folder(setting.folder, state.name, "devices"))
    return supply, devices


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="leakage", description="NULL leakage of a static cell and its sleep-gated twin, by two routes")
    parser.add_argument("static")
    parser.add_argument("gated")
    args = parser.parse_args(argv)

    try:
        setting = from_signoff()
        functions = [logic.load(Path("cells") / name) for name in (args.static, args.gated)]
        states = null_states(*functions)
        cells = {name: read_cell(setting.netlist, name) for name in (args.static, args.gated)}
        supply, devices = measure_states(setting, cells, states)
        results = figures(supply, devices)
    except (BenchError, netlist.NetlistError, logic.LogicError, measure.MeasureError, run.SimulationError,
            ValueError) as error:
        print(f"leakage {args.static} {args.gated}: {error}", file=sys.stderr)
        return 1

    for state in states:
        print(f"{state.name}: {state.cell}, X at {supply[state.name].x_volts * 1e3:.3f} mV in the transient "
              f"and {devices[state.name].x_volts * 1e3:.3f} mV at the operating point")
    for line in figure_lines(results):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
