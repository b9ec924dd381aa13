import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

from thstudy import cdl
from thstudy.benches import chain, energy, netlist, setting, wake
from thstudy.benches.setting import BenchError
from thstudy.characterise import arcs as arc_list, characterise, corners, liberty, logic, run
from thstudy.characterise import measure as waves
from thstudy.sweep import delay

SLEW_NS = corners.SLEWS_NS[1]       # 0.0966 ns
LOAD_PF = corners.LOADS_PF[1]       # 23.4 fF
ROOT = Path(__file__).resolve().parents[2]
THICK = "sg13_hv_pmos"
SLOW = "slow_1p08V_125C"


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Target:
    name: str
    base: str
    netlists: dict              # corner name -> netlist holding the subcircuit
    drawn: bool                 # False: the schematic alone, no wiring


def function_of(target: Target) -> logic.Function:
    return dataclasses.replace(logic.load(ROOT / "cells" / target.base), cell=target.name)


def thick_models(corner: corners.Corner) -> str:
    """The benches load the thin-oxide models only, so a cell with a thick device brings its own."""
    return f".lib '{corners.models().with_name('cornerMOShv.lib')}' {corner.section}"


def schematic_netlist(cdl_path: Path, cell: str, corner: corners.Corner, out: Path) -> Path:
    """The CDL as ngspice reads it, with the thick-oxide models where the cell has a thick device."""
    subckt = cdl.read(cdl_path, cell)
    lines = [f"* {cell} from {cdl_path}, schematic only: no wiring or diffusion from a layout"]
    if any(device.model == THICK for device in subckt.devices):
        lines.append(thick_models(corner))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n" + cdl.spice(cdl_path, cell))
    return out


def extracted_netlist(path: Path, cell: str, corner: corners.Corner, out: Path) -> Path:
    """The extracted netlist itself, or a copy that loads the thick-oxide models when it holds a thick device."""
    text, found = netlist.read_file(path, cell)
    if not any(device.model == THICK for device in found.transistors):
        return path
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {cell} extracted from {path}, with the thick-oxide models\n{thick_models(corner)}\n{text}")
    return out


# TIMING AND LEAKAGE
# Each arc is run at the one grid point of the table on every side state, and the slowest
# side is kept. The full grid is not run because a schematic's X falls on a slow SLEEP ramp
# before SLEEP reaches half VDD, which the characteriser refuses as a negative delay.

DELAYS = (("rise_ps", 0, "rise"), ("fall_ps", 0, "fall"), ("wake_ps", None, "fall"), ("sleep_ps", None, "rise"))


def arcs_of(function: logic.Function) -> dict:
    found = {}
    for key, input_index, edge in DELAYS:
        pin = function.sleep if input_index is None else function.inputs[input_index]
        matches = [arc for arc in arc_list.arcs(function) if arc.pin == pin and arc.edge == edge]
        if len(matches) != 1:
            raise MeasureError(f"{function.cell}: {len(matches)} arcs {pin} {edge}")
        found[key] = matches[0]
    return found


def null_states(function: logic.Function) -> dict:
    """The characteriser's leakage states with every data input low, asleep and awake."""
    found = {}
    for index, (when, levels, stored) in enumerate(characterise.leakage_states(function)):
        if any(levels[name] for name in function.inputs):
            continue
        found["asleep_pa" if levels[function.sleep] else "awake_pa"] = (index, when, levels, stored)
    if set(found) != {"asleep_pa", "awake_pa"}:
        raise MeasureError(f"{function.cell}: no NULL leakage state asleep and awake")
    return found


def slowest_ps(runs: list[list[dict]], what: str) -> float:
    delays = [points[0]["delay_s"] for points in runs if len(points) == 1]
    if len(delays) != len(runs) or not delays:
        raise MeasureError(f"{what}: {len(runs)} side states, {len(delays)} delays")
    return max(delays) * 1e12


# BENCHES

def lightest_pf(corner: corners.Corner) -> float:
    """The wake bench's load: the smallest input of the committed library at the same corner."""
    return wake.lightest_load_pf(ROOT / "views" / "lib" / f"thstudy_{corner.name}.lib")


def wake_peak(function: logic.Function, corner: corners.Corner, netlist: Path, folder: Path) -> dict:
    lightest = lightest_pf(corner)
    bench = setting.standalone(corner, netlist, folder)
    readings = wake.run_load(folder / "lightest", function, bench, lightest, wake.points(function))
    peak, point = wake.worst(function, readings)
    return {"wake_peak": peak, "wake_state": wake.state_label(function, point.state),
            "wake_load_ff": lightest * 1e3}


def entry_peak(function: logic.Function, corner: corners.Corner, netlist: Path, folder: Path) -> dict:
    lightest = lightest_pf(corner)
    bench = setting.standalone(corner, netlist, folder)
    readings = wake.run_entry(folder / "lightest", function, bench, lightest, wake.entry_points(function))
    peak, point = wake.worst_entry(function, readings)
    return {"entry_peak": peak, "entry_state": wake.state_label(function, point.state)}


# the chain's later gates and receivers stay the committed cells
CHAIN_CELLS = ("th22m_1", "th23m_1", "th22_1")


def chain_netlist(target: "Target", corner: str, out: Path) -> Path:
    """The point's netlist with the committed cells that the rest of the chain is made of."""
    parts = [Path(target.netlists[corner]).read_text()]
    for cell in CHAIN_CELLS:
        if cell != target.name:
            parts.append((ROOT / "build" / "extracted" / f"{cell}.spice").read_text())
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    return out


def chain_slew(function: logic.Function, name: str, corner: corners.Corner, netlist: Path, folder: Path,
               slew_ns: float) -> dict:
    """Both chains with the point as their first gate, at one SLEEP slew and every skew."""
    bench = setting.standalone(corner, netlist, folder)
    found = chain.figures(chain.run_bench(bench, (slew_ns,), first_a=(name, function)))
    return {"chain_peak": found["peak_fraction"], "chain_flips": found["receiver_flips"]}


def chain_figures(results: list[dict]) -> dict:
    if not results:
        raise MeasureError("no chain run")
    return {"chain_peak": max(result["chain_peak"] for result in results),
            "chain_flips": sum(result["chain_flips"] for result in results)}


def load_limit(function: logic.Function, netlist: Path, workers: int | None = None) -> float:
    """X's max_capacitance at the slow corner from the characteriser's full grid, as the Liberty derives it."""
    job = characterise.Job(function, corners.CORNERS[SLOW], netlist)
    results = characterise.characterise([job], workers)
    try:
        return liberty.max_capacitance(list(results.values()))
    except liberty.LibertyError as error:
        raise MeasureError(str(error)) from None


def element_delay(function: logic.Function, corner: corners.Corner, netlist: Path, folder: Path) -> dict:
    """SLEEP falling to the delayed copy that wakes the output stage, in NULL at the lightest load."""
    found = delay.measure_delays(function, setting.standalone(corner, netlist, folder), ("sn", "sd"),
                                 lightest_pf(corner))
    return {"inverted_ps": found.inverted_ps, "delay_ps": found.delayed_ps}


def cycle_energy(function: logic.Function, corner: corners.Corner, netlist: Path, folder: Path) -> dict:
    found = energy.measure_cell(function, setting.standalone(corner, netlist, folder))
    return {"supply_fj": found.supply_fj, "inputs_fj": sum(found.inputs_fj.values()),
            "sleep_fj": found.sleep_fj, "total_fj": found.total_fj}


def late(target: Target) -> bool:
    return target.name.endswith("_late")


FAILURES = (MeasureError, BenchError, waves.MeasureError, run.SimulationError, netlist.NetlistError)


def read(errors: dict, figures: dict, key: str, value) -> None:
    """One figure, or the reason it could not be read; a missing figure later stops the choice."""
    try:
        figures[key] = value()
    except FAILURES as error:
        errors[key] = str(error)


def measure(targets: list[Target], corner_names=tuple(corners.CORNERS), workers: int | None = None,
            progress=print) -> dict:
    """Every figure of every target at every corner, on one pool of single-thread ngspice runs."""
    point = run.Point(SLEW_NS, LOAD_PF)
    records, jobs = {}, {}
    with run.pool(workers) as pool:
        for target in targets:
            function = function_of(target)
            for name in corner_names:
                corner, netlist = corners.CORNERS[name], Path(target.netlists[name])
                job = characterise.Job(function, corner, netlist)
                for key, arc in arcs_of(function).items():
                    jobs[target.name, name, key] = [pool.submit(characterise.measure_arc, job, arc, side, [point],
                                                                "sweep") for side in arc.sides]
                for key, state in null_states(function).items():
                    jobs[target.name, name, key] = pool.submit(characterise.measure_leakage, job, *state)
                base = run.fresh_folder("sweep", target.name, name)
                jobs[target.name, name, "wake"] = pool.submit(wake_peak, function, corner, netlist, base / "wake")
                jobs[target.name, name, "entry"] = pool.submit(entry_peak, function, corner, netlist, base / "entry")
                jobs[target.name, name, "energy"] = pool.submit(cycle_energy, function, corner, netlist,
                                                                base / "energy")
                if late(target):
                    jobs[target.name, name, "delay"] = pool.submit(element_delay, function, corner, netlist,
                                                                   base / "delay")
                netlist_of_chain = chain_netlist(target, name, base / "chain" / "cells.spice")
                jobs[target.name, name, "chain"] = [
                    pool.submit(chain_slew, function, target.name, corner, netlist_of_chain,
                                base / "chain" / f"slew{index}", slew)
                    for index, slew in enumerate(chain.SLEEP_SLEWS_NS)]

        for target in targets:
            record = {"base": target.base, "drawn": target.drawn, "corners": {}, "errors": {}}
            for name in corner_names:
                figures, errors = {}, {}
                for key, _, _ in DELAYS:
                    read(errors, figures, key, lambda: slowest_ps(
                        [future.result() for future in jobs[target.name, name, key]], f"{target.name} {name} {key}"))
                for key in ("asleep_pa", "awake_pa"):
                    read(errors, figures, key, lambda: jobs[target.name, name, key].result()["supply_current_a"] * 1e12)
                for bench in ("wake", "entry", "energy") + (("delay",) if late(target) else ()):
                    try:
                        figures.update(jobs[target.name, name, bench].result())
                    except FAILURES as error:
                        errors[bench] = str(error)
                try:
                    figures.update(chain_figures([job.result() for job in jobs[target.name, name, "chain"]]))
                except FAILURES as error:
                    errors["chain"] = str(error)
                record["corners"][name] = figures
                if errors:
                    record["errors"][name] = errors
                    progress(f"sweep: {target.name} at {name}: {'; '.join(f'{k}: {v}' for k, v in errors.items())}")
                else:
                    run.done(run.runs_root() / "sweep" / target.name / name)
            records[target.name] = record

        # the load limit runs the whole slow grid, so it waits for the pool's other runs
        for target in targets:
            if not target.drawn or SLOW not in target.netlists:
                continue
            try:
                records[target.name]["corners"].setdefault(SLOW, {})["max_capacitance_pf"] = \
                    load_limit(function_of(target), Path(target.netlists[SLOW]), workers)
            except FAILURES as error:
                records[target.name]["errors"].setdefault(SLOW, {})["max_capacitance_pf"] = str(error)
                progress(f"sweep: {target.name}: no load limit: {error}")
            typical = record["corners"][corner_names[0]]
            progress(f"sweep: {target.name} measured, {corner_names[0]} rise {typical.get('rise_ps', math.nan):.0f} ps, "
                     f"asleep {typical.get('asleep_pa', math.nan):.1f} pA, "
                     f"wake peak {typical.get('wake_peak', math.nan):.3f} VDD")
    run.prune()
    return records
