import dataclasses
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thstudy.characterise import arcs as arc_list, corners as grid, logic, measure, run
from thstudy.characterise.corners import Corner

# the end of each run, where the final state's leakage is read, as a share of the measured window
LEAKAGE_TAIL = 0.05
# X must end this close to its rail, because any charging current left in the tail would be
# taken for leakage and subtracted over the whole window
SETTLED = 0.002
TAIL_ATTEMPTS = 3
TAIL_GROWTH = 2


@dataclass(frozen=True)
class Job:
    function: logic.Function
    corner: Corner
    netlist: Path

    @property
    def folder_parts(self) -> tuple[str, str]:
        return (self.function.cell, self.corner.name)

    key = folder_parts


def grid_points() -> list[run.Point]:
    return [run.Point(slew, load) for slew in grid.SLEWS_NS for load in grid.LOADS_PF]


def extreme_points() -> list[run.Point]:
    return [run.Point(slew, load) for slew in (grid.SLEWS_NS[0], grid.SLEWS_NS[-1])
            for load in (grid.LOADS_PF[0], grid.LOADS_PF[-1])]


# ONE ARC

def side_label(side: tuple) -> str:
    return "_".join(f"{name}{level}" for name, level in side) or "none"


def read_point(folder: Path, index: int, columns: list[str], plan: run.Schedule) -> dict:
    where = f"{folder}/point{index}.txt"
    data = measure.read_wrdata(where, columns)
    if abs(data["time"][-1] - plan.stop) > 1e-3 * plan.stop:
        raise measure.MeasureError(f"{where}: ends at {data['time'][-1]:.4g} s, not at {plan.stop:.4g} s")
    return data


def supply_energy(time, current, plan: run.Schedule, vdd: float) -> float:
    """Energy from the supply from the edge to the end of the run, less the final state's leakage."""
    window = plan.stop - plan.edge
    supply = -measure.integral(time, current, plan.edge, plan.stop) * vdd
    tail_start = plan.stop - LEAKAGE_TAIL * window
    leakage = -measure.integral(time, current, tail_start, plan.stop) / (LEAKAGE_TAIL * window)
    return supply - leakage * vdd * window


class Unsettled(measure.MeasureError):
    pass


def measure_arc(job: Job, arc: arc_list.Arc, side: tuple, points: list[run.Point], label: str) -> list[dict]:
    """One arc over its points; a run whose X has not settled is run again with tails TAIL_GROWTH times longer."""
    for attempt in range(TAIL_ATTEMPTS):
        try:
            return measure_points(job, arc, side, points, label)
        except Unsettled:
            if attempt == TAIL_ATTEMPTS - 1:
                raise
            points = [dataclasses.replace(point, longer=point.longer * TAIL_GROWTH) for point in points]


def measure_points(job: Job, arc: arc_list.Arc, side: tuple, points: list[run.Point], label: str) -> list[dict]:
    function, corner = job.function, job.corner
    arc_list.check(function, arc, side)
    steps, start = arc_list.start(function, arc, side)
    folder = run.fresh_folder(*job.folder_parts, f"{arc.name}_{side_label(side)}_{label}")
    title = f"{function.cell} {arc.name} side {side_label(side)} {corner.name}"
    deck = run.arc_deck(title, job.netlist, function.cell, function.ports, function.pins, function.output,
                        corner, steps, arc.pin, arc.edge, points, start)
    run.ngspice(folder, deck)

    vdd = corner.vdd
    pin, output = arc.pin, function.output
    columns = [f"v({pin})", f"v({output})", "i(vvdd)", f"i(v{pin})"]
    rising_in, rising_out = arc.edge == "rise", arc.output_edge == "rise"
    results = []
    for index, point in enumerate(points):
        plan = run.schedule(point, len(steps))
        data = read_point(folder, index, columns, plan)
        time, volts_in, volts_out = data["time"], data[columns[0]], data[columns[1]]
        start_level = 0.0 if rising_out else vdd
        if abs(np.interp(plan.edge, time, volts_out) - start_level) > 0.02 * vdd:
            raise measure.MeasureError(f"{folder}/point{index}.txt: X is not at its starting rail when {pin} moves")
        if not measure.settled(volts_out, vdd - start_level, vdd, SETTLED):
            raise Unsettled(f"{folder}/point{index}.txt: X has not settled by the end of the run")

        delay = measure.delay(time, volts_in, volts_out, vdd, rising_in, rising_out, plan.edge, grid.DELAY_THRESHOLD)
        slew = measure.slew(time, volts_out, vdd, rising_out, plan.edge, grid.SLEW_LOWER, grid.SLEW_UPPER)

        # the load's CV2 is taken off where the supply charges it
        load_energy = point.load_pf * 1e-12 * vdd ** 2 if rising_out else 0.0
        energy = supply_energy(time, data["i(vvdd)"], plan, vdd) - load_energy

        charge = -measure.integral(time, data[columns[3]], plan.edge, plan.stop)
        results.append({"slew_ns": point.slew_ns, "load_pf": point.load_pf, "delay_s": delay,
                        "output_slew_s": slew, "energy_j": energy, "charge_c": charge})
    run.done(folder)
    return results


def slowest(delays: list[list[float]]) -> int:
    """Index of the candidate that is slowest at the most extreme points; ties go to the larger sum."""
    table = np.array(delays)
    wins = np.sum(table == table.max(axis=0), axis=1)
    best = max(range(len(delays)), key=lambda index: (wins[index], table[index].sum()))
    return best


# SLEEP ENERGY WITH X STEADY

def quiet_states(function: logic.Function) -> list[dict]:
    """Data input levels whose set function is false, in which X stays low while SLEEP toggles."""
    return [state for state in arc_list.assignments(function.inputs) if not function.set_true(state)]


def level_label(levels: dict) -> str:
    return "&".join(("" if level else "!") + name for name, level in levels.items())


def measure_sleep(job: Job, levels: dict, edge: str) -> list[dict]:
    """Supply energy of one SLEEP edge at every slew of the grid, less leakage, with X held low."""
    function, corner = job.function, job.corner
    sleep, output, vdd = function.sleep, function.output, corner.vdd
    steps = [(name, 1) for name in function.inputs if levels[name]]
    if edge == "fall":
        steps.append((sleep, 1))
    folder = run.fresh_folder(*job.folder_parts, f"{sleep}_{edge}_quiet_{side_label(tuple(levels.items()))}")
    points = [run.Point(slew, grid.LOADS_PF[0]) for slew in grid.SLEWS_NS]
    title = f"{function.cell} {sleep} {edge} with X low, {level_label(levels)} {corner.name}"
    deck = run.arc_deck(title, job.netlist, function.cell, function.ports, function.pins, output, corner,
                        steps, sleep, edge, points)
    run.ngspice(folder, deck)

    columns = [f"v({sleep})", f"v({output})", "i(vvdd)", f"i(v{sleep})"]
    results = []
    for index, point in enumerate(points):
        plan = run.schedule(point, len(steps))
        data = read_point(folder, index, columns, plan)
        where = f"{folder}/point{index}.txt"
        time, volts_out = data["time"], data[columns[1]]
        window = time >= plan.edge
        peak = float(volts_out[window].max())
        if peak >= grid.DELAY_THRESHOLD * vdd:
            raise measure.MeasureError(f"{where}: X reaches {peak:.3g} V while SLEEP moves in {level_label(levels)}")
        if not measure.settled(volts_out, 0.0, vdd, SETTLED):
            raise measure.MeasureError(f"{where}: X has not settled low by the end of the run")

        charge = -measure.integral(time, data[columns[3]], plan.edge, plan.stop)
        results.append({"slew_ns": point.slew_ns, "energy_j": supply_energy(time, data["i(vvdd)"], plan, vdd),
                        "charge_c": charge, "peak_v": peak})
    run.done(folder)
    return results


# LEAKAGE

def leakage_states(function: logic.Function) -> list[tuple[str, dict, int | None]]:
    """Three states with their Liberty 'when', the input levels and the stored X that the run starts from."""
    inputs = function.inputs
    low = {name: 0 for name in inputs}
    high = {name: 1 for name in inputs}

    def when(levels, extra=""):
        return "&".join(("" if levels[name] else "!") + name for name in levels) + extra

    if function.sleep:
        sleep = function.sleep
        return [
            (when({sleep: 1, **low}), {sleep: 1, **low}, None),
            (when({sleep: 0, **low}), {sleep: 0, **low}, None),
            (when({sleep: 0, **high}), {sleep: 0, **high}, None),
        ]
    partial = dict(low, **{inputs[0]: 1})
    return [
        (when(low), low, None),
        (when(partial, f"&!{function.output}"), partial, 0),
        (when(high), high, None),
    ]


def measure_leakage(job: Job, index: int, when: str, levels: dict, stored: int | None) -> dict:
    function, corner = job.function, job.corner
    folder = run.fresh_folder(*job.folder_parts, f"leakage{index}")
    deck = run.leakage_deck(f"{function.cell} leakage {when} {corner.name}", job.netlist, function.cell,
                            function.ports, function.pins, function.output, corner, levels, stored)
    log = run.ngspice(folder, deck)
    current = run.printed(log, "supply_current")
    drawn = {name: run.printed(log, f"input_current_{name}") for name in function.pins}
    volts = run.printed(log, "output_volts")
    expected = function.settled(levels, stored or 0)
    if abs(volts - expected * corner.vdd) > 0.1 * corner.vdd:
        raise run.SimulationError(f"{folder}: X is {volts:.3g} V in state {when}, expected {expected}")
    if current <= 0:
        raise run.SimulationError(f"{folder}: the supply sinks {current:.3g} A in state {when}")
    # the power of every source: gate leakage through inputs held high is a large share at 25 C
    inputs = sum(drawn[name] * levels[name] * corner.vdd for name in function.pins)
    run.done(folder)
    return {"when": when, "supply_current_a": current, "input_currents_a": drawn,
            "supply_power_w": current * corner.vdd, "input_power_w": inputs,
            "power_w": current * corner.vdd + inputs}


# ONE CELL AT ONE CORNER

def characterise(jobs: list[Job], workers: int | None = None) -> dict:
    """Every arc, its side state, three leakage states and the pin charges of each job, on one pool."""
    with run.pool(workers) as executor:
        leakage, compare, sweeps = {}, {}, {}
        for job in jobs:
            for index, (when, levels, stored) in enumerate(leakage_states(job.function)):
                leakage[job.key, index] = executor.submit(measure_leakage, job, index, when, levels, stored)
            for arc in arc_list.arcs(job.function):
                if len(arc.sides) == 1:
                    sweeps[job.key, arc] = (arc.sides[0], executor.submit(
                        measure_arc, job, arc, arc.sides[0], grid_points(), "grid"))
                else:
                    compare[job.key, arc] = [executor.submit(measure_arc, job, arc, side, extreme_points(), "extremes")
                                         for side in arc.sides]

        quiet = {}
        for job in jobs:
            if job.function.sleep:
                for index, levels in enumerate(quiet_states(job.function)):
                    for edge in ("rise", "fall"):
                        quiet[job.key, index, edge] = executor.submit(measure_sleep, job, levels, edge)

        chosen = {}
        by_key = {job.key: job for job in jobs}
        for key, futures in compare.items():
            delays = [[point["delay_s"] for point in future.result()] for future in futures]
            job, arc = by_key[key[0]], key[1]
            best = slowest(delays)
            chosen[key] = [{"side": dict(side), "extreme_delays_s": row} for side, row in zip(arc.sides, delays)]
            sweeps[key] = (arc.sides[best], executor.submit(measure_arc, job, arc, arc.sides[best],
                                                             grid_points(), "grid"))

        results = {}
        for job in jobs:
            arcs_out = []
            for arc in arc_list.arcs(job.function):
                side, future = sweeps[job.key, arc]
                arcs_out.append({"pin": arc.pin, "edge": arc.edge, "output_edge": arc.output_edge,
                                 "side": dict(side), "candidates": chosen.get((job.key, arc), []),
                                 "points": future.result()})
            results[job.key] = {
                "cell": job.function.cell, "corner": job.corner.name, "vdd": job.corner.vdd,
                "temp": job.corner.temp, "slews_ns": list(grid.SLEWS_NS), "loads_pf": list(grid.LOADS_PF),
                "arcs": arcs_out,
                "leakage": [leakage[job.key, index].result() for index in range(3)],
            }
            if job.function.sleep:
                results[job.key]["sleep_energy"] = [
                    {"when": level_label(levels), "levels": levels,
                     "rise": quiet[job.key, index, "rise"].result(), "fall": quiet[job.key, index, "fall"].result()}
                    for index, levels in enumerate(quiet_states(job.function))]
    return results


def write(result: dict, out: Path) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
