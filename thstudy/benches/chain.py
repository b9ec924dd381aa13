import argparse
import dataclasses
import functools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from thstudy.benches import netlist, setting, wake
from thstudy.benches.setting import BenchError
from thstudy.characterise import corners as grid
from thstudy.characterise import logic, measure, run, verilog

CELLS = Path(__file__).resolve().parents[2] / "cells"
DEFAULT_FIRST = "th23m_1"
DEPTH = 3
STEPS_EACH_WAY = 5       # steps from zero to the buffer delay, on each side

# kit buffer whose delay bounds the SLEEP skew
BUFFER = "sg13g2_buf_1"
BUFFER_INPUT, BUFFER_OUTPUT = "A", "X"
SLEW_NS = grid.SLEWS_NS[1]
LOAD_PF = grid.LOADS_PF[1]

# SLEEP edges (20% to 80%). A lone gate peaks highest at 0.3294 ns in every state at both corners
# and lower at both ends of the grid, and a chain peaks higher at 0.3294 ns than at 0.0966 ns, so
# the three middle slews of the grid bracket the worst.
SLEEP_SLEWS_NS = grid.SLEWS_NS[1:4]

# TIMING (ns)
REQUEST_NS = 0.5         # the request rises while everything sleeps
QUIET_NS = 2.0           # request edge to the earliest SLEEP edge
TAIL_NS = 10.0           # end of the last SLEEP edge to the end of the run
TIME_STEP_NS = 0.005     # worst peak within 0.0005 VDD of a 2 ps step, in under half the time
SETTLE_NS = 1.0          # window at the end in which every X must be still

# fractions of VDD
START_LOW = 0.1          # highest X allowed before SLEEP falls
FLIP = 0.5               # a receiver whose X reaches this has switched
SETTLE_SHARE = 0.02


@dataclass(frozen=True)
class Gate:
    name: str
    cell: str
    pins: dict           # port -> net, supplies left out
    output_port: str = "X"
    sleep_port: str = "SLEEP"

    @property
    def output(self) -> str:
        return self.pins[self.output_port]


@dataclass(frozen=True)
class First:
    cell: str                    # subcircuit in the bench's netlist
    function: logic.Function
    state: tuple[int, ...] | None = None     # input levels in the order of function.inputs, None to screen
    peak: float | None = None    # lone wake peak of the screened state, over VDD
    screened: int = 0            # false states screened


@dataclass(frozen=True)
class Delay:
    rise_ns: float
    fall_ns: float

    @property
    def largest_ns(self) -> float:
        return max(self.rise_ns, self.fall_ns)


@dataclass(frozen=True)
class Plan:
    skews_ns: tuple
    edge_ns: float       # SLEEP of the first gate starts to fall
    ramp_ns: float       # full swing of each SLEEP edge
    stop_ns: float

    def first_edge_ns(self, skew_ns: float) -> float:
        return self.edge_ns + min(0.0, (DEPTH - 1) * skew_ns)


# FIRST GATES

def state_label(function: logic.Function, state: tuple[int, ...]) -> str:
    return ",".join(f"{pin}={level}" for pin, level in zip(function.inputs, state))


def first_gate(cell: str, function: logic.Function, state=None) -> First:
    """A first gate in the given state (levels in input order), or screened for its worst false state."""
    if not function.sleep:
        raise BenchError(f"{cell} has no sleep pin")
    if state is None:
        return First(cell, function)
    state = tuple(state)
    if len(state) != len(function.inputs) or any(level not in (0, 1) for level in state):
        raise BenchError(f"{cell}: state {state} does not give 0 or 1 to each of {', '.join(function.inputs)}")
    state = tuple(int(level) for level in state)
    if function.set_true(dict(zip(function.inputs, state))):
        raise BenchError(f"{cell} fires with {state_label(function, state)}, a first gate must wake with its "
                         f"set function false")
    return First(cell, function, state)


# SCREEN

def strongest(first: First, readings: dict) -> First:
    """The first gate in the false state whose lone wake peak is highest; every false state must be read."""
    peak, point = wake.worst(first.function, readings)
    return dataclasses.replace(first, state=point.state, peak=peak,
                               screened=len({point.state for point in readings}))


def screen(bench: setting.Setting, first: First, folder: Path, slews_ns=SLEEP_SLEWS_NS) -> First:
    """The worst false state of a first gate, from its lone wake at the chain's SLEEP slews.

    Which inputs are high decides how much of the pull-down hangs on xb while it recovers, so
    the peak depends on the state in a way that the count of high inputs does not predict. The
    gate drives the grid's lightest load here, because the screen only ranks the states.
    """
    if first.state is not None:
        return first
    function = dataclasses.replace(first.function, cell=first.cell)
    readings = wake.run_load(folder, function, bench, grid.LOADS_PF[0], wake.points(function, slews_ns))
    return strongest(first, readings)


def parse_state(function: logic.Function, text: str) -> tuple[int, ...]:
    """Levels in input order from 'C=1' or 'A=0,B=0,C=1'; inputs not named are low."""
    levels = {}
    for item in text.split(","):
        pin, equals, level = (part.strip() for part in item.partition("="))
        if not equals or level not in ("0", "1"):
            raise BenchError(f"cannot read '{item.strip()}' in '{text}', write PIN=0 or PIN=1")
        if pin not in function.inputs:
            raise BenchError(f"{function.cell} has no input {pin}, its inputs are {', '.join(function.inputs)}")
        if pin in levels:
            raise BenchError(f"'{text}' gives {pin} twice")
        levels[pin] = int(level)
    return tuple(levels.get(pin, 0) for pin in function.inputs)


def from_argument(text: str, cells: Path = CELLS) -> First:
    """A first gate from CELL or CELL:STATE, with the function of cells/CELL."""
    cell, colon, state = text.partition(":")
    if not re.fullmatch(r"[A-Za-z0-9_]+", cell) or not (Path(cells) / cell).is_dir():
        raise BenchError(f"no cell '{cell}' in {cells}")
    try:
        function = logic.load(Path(cells) / cell)
    except logic.LogicError as error:
        raise BenchError(str(error)) from None
    return first_gate(cell, function, parse_state(function, state) if colon else None)


def as_first(given) -> First:
    if isinstance(given, First):
        return given
    if not isinstance(given, (tuple, list)) or len(given) not in (2, 3):
        raise BenchError(f"a first gate is (cell, function) or (cell, function, state), not {given!r}")
    return first_gate(*given)


@functools.cache
def default_first() -> First:
    return from_argument(DEFAULT_FIRST)


def pair(first_a=None, first_b=None) -> tuple[First, First]:
    """The first gates of chains A and B; B takes A's when it is not given."""
    a = default_first() if first_a is None else as_first(first_a)
    b = a if first_b is None else as_first(first_b)
    return a, b


def from_arguments(given: list[str] | None) -> tuple[First, First]:
    given = given or []
    if len(given) > 2:
        raise BenchError(f"{len(given)} first gates given, one for both chains or one for each")
    return pair(*(from_argument(text) for text in given))


# CIRCUIT

def first_stage(chain: str, first: First) -> Gate:
    function = first.function
    if first.state is None:
        raise BenchError(f"{first.cell} has no state yet: screen it before the chain is built")
    pins = {function.output: f"x{chain}1"}
    pins.update({pin: "high" if level else "low" for pin, level in zip(function.inputs, first.state)})
    pins[function.sleep] = f"s{chain}1"
    return Gate(f"{chain.upper()}1", first.cell, pins, function.output, function.sleep)


def chain_gates(firsts: tuple[First, First]) -> list[Gate]:
    """Two chains, each gate after the first woken one input away from firing."""
    gates = []
    for chain, first in zip("ab", firsts):
        gates += [
            first_stage(chain, first),
            Gate(f"{chain.upper()}2", "th22m_1", {"X": f"x{chain}2", "A": f"x{chain}1", "B": "high",
                                                  "SLEEP": f"s{chain}2"}),
            Gate(f"{chain.upper()}3", "th23m_1", {"X": f"x{chain}3", "A": f"x{chain}2", "B": "low", "C": "high",
                                                  "SLEEP": f"s{chain}3"}),
        ]
    return gates


def receivers() -> list[Gate]:
    return [
        Gate("register_a", "th22_1", {"X": "ra", "A": "xa3", "B": "request"}),
        Gate("register_b", "th22_1", {"X": "rb", "A": "xb3", "B": "request"}),
        Gate("completion", "th22_1", {"X": "rc", "A": "xa3", "B": "xb3"}),
    ]


def stage(gate: Gate) -> int:
    return int(gate.name[-1])


def instance(gate: Gate, ports: tuple) -> str:
    nets = dict(gate.pins, VDD="VDD", VSS="VSS")
    if set(nets) != set(ports):
        raise BenchError(f"{gate.cell} has ports {' '.join(ports)}, the bench connects {' '.join(sorted(nets))}")
    return f"X{gate.name} {' '.join(nets[port] for port in ports)} {gate.cell}"


def sleep_source(gate: Gate, plan: Plan) -> str:
    start = f"{plan.edge_ns * 1e-9:.9g}+{stage(gate) - 1}*skew"
    net = gate.pins[gate.sleep_port]
    return f"V{net} {net} 0 PWL(0 {{vdd}} {{{start}}} {{vdd}} {{{start}+{plan.ramp_ns * 1e-9:.6g}}} 0)"


def vectors(gates: list[Gate]) -> list[str]:
    return [f"v({gate.output})" for gate in gates + receivers()]


def spice_deck(bench: setting.Setting, ports: dict, plan: Plan, gates: list[Gate]) -> str:
    fast = run.FAST_RAMP_S
    lines = [
        "* wake chain bench",
        f".include '{Path(bench.header).resolve()}'",
        f".include '{Path(bench.netlist).resolve()}'",
        f".option {run.TIMING_OPTIONS}",
        ".param skew=0",
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
        "Vhigh high 0 {vdd}",
        "Vlow low 0 0",
        # A register with its request high holds either level, so the request starts low and
        # rises while everything sleeps, which leaves every receiver low at the operating point.
        f"Vrequest request 0 PWL(0 0 {REQUEST_NS * 1e-9:.6g} 0 {REQUEST_NS * 1e-9 + fast:.6g} {{vdd}})",
    ]
    lines += [sleep_source(gate, plan) for gate in gates]
    lines += [instance(gate, ports[gate.cell]) for gate in gates + receivers()]
    saved = " ".join(vectors(gates))
    lines += [f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for index, skew in enumerate(plan.skews_ns):
        lines += [
            f"alterparam skew={skew * 1e-9:.9g}",
            "reset",
            f"tran {TIME_STEP_NS}n {plan.stop_ns:.9g}n 0 {TIME_STEP_NS}n",
            f"wrdata skew{index}.txt {saved}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# SKEW

def skews(largest_ns: float, steps: int = STEPS_EACH_WAY) -> list[float]:
    if not math.isfinite(largest_ns) or largest_ns <= 0:
        raise BenchError(f"a largest skew of {largest_ns} ns gives no sweep")
    if steps < 1:
        raise BenchError(f"{steps} skew steps each way")
    return [k * largest_ns / steps for k in range(-steps, steps + 1)]


def timing(largest_ns: float, slew_ns: float = SLEW_NS) -> Plan:
    swept = tuple(skews(largest_ns))
    ramp = slew_ns / (grid.SLEW_UPPER - grid.SLEW_LOWER)
    edge = round(REQUEST_NS + QUIET_NS + (DEPTH - 1) * largest_ns, 4)
    stop = round(edge + (DEPTH - 1) * largest_ns + ramp + TAIL_NS, 4)
    return Plan(swept, edge, ramp, stop)


def buffer_delay(path: Path) -> Delay:
    """Rise and fall of the kit buffer, A to X, at the bench's slew and load."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such Liberty")
    try:
        library = parse_liberty(path.read_text())
    except (LibertyParserError, ValueError) as error:
        raise BenchError(f"{path}: cannot read the Liberty ({str(error).strip()[:200]})") from None
    cells = library.get_groups("cell", BUFFER)
    if len(cells) != 1:
        raise BenchError(f"{path}: {len(cells)} cells {BUFFER}")
    pins = cells[0].get_groups("pin", BUFFER_OUTPUT)
    if len(pins) != 1:
        raise BenchError(f"{path}: {BUFFER} has {len(pins)} pins {BUFFER_OUTPUT}")
    arcs = [arc for arc in pins[0].get_groups("timing") if str(arc.get("related_pin")).strip('"') == BUFFER_INPUT]
    if len(arcs) != 1:
        raise BenchError(f"{path}: {BUFFER} has {len(arcs)} arcs from {BUFFER_INPUT}")
    values = []
    for table in ("cell_rise", "cell_fall"):
        groups = arcs[0].get_groups(table)
        if len(groups) != 1:
            raise BenchError(f"{path}: {BUFFER} has {len(groups)} tables {table}")
        try:
            values.append(verilog.entry(groups[0], SLEW_NS, LOAD_PF))
        except verilog.VerilogError as error:
            raise BenchError(f"{path}: {error}") from None
        except (KeyError, IndexError, TypeError, ValueError, AttributeError) as error:
            raise BenchError(f"{path}: cannot read the {table} table of {BUFFER} ({error})") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"{path}: {BUFFER} delays {values} ns")
    return Delay(values[0], values[1])


# WAVEFORMS

def check_length(time, stop_s: float) -> None:
    if time[-1] < stop_s * (1 - 1e-6):
        raise BenchError(f"the waveform ends at {time[-1] * 1e9:.3f} ns, before {stop_s * 1e9:.3f} ns")


def check_start_low(time, wave: dict, names: list[str], vdd: float, start_s: float, stop_s: float) -> None:
    """Every X low while everything sleeps with the request high."""
    for name in names:
        highest = setting.peak(time, wave[name], start_s, stop_s) / vdd
        if highest >= START_LOW:
            raise BenchError(f"{name} reaches {highest:.3f} VDD before SLEEP falls, {START_LOW} VDD at most")


def check_settled(time, wave: dict, names: list[str], vdd: float) -> None:
    late = time >= time[-1] - SETTLE_NS * 1e-9
    for name in names:
        swing = float(np.ptp(wave[name][late])) / vdd
        if swing > SETTLE_SHARE:
            raise BenchError(f"{name} still moves by {swing:.3f} VDD in the last {SETTLE_NS:g} ns")


def chain_peaks(time, wave: dict, gates: list[Gate], vdd: float, start_s: float) -> dict:
    """Highest X of each chain gate over VDD, from the first SLEEP edge to the end."""
    return {gate.name: setting.peak(time, wave[f"v({gate.output})"], start_s, float(time[-1])) / vdd
            for gate in gates}


def receiver_highs(time, wave: dict, gates: list[Gate], vdd: float, start_s: float | None = None) -> dict:
    """Highest X of each receiver over VDD, over the whole run unless a start is given."""
    start = float(time[0]) if start_s is None else start_s
    return {gate.name: setting.peak(time, wave[f"v({gate.output})"], start, float(time[-1])) / vdd
            for gate in gates}


def worst(peaks: dict) -> tuple:
    """(run, gate, fraction) of the highest peak; peaks maps each run to {gate: fraction}."""
    found = None
    for key, gates in peaks.items():
        for name, value in gates.items():
            if found is None or value > found[2]:
                found = (key, name, value)
    if found is None:
        raise BenchError("no peak measured")
    return found


def flips(highs: dict) -> list[tuple]:
    """(run, receiver, fraction) of every receiver whose X reached FLIP."""
    return [(key, name, value) for key, gates in highs.items() for name, value in gates.items()
            if value >= FLIP]


def read_skew(path: Path, vdd: float, plan: Plan, skew_ns: float, gates: list[Gate]) -> tuple[dict, dict, dict]:
    """Chain peaks, receiver highs over the run and receiver highs after the first SLEEP edge."""
    names = vectors(gates)
    wave = measure.read_wrdata(path, names)
    time = wave["time"]
    check_length(time, plan.stop_ns * 1e-9)
    first = plan.first_edge_ns(skew_ns) * 1e-9

    # the request edge kicks the registers by about 0.01 VDD, so the start check waits for it to pass
    quiet = (REQUEST_NS + run.FAST_RAMP_S * 1e9 + 0.5 * QUIET_NS) * 1e-9
    check_start_low(time, wave, names, vdd, quiet, first)
    check_settled(time, wave, names, vdd)
    return (chain_peaks(time, wave, gates, vdd, first), receiver_highs(time, wave, receivers(), vdd),
            receiver_highs(time, wave, receivers(), vdd, first))


# BENCH

@dataclass(frozen=True)
class Result:
    buffer: Delay
    plans: dict          # SLEEP slew -> plan
    peaks: dict          # (slew, skew) -> {gate: fraction}
    highs: dict          # (slew, skew) -> {receiver: fraction}
    woken: dict          # the same from the first SLEEP edge
    gates: tuple         # chain gates of the deck
    firsts: tuple = ()   # first gates of chains A and B, with their screened states


def cell_ports(path: Path, gates: list[Gate]) -> dict:
    ports = {}
    for gate in gates + receivers():
        if gate.cell not in ports:
            _, cell = netlist.read_file(path, gate.cell)
            ports[gate.cell] = cell.ports
    return ports


def simulate(bench: setting.Setting, plan: Plan, gates: list[Gate],
             folder: Path | None = None) -> tuple[dict, dict, dict]:
    folder = folder or bench.folder
    folder.mkdir(parents=True, exist_ok=True)
    run.ngspice(folder, spice_deck(bench, cell_ports(bench.netlist, gates), plan, gates), "chain")
    peaks, highs, woken = {}, {}, {}
    for index, skew in enumerate(plan.skews_ns):
        peaks[skew], highs[skew], woken[skew] = read_skew(folder / f"skew{index}.txt", bench.vdd, plan, skew, gates)
    return peaks, highs, woken


def run_bench(bench: setting.Setting, slews_ns=SLEEP_SLEWS_NS, first_a=None, first_b=None) -> Result:
    """The chain at every SLEEP slew and skew.

    first_a and first_b are the first gates of chains A and B, each a First or a tuple
    (cell, logic.Function[, state]) with the state in input order, screened at these SLEEP slews
    if left out. The cell names the subcircuit in bench.netlist, and B takes A's gate when it is
    not given.
    """
    firsts = pair(first_a, first_b)
    with run.pool(min(2, run.workers())) as workers:
        futures = {name: workers.submit(screen, bench, first, bench.folder / f"screen_{name}", slews_ns)
                   for name, first in zip("ab", firsts) if name == "a" or first is not firsts[0]}
        screened = {name: future.result() for name, future in futures.items()}
    firsts = (screened["a"], screened.get("b", screened["a"]))
    gates = chain_gates(firsts)
    buffer = buffer_delay(grid.kit_liberty(bench.corner.name))
    plans = {slew: timing(buffer.largest_ns, slew) for slew in slews_ns}
    with run.pool(min(len(plans), run.workers())) as workers:
        futures = {slew: workers.submit(simulate, bench, plan, gates, bench.folder / f"slew{index}")
                   for index, (slew, plan) in enumerate(plans.items())}
        runs = {slew: future.result() for slew, future in futures.items()}
    peaks, highs, woken = {}, {}, {}
    for slew, (slew_peaks, slew_highs, slew_woken) in runs.items():
        for skew in plans[slew].skews_ns:
            peaks[slew, skew], highs[slew, skew], woken[slew, skew] = \
                slew_peaks[skew], slew_highs[skew], slew_woken[skew]
    return Result(buffer, plans, peaks, highs, woken, tuple(gates), firsts)


def figures(result: Result) -> dict:
    """The two figures that the spec rows hold: the worst chain peak over VDD and the receiver flips."""
    return {"peak_fraction": worst(result.peaks)[2], "receiver_flips": len(flips(result.highs))}


def report(result: Result) -> None:
    cells = {gate.name: gate.cell for gate in result.gates}
    print(f"kit buffer {BUFFER}, {BUFFER_INPUT} to {BUFFER_OUTPUT} at {SLEW_NS} ns and {LOAD_PF} pF: "
          f"rise {result.buffer.rise_ns * 1e3:.1f} ps, fall {result.buffer.fall_ns * 1e3:.1f} ps")
    for (slew, skew), gates in result.peaks.items():
        gate, peak = max(gates.items(), key=lambda item: item[1])
        receiver, high = max(result.highs[slew, skew].items(), key=lambda item: item[1])
        awake = max(result.woken[slew, skew].values())
        print(f"SLEEP slew {slew} ns, skew {skew * 1e3:+.1f} ps: chain peak {peak:.4f} VDD at {gate} ({cells[gate]}), "
              f"highest receiver {high:.4f} VDD at {receiver} ({awake:.4f} VDD after the first SLEEP edge)")
    for number in range(1, DEPTH + 1):
        highest = max(value for gates in result.peaks.values() for name, value in gates.items()
                      if name.endswith(str(number)))
        print(f"stage {number}: highest peak {highest:.4f} VDD over both chains, every slew and every skew")
    (slew, skew), gate, _ = worst(result.peaks)
    found = figures(result)
    print(f"worst chain gate: {gate} ({cells[gate]}) at SLEEP slew {slew} ns and skew {skew * 1e3:+.1f} ps, "
          f"{found['peak_fraction']:.4f} VDD")
    flipped = flips(result.highs)
    for (slew, skew), receiver, high in flipped:
        print(f"receiver flip: {receiver} at SLEEP slew {slew} ns and skew {skew * 1e3:+.1f} ps reaches {high:.4f} VDD")
    counts = {len(plan.skews_ns) for plan in result.plans.values()}
    if len(counts) != 1:
        raise BenchError(f"the slews swept {sorted(counts)} skews")
    print(f"skew_max_ps = {result.buffer.largest_ns * 1e3:.3f}")
    print(f"skews_tried = {counts.pop()}")
    print(f"slews_tried = {len(result.plans)}")
    print(f"depth = {DEPTH}")
    print(f"peak_fraction = {found['peak_fraction']:.4f}")
    print(f"receiver_flips = {found['receiver_flips']}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="chain", description="wake glitch along chains of sleep-gated gates, with skewed SLEEP edges")
    parser.add_argument("--first", action="append", metavar="CELL[:STATE]",
                        help="first gate of chain A, then of chain B (one given for both), in the state "
                             "given as PIN=LEVEL,... with the inputs not named low, or in its worst false state")
    arguments = parser.parse_args(argv)
    try:
        first_a, first_b = from_arguments(arguments.first)
        result = run_bench(setting.from_signoff(), first_a=first_a, first_b=first_b)
        for name, first in zip("AB", result.firsts):
            how = (f", the highest lone wake peak ({first.peak:.4f} VDD) of {first.screened} false states"
                   if first.peak is not None else ", as given")
            print(f"chain {name} first gate: {first.cell} with {state_label(first.function, first.state)}{how}")
        report(result)
    except (BenchError, netlist.NetlistError, measure.MeasureError, run.SimulationError, RuntimeError) as error:
        print(f"wake chain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
