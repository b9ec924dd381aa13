import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thstudy.benches import netlist, setting
from thstudy.benches.setting import BenchError
from thstudy.characterise import corners as grid
from thstudy.characterise import logic, measure, run

# TIMING OF THE CYCLE (ns)
# The sleep-gated pull-up is the slowest edge: about 1.1 ns from A to X at 23.4 fF at the slow
# corner, so 3 ns per step leaves X at its rail before the next edge at 5 fF.
STEP_NS = 3.0
LEAD_NS = 1.0            # operating point to the first edge
CYCLES = 3               # the last is measured
# At 2 ps ngspice stopped on an input breakpoint of th23m_1 with 'Timestep too small'. The figures
# at 5 ps and at 1 ps agree within 0.01%.
MAX_STEP_NS = 0.005
SLEW_NS = grid.SLEWS_NS[1]
LOAD_FF = 5.0            # about one input of a central cell

# X has reached its rail when it ends a step within RAIL of it, and has moved when it leaves its
# rail by more than MOVED on the way (fractions of VDD). The extracted cells stay within 0.05 VDD
# in every hold, the sleep-gated ones when SLEEP falls with the set function false.
RAIL = 0.02
MOVED = 0.2

# the measured cycle's supply energy must match the cycle before it this closely (%)
PERIODIC_PCT = 1.0


@dataclass(frozen=True)
class Step:
    pin: str
    level: int           # the pin after its edge
    output: int          # X once the step has settled

    @property
    def label(self) -> str:
        return f"{self.pin} {'rises' if self.level else 'falls'}"


@dataclass(frozen=True)
class Edge:
    time: float          # start of the ramp (s)
    pin: str
    level: int


# CYCLE

def start_levels(function: logic.Function) -> dict:
    levels = {name: 0 for name in function.inputs}
    if function.sleep:
        levels[function.sleep] = 1
    return levels


def cycle(function: logic.Function) -> list[Step]:
    """One DATA-NULL cycle from NULL, inputs in port order; a sleep-gated cell takes NULL asleep."""
    changes = [(name, 1) for name in function.inputs] + [(name, 0) for name in function.inputs]
    if function.sleep:
        count = len(function.inputs)
        changes = [(function.sleep, 0)] + changes[:count] + [(function.sleep, 1)] + changes[count:]
    levels, stored, steps = start_levels(function), 0, []
    for pin, level in changes:
        levels[pin] = level
        stored = function.settled(levels, stored)
        steps.append(Step(pin, level, stored))
    if stored != 0 or levels != start_levels(function):
        raise BenchError(f"{function.cell}: the cycle does not return to NULL")
    return steps


def ramp_s() -> float:
    return SLEW_NS * 1e-9 / (grid.SLEW_UPPER - grid.SLEW_LOWER)


def cycle_s(steps: list[Step]) -> float:
    return len(steps) * STEP_NS * 1e-9


def cycle_start_s(steps: list[Step], index: int) -> float:
    return LEAD_NS * 1e-9 + index * cycle_s(steps)


def edges(steps: list[Step], cycles: int = CYCLES) -> list[Edge]:
    return [Edge(cycle_start_s(steps, c) + k * STEP_NS * 1e-9, step.pin, step.level)
            for c in range(cycles) for k, step in enumerate(steps)]


# DECK

def source(pin: str, start: int, schedule: list[Edge]) -> str:
    points = [f"0 {{{start}*vdd}}"]
    level = start
    for edge in schedule:
        if edge.pin != pin:
            continue
        points.append(f"{edge.time:.6g} {{{level}*vdd}}")
        points.append(f"{edge.time + ramp_s():.6g} {{{edge.level}*vdd}}")
        level = edge.level
    return f"V{pin} {pin} 0 PWL({' '.join(points)})"


def vectors(function: logic.Function) -> list[str]:
    return [f"v({function.output})", "i(vvdd)"] + [f"i(v{pin})" for pin in function.pins]


def deck(function: logic.Function, ports, where: setting.Setting, steps: list[Step], cycles: int = CYCLES) -> str:
    schedule = edges(steps, cycles)
    stop = cycle_start_s(steps, cycles)
    start = start_levels(function)
    lines = [
        f"* energy of one DATA-NULL cycle of {function.cell}",
        f".include '{where.header.resolve()}'",
        f".include '{where.netlist.resolve()}'",
        f".option {run.TIMING_OPTIONS}",
        f"Xdut {' '.join(ports)} {function.cell}",
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
        f"Cload {function.output} 0 {LOAD_FF}f",
    ]
    lines += [source(pin, start[pin], schedule) for pin in function.pins]
    lines += [
        f".save {' '.join(vectors(function))}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"tran {MAX_STEP_NS}n {stop:.6g} 0 {MAX_STEP_NS}n",
        f"wrdata wave.txt {' '.join(vectors(function))}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(function: logic.Function, where: setting.Setting, steps: list[Step], cycles: int = CYCLES) -> dict:
    if not where.header.is_file():
        raise BenchError(f"{where.header}: no such header")
    _, cell = netlist.read_file(where.netlist, function.cell)
    ports = cell.ports
    if set(ports) != set(function.ports):
        raise BenchError(f"{function.cell}: the netlist's ports {' '.join(ports)} differ from the CDL's")
    run.ngspice(where.folder, deck(function, ports, where, steps, cycles), "energy")
    return read_wave(where.folder / "wave.txt", function)


def read_wave(path: Path, function: logic.Function) -> dict:
    return measure.read_wrdata(path, vectors(function))


# OUTPUT CHECK

def check_output(time, volts, steps: list[Step], vdd: float, cycles: int = CYCLES) -> None:
    """X at its rail at the end of every step, and past MOVED only in the steps that should move it."""
    time, volts = np.asarray(time), np.asarray(volts)
    stop = cycle_start_s(steps, cycles)
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the waveform ends at {time[-1] * 1e9:.3f} ns, before the end of the run at {stop * 1e9:.3f} ns")
    bounds = [0.0] + [edge.time for edge in edges(steps, cycles)] + [min(stop, float(time[-1]))]
    expected = [0] + [step.output for step in steps] * cycles
    labels = ["operating point"] + [step.label for step in steps] * cycles
    for k in range(len(expected)):
        begin, end = bounds[k], bounds[k + 1]
        before, after = expected[max(k - 1, 0)], expected[k]
        place = f"{labels[k]} at {begin * 1e9:.3f} ns"
        final = float(np.interp(end, time, volts))
        if abs(final - after * vdd) > RAIL * vdd:
            raise BenchError(f"X ends at {final:.3f} V after {place}, expected {after * vdd:.3f} V")
        if before == after:
            away = setting.peak(time, volts if after == 0 else vdd - volts, begin, end)
            if away > MOVED * vdd:
                raise BenchError(f"X moves by {away:.3f} V after {place}, where it should hold at {after * vdd:.3f} V")


# ENERGY

def supply_energy(time, current, start: float, stop: float, vdd: float) -> float:
    """VDD times the charge the supply delivers; ngspice's source current flows into its positive node."""
    return -vdd * measure.integral(time, current, start, stop)


def rise_window(steps: list[Step], pin: str, start: float) -> tuple[float, float]:
    """From the start of the pin's rise to the start of its next fall, or the end of the cycle.

    An input is charged with what its source gives on the rise. An ideal source takes that charge
    back on the fall, so v times i over the whole cycle reads near zero, while a CMOS driver draws
    the rise charge from its own supply and dumps it to ground on the fall.
    """
    times = [start + k * STEP_NS * 1e-9 for k in range(len(steps))]
    rises = [t for t, step in zip(times, steps) if step.pin == pin and step.level == 1]
    if len(rises) != 1:
        raise BenchError(f"{pin} rises {len(rises)} times in the cycle")
    falls = [t for t, step in zip(times, steps) if step.pin == pin and step.level == 0 and t > rises[0]]
    return rises[0], falls[0] if falls else start + cycle_s(steps)


def drawn_charge(time, current, window: tuple[float, float]) -> float:
    return -measure.integral(time, current, *window)


@dataclass(frozen=True)
class Figures:
    supply_fj: float
    inputs_fj: dict                # data inputs by name
    sleep_fj: float | None
    earlier_supply_fj: float       # the cycle before the measured one

    @property
    def total_fj(self) -> float:
        return self.supply_fj + sum(self.inputs_fj.values()) + (self.sleep_fj or 0.0)


def figures(function: logic.Function, steps: list[Step], wave: dict, vdd: float, cycles: int = CYCLES) -> Figures:
    if cycles < 2:
        raise BenchError("at least two cycles are needed to reach the periodic state")
    time = wave["time"]
    start, stop = cycle_start_s(steps, cycles - 1), cycle_start_s(steps, cycles)

    # leakage is left in: the committed NULL leakage over one cycle is 0.002 to 0.012 fJ
    supply = supply_energy(time, wave["i(vvdd)"], start, stop, vdd)
    earlier = supply_energy(time, wave["i(vvdd)"], cycle_start_s(steps, cycles - 2), start, vdd)

    def energy(pin):
        return vdd * drawn_charge(time, wave[f"i(v{pin})"], rise_window(steps, pin, start)) * 1e15

    sleep = energy(function.sleep) if function.sleep else None
    return Figures(supply * 1e15, {name: energy(name) for name in function.inputs}, sleep, earlier * 1e15)


def check_periodic(found: Figures) -> None:
    if not min(found.supply_fj, found.earlier_supply_fj) > 0:
        raise BenchError(f"supply energies of {found.earlier_supply_fj:.4f} and {found.supply_fj:.4f} fJ "
                         "between the last two cycles")
    change = abs(found.supply_fj - found.earlier_supply_fj) / min(found.supply_fj, found.earlier_supply_fj) * 100
    if not change <= PERIODIC_PCT:
        raise BenchError(f"the supply energy moves from {found.earlier_supply_fj:.4f} fJ to {found.supply_fj:.4f} fJ "
                         f"between the last two cycles, more than {PERIODIC_PCT:g}%")


def measure_cell(function: logic.Function, where: setting.Setting, cycles: int = CYCLES) -> Figures:
    steps = cycle(function)
    wave = simulate(function, where, steps, cycles)
    check_output(wave["time"], wave[f"v({function.output})"], steps, where.vdd, cycles)
    found = figures(function, steps, wave, where.vdd, cycles)
    check_periodic(found)
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="energy", description="energy of one DATA-NULL cycle of one extracted cell")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        where = setting.from_signoff()
        function = logic.load(Path("cells") / args.cell)
        result = measure_cell(function, where)
    except (BenchError, netlist.NetlistError, logic.LogicError, measure.MeasureError, run.SimulationError, ValueError) as error:
        print(f"energy {args.cell}: {error}", file=sys.stderr)
        return 1

    sequence = ", ".join(step.label for step in cycle(function))
    print(f"cycle: {sequence}, {STEP_NS:g} ns a step, cycle {CYCLES} of {CYCLES} measured")
    print(f"supply energy of the cycle before: {result.earlier_supply_fj:.4f} fJ")
    print("supply_fj holds the leakage over the cycle, which is not subtracted")
    print(f"supply_fj = {result.supply_fj:.4f}")
    print(f"inputs_fj = {sum(result.inputs_fj.values()):.4f}")
    if result.sleep_fj is not None:
        print(f"sleep_fj = {result.sleep_fj:.4f}")
    print(f"total_fj = {result.total_fj:.4f}")
    print(f"load_ff = {LOAD_FF:g}")
    for name, value in result.inputs_fj.items():
        print(f"input_{name}_fj = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
