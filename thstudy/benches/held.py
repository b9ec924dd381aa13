import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thstudy.benches import netlist, setting
from thstudy.benches.setting import BenchError
from thstudy.characterise import arcs as arc_list
from thstudy.characterise import corners as grid
from thstudy.characterise import liberty, logic, measure, run, verilog

# Each run starts from the operating point of the levels before the edge, the state that a gate
# reaches once it has held them for as long as a pipeline may leave it there.
HOLD_NS = 0.2            # from the operating point to the edge
TAIL_NS = 1.0            # end of the edge to the end of the run
MAX_STEP_NS = 0.002

# X must start within START of its rail and end within END of the other (fractions of VDD)
START = 0.1
END = 0.02

# the arcs check's agreement: 5% or 2 ps, whichever is looser
LIMIT_SHARE = 0.05
LIMIT_PS = 2.0

SLEWS_NS = grid.SLEWS_NS[:2]
LOAD_PF = grid.LOADS_PF[0]


# RUNS

@dataclass(frozen=True)
class Run:
    arc: arc_list.Arc
    side: tuple              # (pin, level) pairs of the other pins
    slew_ns: float

    @property
    def ramp_ns(self) -> float:
        return self.slew_ns / (grid.SLEW_UPPER - grid.SLEW_LOWER)

    @property
    def stop_ns(self) -> float:
        return HOLD_NS + self.ramp_ns + TAIL_NS


def levels(function: logic.Function, arc: arc_list.Arc, side: tuple) -> tuple[dict, dict]:
    """Every pin's level before and after the measured edge."""
    try:
        before = arc_list.held(function, arc, side)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return before, dict(before, **{arc.pin: 1 - before[arc.pin]})


def runs(function: logic.Function, slews_ns=SLEWS_NS) -> list[Run]:
    if function.static:
        raise BenchError(f"{function.cell} has no sleep pin: a static cell stores X, so its levels "
                         f"have no single operating point")
    found = []
    for arc in arc_list.arcs(function):
        for side in arc.sides:
            try:
                arc_list.check(function, arc, side)
            except ValueError as error:
                raise BenchError(str(error)) from None
            found += [Run(arc, side, slew) for slew in slews_ns]
    if not found:
        raise BenchError(f"{function.cell}: no arc to time")
    return found


# DECK

def deck(function: logic.Function, ports, header: Path, cell_netlist: Path, load_pf: float,
         planned: list[Run]) -> str:
    """One process for every run: each alters the level of every pin before and after the edge."""
    lines = [
        f"* {function.cell} arcs from held states, {load_pf * 1e3:.4g} fF on {function.output}",
        f".include '{header}'",
        f".include '{cell_netlist}'",
        f".option {run.TIMING_OPTIONS}",
        f".param hold={HOLD_NS}n ramp=1n",
    ]
    lines.append(".param " + " ".join(f"from_{name}=0 to_{name}=0" for name in function.pins))
    lines += [
        run.instance(ports, function.cell),
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
        f"Cload {function.output} 0 {load_pf:.6g}p",
    ]
    lines += [f"V{name} {name} 0 PWL(0 {{from_{name}*vdd}} {{hold}} {{from_{name}*vdd}} "
              f"{{hold+ramp}} {{to_{name}*vdd}})" for name in function.pins]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for index, planned_run in enumerate(planned):
        before, after = levels(function, planned_run.arc, planned_run.side)
        lines += [f"alterparam from_{name}={before[name]}" for name in function.pins]
        lines += [f"alterparam to_{name}={after[name]}" for name in function.pins]
        lines += [
            f"alterparam ramp={planned_run.ramp_ns:.6g}n",
            "reset",
            f"tran {MAX_STEP_NS}n {planned_run.stop_ns:.6g}n",
            f"wrdata point{index}.txt v({planned_run.arc.pin}) v({function.output})",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ONE RUN

def delay_s(time, driver, output, vdd: float, planned_run: Run) -> float:
    """50% to 50% delay of the measured edge; X must start at one rail and settle at the other."""
    time, driver, output = (np.asarray(values, dtype=float) for values in (time, driver, output))
    if time[-1] < planned_run.stop_ns * 1e-9 * (1 - 1e-6):
        raise BenchError(f"the waveform ends at {time[-1] * 1e9:.4g} ns, before {planned_run.stop_ns:.4g} ns")
    rising = planned_run.arc.output_edge == "rise"
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    if abs(output[0] - start) > START * vdd:
        raise BenchError(f"X starts at {output[0]:.3g} V, not at {start:.3g} V")
    if abs(output[-1] - end) > END * vdd:
        raise BenchError(f"X ends at {output[-1]:.3g} V and has not settled at {end:.3g} V")
    try:
        return measure.delay(time, driver, output, vdd, planned_run.arc.edge == "rise", rising,
                             HOLD_NS * 1e-9, grid.DELAY_THRESHOLD)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def simulate(function: logic.Function, bench: setting.Setting, planned: list[Run]) -> dict[Run, float]:
    _, cell = netlist.read_file(bench.netlist, function.cell)
    if set(cell.ports) != set(function.ports):
        raise BenchError(f"{bench.netlist}: {function.cell} has ports {cell.ports}, the CDL {function.ports}")
    folder = bench.folder / function.cell
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(function, cell.ports, bench.header.resolve(), bench.netlist.resolve(), LOAD_PF, planned)
    run.ngspice(folder, text, "held")
    delays = {}
    for index, planned_run in enumerate(planned):
        path = folder / f"point{index}.txt"
        columns = [f"v({planned_run.arc.pin})", f"v({function.output})"]
        wave = measure.read_wrdata(path, columns)
        try:
            delays[planned_run] = delay_s(wave["time"], wave[columns[0]], wave[columns[1]], bench.vdd, planned_run)
        except BenchError as error:
            raise BenchError(f"{path} ({planned_run.arc.name}, side {planned_run.side}, "
                             f"{planned_run.slew_ns} ns): {error}") from None
    return delays


# LIBERTY

def table_delays_s(path: Path, function: logic.Function, slews_ns=SLEWS_NS, load_pf: float = LOAD_PF) -> dict:
    """(pin, output edge, slew) -> the Liberty's delay in seconds, at grid points of the tables."""
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise BenchError(str(error)) from None
    found = {}
    for slew in slews_ns:
        try:
            by_pin = verilog.delays(library, function, slew, load_pf)
        except verilog.VerilogError as error:
            raise BenchError(f"{path}: {error}") from None
        except (KeyError, IndexError, TypeError, ValueError, AttributeError) as error:
            raise BenchError(f"{path}: cannot read the delay tables of {function.cell} ({error})") from None
        for arc in arc_list.arcs(function):
            rise, fall = by_pin[arc.pin]
            value = rise if arc.output_edge == "rise" else fall
            if not (math.isfinite(value) and value > 0):
                raise BenchError(f"{path}: {function.cell} {arc.name} delay {value} ns at {slew} ns")
            found[arc.pin, arc.output_edge, slew] = value * 1e-9
    return found


# COMPARISON

@dataclass(frozen=True)
class Gap:
    arc: arc_list.Arc
    slew_ns: float
    side: tuple              # the slowest side state
    held_s: float
    table_s: float

    @property
    def limit_s(self) -> float:
        return max(LIMIT_SHARE * self.table_s, LIMIT_PS * 1e-12)

    @property
    def share_of_limit(self) -> float:
        return abs(self.held_s - self.table_s) / self.limit_s

    @property
    def percent(self) -> float:
        return 100 * (self.held_s - self.table_s) / self.table_s


def slowest(delays: dict[Run, float]) -> dict[tuple, tuple[tuple, float]]:
    """(arc, slew) -> the side state with the longest held delay and that delay."""
    found = {}
    for planned_run, value in delays.items():
        key = (planned_run.arc, planned_run.slew_ns)
        if key not in found or value > found[key][1]:
            found[key] = (planned_run.side, value)
    return found


def gaps(delays: dict[Run, float], tables: dict) -> list[Gap]:
    found = []
    for (arc, slew), (side, held) in slowest(delays).items():
        key = (arc.pin, arc.output_edge, slew)
        if key not in tables:
            raise BenchError(f"no table for {arc.name} at {slew} ns")
        found.append(Gap(arc, slew, side, held, tables[key]))
    if not found:
        raise BenchError("no table compared")
    return found


def worst(found: list[Gap]) -> Gap:
    if not found:
        raise BenchError("no table compared")
    return max(found, key=lambda gap: gap.share_of_limit)


def side_text(side: tuple) -> str:
    return " ".join(f"{name}={level}" for name, level in side) or "none"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="held", description="delays of a sleep-gated cell from held input "
                                                              "states against its committed Liberty")
    parser.add_argument("cell")
    parser.add_argument("--liberty", default="thstudy", help="views/lib/NAME_CORNER.lib (default: thstudy)")
    args = parser.parse_args(argv)

    try:
        bench = setting.from_signoff()
        function = logic.load(Path("cells") / args.cell)
        liberty = Path("views/lib") / f"{args.liberty}_{bench.corner.name}.lib"
        tables = table_delays_s(liberty, function)
        found = gaps(simulate(function, bench, runs(function)), tables)
        highest = worst(found)
    except (BenchError, netlist.NetlistError, logic.LogicError, measure.MeasureError, run.SimulationError,
            ValueError, RuntimeError) as error:
        print(f"held {args.cell}: {error}", file=sys.stderr)
        return 1

    print(f"Liberty read: {liberty}, {LOAD_PF * 1e3:.4g} fF")
    for gap in found:
        print(f"{gap.arc.name} to {function.output} {gap.arc.output_edge} at {gap.slew_ns} ns: held "
              f"{gap.held_s * 1e12:.1f} ps ({side_text(gap.side)}), table {gap.table_s * 1e12:.1f} ps, "
              f"{gap.percent:+.2f}%, {gap.share_of_limit:.3f} of the limit")
    print(f"worst {highest.arc.name} at {highest.slew_ns} ns")
    print(f"worst_gap_pct = {highest.percent:.3f}")
    print(f"gap_of_limit = {highest.share_of_limit:.4f}")
    print(f"tables_compared = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
