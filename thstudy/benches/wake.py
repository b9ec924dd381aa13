import argparse
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from thstudy.benches import netlist, setting
from thstudy.benches.setting import BenchError
from thstudy.characterise import corners as grid
from thstudy.characterise import logic, measure, run

# TIMING OF ONE RUN (ns)
HOLD_NS = 2.0            # in the input state before the SLEEP edge
TAIL_NS = 5.0            # end of the SLEEP ramp to the end of the run
MAX_STEP_NS = 0.005      # peaks within 0.001 VDD of a 1 ps step

# X must start below START_LOW and end below END_LOW (fractions of VDD). The end bound is that
# of measure.settled, and X ends at the rail when it has settled, because the set function is false.
START_LOW = 0.1
END_LOW = 0.02

# SLEEP edges: a wake falls and a sleep entry rises
WAKE = "fall"
ENTRY = "rise"

LIBRARY = ("th22_1", "th23_1", "th22m_1", "th23m_1")
WIRED_RECEIVER = ("th22_1", "A")
BLOCK = Path("build/blocks/central")


# STATES AND POINTS

@dataclass(frozen=True)
class Point:
    state: tuple[int, ...]       # input levels in the order of Function.inputs
    slew_ns: float

    @property
    def ramp_ns(self) -> float:
        return self.slew_ns / (grid.SLEW_UPPER - grid.SLEW_LOWER)

    @property
    def stop_ns(self) -> float:
        return HOLD_NS + self.ramp_ns + TAIL_NS


@dataclass(frozen=True)
class Reading:
    peak: float                  # highest X over VDD from the start of the SLEEP edge to the end
    before: float                # highest X over VDD before the edge, asleep for a wake, awake for an entry


def false_states(function: logic.Function) -> list[tuple[int, ...]]:
    """Every input state whose set function is false, the states a stage can wake in."""
    if not function.sleep:
        raise BenchError(f"{function.cell} has no sleep pin")
    states = []
    for levels in itertools.product((0, 1), repeat=len(function.inputs)):
        if not function.set_true(dict(zip(function.inputs, levels))):
            states.append(levels)
    return states


def entry_states(function: logic.Function) -> list[tuple[int, ...]]:
    """Every input state in which X is low before SLEEP rises. Awake, X is the set function."""
    return false_states(function)


def points(function: logic.Function, slews_ns=grid.SLEWS_NS) -> list[Point]:
    return [Point(state, slew) for state in false_states(function) for slew in slews_ns]


def entry_points(function: logic.Function, slews_ns=grid.SLEWS_NS) -> list[Point]:
    return [Point(state, slew) for state in entry_states(function) for slew in slews_ns]


def state_label(function: logic.Function, state: tuple[int, ...]) -> str:
    return " ".join(f"{name}={level}" for name, level in zip(function.inputs, state))


# DECK

def sleep_source(sleep: str, edge: str) -> str:
    if edge == WAKE:
        return f"V{sleep} {sleep} 0 PWL(0 {{vdd}} {{hold}} {{vdd}} {{hold+ramp}} 0)"
    if edge == ENTRY:
        return f"V{sleep} {sleep} 0 PWL(0 0 {{hold}} 0 {{hold+ramp}} {{vdd}})"
    raise BenchError(f"no SLEEP edge '{edge}', only {WAKE} or {ENTRY}")


def deck(function: logic.Function, ports, header: Path, cell_netlist: Path, load_pf: float,
         runs: list[Point], edge: str = WAKE) -> str:
    """One process for every point at one load and edge: each point alters the input levels and the ramp."""
    sleep = function.sleep
    title = "wake" if edge == WAKE else "sleep-entry"
    lines = [
        f"* {title} bench of {function.cell}, {load_pf * 1e3:.4g} fF on {function.output}",
        f".include '{header}'",
        f".include '{cell_netlist}'",
        f".option {run.TIMING_OPTIONS}",
        f".param hold={HOLD_NS}n ramp=1n",
    ]
    lines.append(".param " + " ".join(f"level_{name}=0" for name in function.inputs))
    lines += [
        f"Xdut {' '.join(ports)} {function.cell}",
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
        f"Cload {function.output} 0 {load_pf:.6g}p",
        sleep_source(sleep, edge),
    ]
    lines += [f"V{name} {name} 0 {{level_{name}*vdd}}" for name in function.inputs]
    vectors = f"v({function.output}) v({sleep})"
    lines += [f".save {vectors}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for index, point in enumerate(runs):
        lines += [f"alterparam level_{name}={level}" for name, level in zip(function.inputs, point.state)]
        lines += [
            f"alterparam ramp={point.ramp_ns:.6g}n",
            "reset",
            f"tran {MAX_STEP_NS}n {point.stop_ns:.6g}n",
            f"wrdata point{index}.txt {vectors}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ONE RUN

def window(time, point: Point) -> tuple[float, float]:
    """Start of the SLEEP edge and end of the run, in seconds."""
    stop = point.stop_ns * 1e-9

    # ngspice may stop a rounding short of the requested end
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the waveform ends at {time[-1] * 1e9:.4g} ns, before {point.stop_ns:.4g} ns")
    return HOLD_NS * 1e-9, min(stop, float(time[-1]))


def peak_fraction(time, output, vdd: float, point: Point) -> float:
    """Highest X over VDD from the start of the SLEEP edge to the end of the run."""
    edge, stop = window(np.asarray(time), point)
    return setting.peak(time, output, edge, stop) / vdd


def before_fraction(time, output, vdd: float, point: Point) -> float:
    """Highest X over VDD before the SLEEP edge."""
    edge, _ = window(np.asarray(time), point)
    return setting.peak(time, output, float(time[0]), edge) / vdd


def reading(time, output, sleep, vdd: float, point: Point, edge: str = WAKE) -> Reading:
    time, output, sleep = (np.asarray(values, dtype=float) for values in (time, output, sleep))
    window(time, point)
    if edge not in (WAKE, ENTRY):
        raise BenchError(f"no SLEEP edge '{edge}', only {WAKE} or {ENTRY}")
    high, low = (sleep[0], sleep[-1]) if edge == WAKE else (sleep[-1], sleep[0])
    if high < (1 - START_LOW) * vdd or low > START_LOW * vdd:
        span = "VDD to 0" if edge == WAKE else "0 to VDD"
        raise BenchError(f"SLEEP goes from {sleep[0]:.3g} V to {sleep[-1]:.3g} V, not from {span}")
    if output[0] > START_LOW * vdd:
        raise BenchError(f"X starts at {output[0]:.3g} V, not low")
    if output[-1] > END_LOW * vdd:
        raise BenchError(f"X ends at {output[-1]:.3g} V and has not settled low")
    return Reading(peak_fraction(time, output, vdd, point), before_fraction(time, output, vdd, point))


def read_point(path: Path, function: logic.Function, vdd: float, point: Point, edge: str = WAKE) -> Reading:
    columns = [f"v({function.output})", f"v({function.sleep})"]
    wave = measure.read_wrdata(path, columns)
    try:
        return reading(wave["time"], wave[columns[0]], wave[columns[1]], vdd, point, edge)
    except BenchError as error:
        raise BenchError(f"{path} ({point.slew_ns} ns slew): {error}") from None


def run_edge(folder: Path, function: logic.Function, bench: setting.Setting, load_pf: float,
             runs: list[Point], edge: str) -> dict[Point, Reading]:
    folder.mkdir(parents=True, exist_ok=True)
    _, cell = netlist.read_file(bench.netlist, function.cell)
    if set(cell.ports) != set(function.ports):
        raise BenchError(f"{bench.netlist}: {function.cell} has ports {cell.ports}, the CDL {function.ports}")
    text = deck(function, cell.ports, bench.header.resolve(), bench.netlist.resolve(), load_pf, runs, edge)
    run.ngspice(folder, text, "wake" if edge == WAKE else "entry")
    return {point: read_point(folder / f"point{index}.txt", function, bench.vdd, point, edge)
            for index, point in enumerate(runs)}


def run_load(folder: Path, function: logic.Function, bench: setting.Setting, load_pf: float,
             runs: list[Point]) -> dict[Point, Reading]:
    return run_edge(folder, function, bench, load_pf, runs, WAKE)


def run_entry(folder: Path, function: logic.Function, bench: setting.Setting, load_pf: float,
              runs: list[Point]) -> dict[Point, Reading]:
    return run_edge(folder, function, bench, load_pf, runs, ENTRY)


# WORST CASES

def highest(function: logic.Function, readings: dict[Point, Reading], due: list[tuple[int, ...]],
            what: str) -> tuple[float, Point]:
    due, found = set(due), {point.state for point in readings}
    if found != due:
        missing = ", ".join(state_label(function, state) for state in sorted(due - found)) or "none"
        extra = ", ".join(state_label(function, state) for state in sorted(found - due)) or "none"
        raise BenchError(f"{what}: states missing {missing}, states not due {extra}")
    point = max(readings, key=lambda point: readings[point].peak)
    return readings[point].peak, point


def worst(function: logic.Function, readings: dict[Point, Reading]) -> tuple[float, Point]:
    """The highest wake peak over every point; every state whose set function is false must be there."""
    return highest(function, readings, false_states(function), function.cell)


def worst_entry(function: logic.Function, readings: dict[Point, Reading]) -> tuple[float, Point]:
    """The highest sleep-entry peak over every point; every state with X low awake must be there."""
    return highest(function, readings, entry_states(function), f"{function.cell} sleep entry")


def worst_by_state(readings: dict[Point, Reading]) -> dict[tuple[int, ...], tuple[float, float]]:
    """Each state's highest peak and the slew that gave it."""
    table = {}
    for point, value in readings.items():
        if point.state not in table or value.peak > table[point.state][0]:
            table[point.state] = (value.peak, point.slew_ns)
    return table


# LIBERTY

def liberty_pins(path: Path) -> list[tuple[str, str, float]]:
    """Cell, pin and capacitance (pF) of every input pin in a Liberty file."""
    if not path.is_file():
        raise BenchError(f"{path}: no such Liberty")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:          # the parser raises several kinds on a garbled file
        raise BenchError(f"{path}: cannot parse the Liberty ({str(error)[:200]})") from None
    pins = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            direction = str(pin["direction"] or "").strip('"')
            if direction != "input":
                continue
            name = f"{cell.args[0]}/{pin.args[0]}"
            try:
                capacitance = float(pin["capacitance"])
            except (TypeError, ValueError):
                raise BenchError(f"{path}: input {name} has capacitance '{pin['capacitance']}'") from None
            if not capacitance > 0:
                raise BenchError(f"{path}: input {name} has capacitance {capacitance}")
            pins.append((str(cell.args[0]), str(pin.args[0]), capacitance))
    if not pins:
        raise BenchError(f"{path}: no input pin")
    return pins


def lightest_load_pf(path: Path) -> float:
    return min(capacitance for _, _, capacitance in liberty_pins(path))


def pin_capacitance_pf(path: Path, cell: str, pin: str) -> float:
    found = [value for name, port, value in liberty_pins(path) if (name, port) == (cell, pin)]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} input pins {cell}/{pin}")
    return found[0]


# ROUTED WIRE

UNITS = {"PF": 1.0, "FF": 1e-3}
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(")


@dataclass(frozen=True)
class Net:
    name: str
    total_pf: float
    drivers: tuple[tuple[str, str, str | None], ...]     # instance, pin and *D cell of each output


def spef_nets(path: Path) -> list[Net]:
    """Every *D_NET of a SPEF with its total capacitance in pF and the instance outputs on it."""
    if not path.is_file():
        raise BenchError(f"{path}: no such SPEF")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*SPEF"):
        raise BenchError(f"{path}: no *SPEF line at the top")

    unit, delimiter, names = None, ":", {}
    nets, current, section = [], None, None
    for number, raw in enumerate(lines, 1):
        words = raw.split()
        if not words or words[0].startswith("//"):
            continue
        place = f"{path}:{number}"
        head = words[0]
        if head == "*C_UNIT":
            try:
                unit = float(words[1]) * UNITS[words[2].upper()]
            except (IndexError, ValueError, KeyError):
                raise BenchError(f"{place}: cannot read the capacitance unit '{raw.strip()}'") from None
        elif head == "*DELIMITER" and len(words) == 2:
            delimiter = words[1]
        elif head == "*NAME_MAP":
            section = "names"
        elif head == "*D_NET":
            if current is not None:
                raise BenchError(f"{place}: *D_NET before the *END of {current['name']}")
            if unit is None:
                raise BenchError(f"{place}: *D_NET before *C_UNIT")
            try:
                total = float(words[2])
            except (IndexError, ValueError):
                raise BenchError(f"{place}: cannot read '{raw.strip()}'") from None
            current, section = {"name": names.get(words[1], words[1]), "total": total * unit, "drivers": []}, "net"
        elif head in ("*R_NET", "*D_PNET", "*R_PNET"):
            raise BenchError(f"{place}: {head} is not read, only *D_NET")
        elif head == "*CONN":
            if current is None:
                raise BenchError(f"{place}: *CONN outside a net")
            section = "conn"
        elif head in ("*CAP", "*RES", "*INDUC"):
            section = "parasitics"
        elif head == "*END":
            if current is None:
                raise BenchError(f"{place}: *END outside a net")
            nets.append(Net(current["name"], current["total"], tuple(current["drivers"])))
            current, section = None, None
        elif section == "names" and head.startswith("*") and len(words) == 2:
            names[head] = words[1]
        elif section == "conn" and head == "*I":
            if len(words) < 3 or delimiter not in words[1]:
                raise BenchError(f"{place}: cannot read '{raw.strip()}'")
            instance, pin = words[1].rsplit(delimiter, 1)
            cell = words[words.index("*D") + 1] if "*D" in words[:-1] else None
            if words[2] == "O":
                current["drivers"].append((names.get(instance, instance), pin, cell))
        elif section in ("conn", "parasitics", "names"):
            continue
        elif head.startswith("*"):
            section = None
    if current is not None:
        raise BenchError(f"{path}: net {current['name']} has no *END")
    if unit is None:
        raise BenchError(f"{path}: no *C_UNIT")
    if not nets:
        raise BenchError(f"{path}: no *D_NET")
    return nets


def instance_cells(path: Path) -> dict[str, str]:
    """Instance name to cell for every instance of a flat structural Verilog netlist."""
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    cells = {}
    for line in path.read_text().splitlines():
        match = INSTANCE.match(line)
        if match and match.group(1) not in ("module", "input", "output", "wire", "inout", "assign"):
            cells[match.group(2).lstrip("\\")] = match.group(1)
    return cells


def own_wires_pf(nets: list[Net], cells: dict[str, str] | None, library=LIBRARY) -> list[float]:
    """Total capacitance of every net that an own cell's X drives.

    The cell of each driver comes from the block's netlist where one is given, and must agree
    with the SPEF's *D where the SPEF names one.
    """
    wires = []
    for net in nets:
        own = False
        for instance, pin, named in net.drivers:
            cell = named if cells is None else cells.get(instance)
            if cell is None:
                raise BenchError(f"net {net.name}: no cell for the driver {instance}")
            if cells is not None and named is not None and named != cell:
                raise BenchError(f"net {net.name}: {instance} is {cell} in the netlist and {named} in the SPEF")
            own = own or (cell in library and pin == "X")
        if own:
            wires.append(net.total_pf)
    if not wires:
        raise BenchError("no net is driven by the X of a cell of the library")
    return wires


def median_wire_pf(spef: Path, verilog: Path | None) -> tuple[float, int]:
    cells = instance_cells(verilog) if verilog is not None else None
    wires = own_wires_pf(spef_nets(spef), cells)
    return float(np.median(wires)), len(wires)


def block_file(name: str) -> Path:
    path = BLOCK / name
    if not path.is_file():
        raise BenchError(f"no {path}: run make central-block")
    return path


# BENCH

def measure_loads(function: logic.Function, bench: setting.Setting, loads: dict[str, float],
                  entry_loads: dict[str, float] | None = None):
    """Wake runs at every load and entry runs at every entry load, one ngspice process for each."""
    jobs = [(name, run_load, load, points(function)) for name, load in loads.items()]
    jobs += [(name, run_entry, load, entry_points(function)) for name, load in (entry_loads or {}).items()]
    with run.pool(min(len(jobs), run.workers())) as workers:
        futures = {name: workers.submit(job, bench.folder / name, function, bench, load, runs)
                   for name, job, load, runs in jobs}
        return {name: future.result() for name, future in futures.items()}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="wake", description="peak of X when SLEEP falls and when it rises, "
                                                              "in every state whose set function is false")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        bench = setting.from_signoff()
        function = logic.load(Path("cells") / args.cell)
        liberty = Path("views/lib") / f"thstudy_{bench.corner.name}.lib"
        lightest = lightest_load_pf(liberty)
        receiver = pin_capacitance_pf(liberty, *WIRED_RECEIVER)
        spef = block_file("6_final.spef")
        wire, wire_count = median_wire_pf(spef, block_file("6_final.v"))
        loads = {"lightest": lightest, "wired": receiver + wire}

        results = measure_loads(function, bench, loads, {"entry": lightest})
        peak, worst_point = worst(function, results["lightest"])
        wired_peak, _ = worst(function, results["wired"])
        asleep = max(value.before for name in loads for value in results[name].values())
        by_state = worst_by_state(results["lightest"])
        entry_peak, entry_point = worst_entry(function, results["entry"])
        entry_by_state = worst_by_state(results["entry"])
    except (BenchError, netlist.NetlistError, logic.LogicError, measure.MeasureError, run.SimulationError,
            ValueError, RuntimeError) as error:
        print(f"wake {args.cell}: {error}", file=sys.stderr)
        return 1

    print(f"SPEF read: {spef}, {wire_count} nets driven by cells of the library")
    for state, (value, slew) in sorted(by_state.items()):
        print(f"state {state_label(function, state)}: peak {value:.4f} VDD at {slew} ns slew")
    print(f"worst state {state_label(function, worst_point.state)} at {worst_point.slew_ns} ns slew")
    print(f"load_ff = {lightest * 1e3:.4f}")
    print(f"peak_fraction = {peak:.4f}")
    print(f"wire_ff = {wire * 1e3:.4f}")
    print(f"wired_load_ff = {loads['wired'] * 1e3:.4f}")
    print(f"wired_peak_fraction = {wired_peak:.4f}")
    print(f"asleep_fraction = {asleep:.4f}")
    print(f"states_tried = {len(by_state)}")
    for state, (value, slew) in sorted(entry_by_state.items()):
        print(f"entry state {state_label(function, state)}: peak {value:.4f} VDD at {slew} ns slew")
    print(f"entry worst state {state_label(function, entry_point.state)} at {entry_point.slew_ns} ns slew")
    print(f"entry_peak_fraction = {entry_peak:.4f}")
    print(f"entry_states_tried = {len(entry_by_state)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
