import argparse
import itertools
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

from thstudy.benches import netlist, setting
from thstudy.benches.setting import BenchError
from thstudy.characterise import corners as grid
from thstudy.characterise import logic, measure, run

# TIMING OF ONE HOLD (ns)
STEP_NS = 6.0
SETTLE_NS = 2.5          # input edge to the start of the injection
INJECT_NS = 1.0          # flat top of the injected current
EDGE_NS = 0.1            # rise and fall of the injected current
SAMPLE_NS = 0.1          # sample taken this long before the next edge
SLEW_NS = grid.SLEWS_NS[1]
LOAD_PF = grid.LOADS_PF[1]
TIME_STEP_NS = 0.02

# Charge pushed into the storage node in every hold, against the level it should hold. The
# storage node of th23_1 holds about 7.5 fF, so 10 fC carries it past VDD at either corner when
# it floats, while a driven storage node of the central cells moves by 0.1 VDD at most.
CHARGE_FC = 10.0

# X is read as 1 above HIGH and 0 below LOW (fractions of VDD), and as x between
HIGH, LOW = 0.8, 0.2

SAMPLE = re.compile(r"^sample (\d+) ([01xzXZ])$")


@dataclass(frozen=True)
class Step:
    levels: dict          # every pin after this step's change
    label: str


# SEQUENCE

MOST_INPUTS = 4
FULL_INPUTS = 3          # up to this many inputs the sequence takes every order


def wavefronts(function: logic.Function) -> list[Step]:
    """The sequence of the bench: every order up to three inputs, a covering walk at four."""
    extra = sorted(logic.names(function.set_tree) - set(function.inputs))
    if extra:
        raise BenchError(f"the set function of {function.cell} names {', '.join(extra)}, "
                         f"which {'is no input' if len(extra) == 1 else 'are no inputs'} of the cell")
    if len(function.inputs) > MOST_INPUTS:
        raise BenchError(f"{function.cell} has {len(function.inputs)} inputs, and the sequence bench takes "
                         f"{MOST_INPUTS} at most")
    if len(function.inputs) <= FULL_INPUTS:
        return every_order(function)
    return covering_walk(function)


def every_order(function: logic.Function) -> list[Step]:
    """Every subset of the inputs rising in every order and falling in every order.

    A sleep-gated cell takes each wavefront twice: once changing asleep with SLEEP released and
    asserted around it, once changing awake.
    """
    levels = {name: 0 for name in function.inputs}
    if function.sleep:
        levels[function.sleep] = 1
    steps = [Step(dict(levels), "start")]

    def change(name, level, label):
        levels[name] = level
        steps.append(Step(dict(levels), label))

    for size in range(1, len(function.inputs) + 1):
        for subset in itertools.combinations(function.inputs, size):
            for arrival in itertools.permutations(subset):
                for departure in itertools.permutations(subset):
                    if not function.sleep:
                        for name in arrival:
                            change(name, 1, f"{name} rises")
                        for name in departure:
                            change(name, 0, f"{name} falls")
                        continue
                    sleep = function.sleep
                    for name in arrival:
                        change(name, 1, f"{name} rises asleep")
                    change(sleep, 0, "wake on DATA")
                    change(sleep, 1, "sleep")
                    for name in departure:
                        change(name, 0, f"{name} falls asleep")
                    change(sleep, 0, "wake on NULL")
                    change(sleep, 1, "sleep")
                    change(sleep, 0, "wake before DATA")
                    for name in arrival:
                        change(name, 1, f"{name} rises awake")
                    for name in departure:
                        change(name, 0, f"{name} falls awake")
                    change(sleep, 1, "sleep")
    return steps


# WAVEFRONT RULES

@dataclass(frozen=True)
class State:
    levels: tuple         # every pin, in the order of function.pins
    stored: int           # X
    rising: bool          # at NULL or inside a DATA wavefront, so inputs may still rise


def start_state(function: logic.Function) -> State:
    levels = tuple(1 if name == function.sleep else 0 for name in function.pins)
    return State(levels, function.settled(dict(zip(function.pins, levels)), 0), True)


def moves(function: logic.Function, state: State) -> list[tuple[tuple, State]]:
    """Every legal change of one pin, as (triple, next state), in pin order.

    The inputs follow the NCL wavefronts. A DATA wavefront starts at NULL (every input low) and
    raises inputs one at a time. It may end at any input state other than NULL, whether or not
    X has risen, because a gate inside a block can see a partial DATA set. The NULL wavefront
    then lowers the high inputs one at a time, and no input rises again until every input is low.
    SLEEP may change at any input state, and its changes leave the wavefront where it was.

    A triple is what the cell itself sees: the pin levels before the change, X before the
    change, and the change (pin and new level).
    """
    found = []
    for index, name in enumerate(function.pins):
        level = 1 - state.levels[index]
        if name != function.sleep and level and not state.rising:
            continue
        levels = state.levels[:index] + (level,) + state.levels[index + 1:]
        if name == function.sleep:
            rising = state.rising
        else:
            rising = bool(level) or not any(levels[function.pins.index(pin)] for pin in function.inputs)
        stored = function.settled(dict(zip(function.pins, levels)), state.stored)
        found.append(((state.levels, state.stored, name, level), State(levels, stored, rising)))
    return found


def reachable_triples(function: logic.Function) -> set[tuple]:
    start = start_state(function)
    seen, queue, triples = {start}, [start], set()
    for state in queue:
        for triple, after in moves(function, state):
            triples.add(triple)
            if after not in seen:
                seen.add(after)
                queue.append(after)
    return triples


def label(function: logic.Function, triple: tuple) -> str:
    levels, _, name, level = triple
    if name == function.sleep:
        return "sleep" if level else "wake"
    text = f"{name} {'rises' if level else 'falls'}"
    if function.sleep:
        text += " asleep" if levels[function.pins.index(function.sleep)] else " awake"
    return text


def describe(function: logic.Function, triple: tuple) -> str:
    levels, stored, _, _ = triple
    pins = " ".join(f"{name}={level}" for name, level in zip(function.pins, levels))
    return f"{label(function, triple)} from {pins} X={stored}"


def change(function: logic.Function, state: State, name: str, level: int) -> tuple[tuple, State]:
    for triple, after in moves(function, state):
        if triple[2:] == (name, level):
            return triple, after
    where = describe(function, (state.levels, state.stored, name, level))
    raise BenchError(f"{where} breaks the wavefront rules")


def cycles(function: logic.Function) -> list[list[tuple[str, int]]]:
    """Every DATA wavefront followed by its NULL wavefront, as the changes of the inputs."""
    found = []
    for size in range(1, len(function.inputs) + 1):
        for subset in itertools.combinations(function.inputs, size):
            for arrival in itertools.permutations(subset):
                for departure in itertools.permutations(subset):
                    found.append([(name, 1) for name in arrival] + [(name, 0) for name in departure])
    return found


def cover(function: logic.Function, state: State) -> list[list[tuple[str, int]]]:
    """DATA-NULL cycles from NULL that take every input change reachable from it, greedily.

    Every cycle starts and ends at NULL with X low, so the cycles are independent and the
    choice is a set cover. Each round takes the cycle with the most new triples per step, then
    the most new triples, then the first in enumeration order.
    """
    candidates = []
    for changes in cycles(function):
        here, taken = state, set()
        for name, level in changes:
            triple, here = change(function, here, name, level)
            taken.add(triple)
        candidates.append((changes, taken))

    wanted = set().union(*(taken for _, taken in candidates))
    chosen = []
    while wanted:
        def merit(index):
            changes, taken = candidates[index]
            new = len(taken & wanted)
            return Fraction(new, len(changes)), new, -index

        changes, taken = candidates[max(range(len(candidates)), key=merit)]
        chosen.append(changes)
        wanted -= taken
    return chosen


def covering_walk(function: logic.Function) -> list[Step]:
    """DATA-NULL cycles that together take every reachable triple.

    A static cell goes through the cycles once. A sleep-gated cell stores nothing while awake,
    so its triples hold the level of SLEEP where a static cell holds stored X. It wakes at NULL
    and goes through the cycles awake, with SLEEP asserted and released at each input state the
    first time the walk reaches it, then sleeps at NULL and goes through the same cycles asleep.
    Every input change is thereby made asleep and awake, and every input state is slept in and
    woken from, as in the full sequence of the three-input cells. For TH44 the static walk is
    168 changes and the sleep-gated walk 192, the least that the wavefront rules allow.
    """
    state = start_state(function)
    steps = [Step(dict(zip(function.pins, state.levels)), "start")]

    def take(name, level):
        nonlocal state
        triple, state = change(function, state, name, level)
        steps.append(Step(dict(zip(function.pins, state.levels)), label(function, triple)))

    if not function.sleep:
        for changes in cover(function, state):
            for name, level in changes:
                take(name, level)
        return steps

    # AWAKE, SLEEPING ONCE AT EVERY INPUT STATE
    take(function.sleep, 0)
    chosen = cover(function, state)
    visited = {state.levels}
    for changes in chosen:
        for name, level in changes:
            take(name, level)
            if state.levels not in visited:
                visited.add(state.levels)
                take(function.sleep, 1)
                take(function.sleep, 0)
    take(function.sleep, 1)

    # ASLEEP
    for changes in chosen:
        for name, level in changes:
            take(name, level)
    return steps


def triples_taken(function: logic.Function, steps: list[Step]) -> set[tuple]:
    """Replays a sequence under the wavefront rules. A step they do not allow fails."""
    state = start_state(function)
    if not steps or tuple(steps[0].levels[name] for name in function.pins) != state.levels:
        raise BenchError(f"the sequence of {function.cell} does not start at NULL"
                         + (" asleep" if function.sleep else ""))
    taken = set()
    for k, step in enumerate(steps[1:], 1):
        levels = tuple(step.levels[name] for name in function.pins)
        allowed = {after.levels: (triple, after) for triple, after in moves(function, state)}
        if levels not in allowed:
            raise BenchError(f"step {k} ({step.label}) of the sequence of {function.cell} "
                             "is no single legal change")
        triple, state = allowed[levels]
        taken.add(triple)
    return taken


def check_complete(function: logic.Function, steps: list[Step]) -> None:
    wanted = reachable_triples(function)
    missing = sorted(wanted - triples_taken(function, steps))
    if missing:
        shown = "; ".join(describe(function, triple) for triple in missing[:3])
        raise BenchError(f"the sequence of {function.cell} misses {len(missing)} of {len(wanted)} "
                         f"reachable steps ({shown}{'; ...' if len(missing) > 3 else ''})")


def expected_outputs(function: logic.Function, steps: list[Step]) -> list[int]:
    """X by the cell function; the bench uses it only to aim the injection."""
    outputs, stored = [], 0
    for step in steps:
        stored = function.settled(step.levels, stored)
        outputs.append(stored)
    return outputs


def storage_levels(function: logic.Function, steps: list[Step]) -> list[int]:
    """The level the storage node holds after each step: the complement of X, or low in sleep."""
    levels = []
    for step, output in zip(steps, expected_outputs(function, steps)):
        if function.sleep and step.levels[function.sleep]:
            levels.append(0)
        else:
            levels.append(1 - output)
    return levels


# ANALOG RUN

def pwl(points: list[tuple[float, str]], per_line: int = 6) -> str:
    pairs = [f"{time:.6g}n {value}" for time, value in points]
    lines = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def source(pin: str, steps: list[Step]) -> str:
    ramp = SLEW_NS / (grid.SLEW_UPPER - grid.SLEW_LOWER)
    level = steps[0].levels[pin]
    points = [(0.0, f"{{{level}*vdd}}")]
    for k, step in enumerate(steps[1:], 1):
        if step.levels[pin] != level:
            points += [(k * STEP_NS, f"{{{level}*vdd}}"), (k * STEP_NS + ramp, f"{{{step.levels[pin]}*vdd}}")]
            level = step.levels[pin]
    return f"V{pin} {pin} 0 {pwl(points)}"


def injection(levels: list[int], charge_fc: float) -> str:
    """A current pulse in every hold, pushing the storage node away from its expected level."""
    amps = charge_fc * 1e-15 / ((INJECT_NS + EDGE_NS) * 1e-9)
    points = [(0.0, "0")]
    for k, level in enumerate(levels):
        start = k * STEP_NS + SETTLE_NS
        current = f"{-amps if level else amps:.6g}"
        points += [(start, "0"), (start + EDGE_NS, current), (start + EDGE_NS + INJECT_NS, current),
                   (start + 2 * EDGE_NS + INJECT_NS, "0")]
    return f"Iinject 0 store {pwl(points)}"


def spice_deck(function: logic.Function, ports: tuple[str, ...], steps: list[Step], levels: list[int],
               header: Path, cell_netlist: Path, charge_fc: float) -> str:
    stop = len(steps) * STEP_NS
    connections = " ".join(ports)
    lines = [
        f"* sequence bench of {function.cell}",
        f".include '{header}'",
        f".include '{cell_netlist}'",
        f"Xdut {connections} store {function.cell}",
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
        f"Cload {function.output} 0 {LOAD_PF}p",
    ]
    lines += [source(pin, steps) for pin in function.pins]
    lines += [
        injection(levels, charge_fc),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {TIME_STEP_NS}n {stop:.6g}n",
        f"wrdata wave.txt v({function.output}) v(store)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sample_times_ns(count: int) -> list[float]:
    return [(k + 1) * STEP_NS - SAMPLE_NS for k in range(count)]


def read_levels(time, volts, count: int, vdd: float) -> list[str]:
    values = []
    for at in sample_times_ns(count):
        if at * 1e-9 > time[-1]:
            raise BenchError(f"the waveform ends at {time[-1] * 1e9:.3f} ns, before the sample at {at:.3f} ns")
        level = float(np.interp(at * 1e-9, time, volts))
        values.append("1" if level >= HIGH * vdd else "0" if level <= LOW * vdd else "x")
    return values


def run_spice(folder: Path, function: logic.Function, netlist_path: Path, header: Path, vdd: float,
              steps: list[Step], charge_fc: float) -> tuple[str, list[str]]:
    text, cell = netlist.read_file(netlist_path, function.cell)
    store = netlist.storage_net(cell, function.output, function.inputs)
    copy = folder / f"{function.cell}.injected.spice"
    copy.write_text(netlist.with_port(text, function.cell, store))
    deck = spice_deck(function, cell.ports, steps, storage_levels(function, steps), header, copy.resolve(),
                      charge_fc)
    run.ngspice(folder, deck, "sequence")
    wave = measure.read_wrdata(folder / "wave.txt", [f"v({function.output})", "v(store)"])
    return store, read_levels(wave["time"], wave[f"v({function.output})"], len(steps), vdd)


# LOGIC RUN

def testbench(function: logic.Function, steps: list[Step]) -> str:
    pins = function.pins
    step_ps, sample_ps = round(STEP_NS * 1000), round(SAMPLE_NS * 1000)
    connections = ", ".join(f".{name}({name})" for name in (function.output,) + pins)
    lines = [
        "`timescale 1ps/1ps",
        "module sequence_bench;",
        f"  reg {', '.join(pins)};",
        f"  wire {function.output};",
        f"  {function.cell} dut ({connections});",
        "  initial begin",
    ]
    first = steps[0].levels
    lines.append("    " + " ".join(f"{name} = 1'b{first[name]};" for name in pins))
    for k, step in enumerate(steps):
        if k:
            changes = [name for name in pins if step.levels[name] != steps[k - 1].levels[name]]
            lines.append(f"    #{sample_ps} " + " ".join(f"{name} = 1'b{step.levels[name]};" for name in changes))
        lines.append(f"    #{step_ps - sample_ps} $display(\"sample {k} %b\", {function.output});")
    lines += ["  end", "endmodule", ""]
    return "\n".join(lines)


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def parse_samples(text: str) -> list[str]:
    values = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SAMPLE.match(line.strip())
        if not match:
            raise BenchError(f"cannot read the logic run's line '{line.strip()}'")
        if int(match.group(1)) != len(values):
            raise BenchError(f"logic sample {match.group(1)} where {len(values)} was due")
        values.append(match.group(2).lower())
    return values


def run_icarus(folder: Path, function: logic.Function, verilog: Path, steps: list[Step]) -> list[str]:
    if not verilog.is_file():
        raise BenchError(f"{verilog}: no such Verilog model")
    compiler, simulator = tool("iverilog"), tool("vvp")
    (folder / "bench.v").write_text(testbench(function, steps))
    built = subprocess.run([compiler, "-g2012", "-gspecify", "-o", "bench.vvp", "bench.v", str(verilog.resolve())],
                           cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on {verilog}: {(built.stderr or built.stdout).strip()[:400]}")
    ran = subprocess.run([simulator, "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed: {(ran.stderr or ran.stdout).strip()[:400]}")
    return parse_samples(ran.stdout)


# COMPARISON

def compare(analog: list[str], digital: list[str], length: int) -> tuple[list[int], int]:
    """Indices of the samples that differ, and the number compared.

    Both runs must give exactly one sample per step, so a renamed or missing output fails here
    rather than comparing nothing.
    """
    for name, values in (("analog", analog), ("logic", digital)):
        if len(values) != length:
            raise BenchError(f"the {name} run gave {len(values)} samples for a sequence of {length}")
    pairs = list(zip(analog, digital))
    return [k for k, (a, d) in enumerate(pairs) if a != d or a not in "01"], len(pairs)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="sequence", description="DATA and NULL wavefronts through one extracted cell, against its Verilog UDP")
    parser.add_argument("cell")
    parser.add_argument("--verilog", type=Path, default=None, help="default: views/verilog/CELL.v")
    parser.add_argument("--charge-fc", type=float, default=CHARGE_FC)
    args = parser.parse_args(argv)

    try:
        bench = setting.from_signoff()
        function = logic.load(Path("cells") / args.cell)
        steps = wavefronts(function)
        check_complete(function, steps)
        verilog = args.verilog or Path("views/verilog") / f"{args.cell}.v"

        digital = run_icarus(bench.folder, function, verilog, steps)
        store, analog = run_spice(bench.folder, function, bench.netlist, bench.header, bench.vdd, steps, args.charge_fc)
        differ, compared = compare(analog, digital, len(steps))
    except (BenchError, netlist.NetlistError, logic.LogicError, measure.MeasureError, run.SimulationError,
            ValueError) as error:
        print(f"sequence {args.cell}: {error}", file=sys.stderr)
        return 1

    print(f"storage net: {store}")
    for k in differ:
        print(f"mismatch at sample {k} ({steps[k].label}): analog {analog[k]}, logic {digital[k]}")
    print(f"mismatches = {len(differ)}")
    print(f"samples_compared = {compared}")
    print(f"injected_charge_fc = {args.charge_fc:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
