import itertools
import json
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from thstudy.characterise import corners as grid, logic

DELAY_TEMPLATE = "delay_5x5"
ENERGY_TEMPLATE = "energy_5x5"
PASSIVE_TEMPLATE = "passive_energy_5"

# the library's max_transition, which every output's max_capacitance is derived against
MAX_TRANSITION_NS = grid.SLEWS_NS[-1]
LIMIT_CORNER = "slow_1p08V_125C"

# library attributes taken from the kit's Liberty of the same corner
KEPT = ("delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
        "time_unit", "voltage_unit", "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
        "default_input_pin_cap", "default_leakage_power_density", "default_max_fanout", "default_output_pin_cap",
        "input_threshold_pct_fall", "input_threshold_pct_rise", "nom_process", "nom_temperature", "nom_voltage",
        "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
        "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_upper_threshold_pct_rise")

# units of the values written: ns, pF, pJ (pF times V squared) and pW, checked against the kit's header
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW", "current_unit": "1uA"}


class LibertyError(Exception):
    pass


def number(value: float) -> str:
    return f"{value:.6g}"


def quoted(text: str) -> EscapedString:
    return EscapedString(text)


def row(values) -> EscapedString:
    return quoted(", ".join(number(value) for value in values))


# KIT HEADER

def kit_header(corner: str) -> Group:
    path = grid.kit_liberty(corner)
    if not path.is_file():
        raise LibertyError(f"{path}: no kit Liberty for corner {corner}")
    # only the header is kept, so the kit's cells are cut off before parsing
    text = path.read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if first is None:
        raise LibertyError(f"{path}: no cell group")
    try:
        libraries = [parse_liberty(text[:first.start()] + "}\n")]
    except Exception as error:
        raise LibertyError(f"{path}: the header does not parse ({error})") from None
    if len(libraries) != 1:
        raise LibertyError(f"{path}: {len(libraries)} libraries")
    kit = libraries[0]
    for name, unit in UNITS.items():
        if str(kit.get(name)).strip('"') != unit:
            raise LibertyError(f"{path}: {name} is {kit.get(name)}, the writer assumes {unit}")
    if [str(value) for value in kit.get("capacitive_load_unit")] != ["1", "pf"]:
        raise LibertyError(f"{path}: capacitive_load_unit is {kit.get('capacitive_load_unit')}, not (1,pf)")
    return kit


# TABLES

def table(name: str, template: str, values: np.ndarray) -> Group:
    group = Group(name, args=[template])
    group.attributes = [
        Attribute("index_1", [row(grid.SLEWS_NS)]),
        Attribute("index_2", [row(grid.LOADS_PF)]),
        Attribute("values", [row(line) for line in values]),
    ]
    return group


def passive_table(name: str, values) -> Group:
    group = Group(name, args=[PASSIVE_TEMPLATE])
    group.attributes = [Attribute("index_1", [row(grid.SLEWS_NS)]), Attribute("values", [row(values)])]
    return group


def grid_values(arc: dict, key: str, scale: float) -> np.ndarray:
    points = {(point["slew_ns"], point["load_pf"]): point[key] for point in arc["points"]}
    try:
        return np.array([[points[slew, load] * scale for load in grid.LOADS_PF] for slew in grid.SLEWS_NS])
    except KeyError as missing:
        raise LibertyError(f"{arc['pin']} {arc['edge']}: no point at {missing}") from None


def templates() -> list[Group]:
    delay = Group("lu_table_template", args=[DELAY_TEMPLATE], attributes=[
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [row(grid.SLEWS_NS)]),
        Attribute("index_2", [row(grid.LOADS_PF)]),
    ])
    energy = Group("power_lut_template", args=[ENERGY_TEMPLATE], attributes=[
        Attribute("variable_1", "input_transition_time"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [row(grid.SLEWS_NS)]),
        Attribute("index_2", [row(grid.LOADS_PF)]),
    ])
    passive = Group("power_lut_template", args=[PASSIVE_TEMPLATE], attributes=[
        Attribute("variable_1", "input_transition_time"),
        Attribute("index_1", [row(grid.SLEWS_NS)]),
    ])
    return [delay, energy, passive]


# OUTPUT LOAD LIMIT

def crossing_load(transitions, limit_ns: float, where: str) -> float:
    """Load at which a transition curve over the grid's loads first reaches limit_ns, read linearly."""
    transitions = list(transitions)
    if len(transitions) != len(grid.LOADS_PF):
        raise LibertyError(f"{where}: {len(transitions)} transitions for {len(grid.LOADS_PF)} loads")
    if transitions[0] > limit_ns:
        raise LibertyError(f"{where}: the transition is {transitions[0]:.4g} ns at the lightest load, "
                           f"past the limit of {limit_ns:.4g} ns")
    for index in range(len(transitions) - 1):
        low, high = transitions[index], transitions[index + 1]
        if high > limit_ns:
            share = (limit_ns - low) / (high - low)
            return grid.LOADS_PF[index] + share * (grid.LOADS_PF[index + 1] - grid.LOADS_PF[index])
    return grid.LOADS_PF[-1]


def max_capacitance(results: list[dict], limit_ns: float = MAX_TRANSITION_NS) -> float:
    """The least load, over the results given, at which the output's slowest transition reaches the limit."""
    if not results:
        raise LibertyError("no results to derive max_capacitance from")
    loads = []
    for result in results:
        if not result.get("arcs"):
            raise LibertyError(f"{result.get('cell')} {result.get('corner')}: no arcs to derive max_capacitance from")
        tables = [grid_values(arc, "output_slew_s", 1e9) for arc in result["arcs"]]
        slowest = np.max(np.array(tables), axis=(0, 1))
        loads.append(crossing_load(slowest, limit_ns, f"{result['cell']} {result['corner']}"))
    return min(loads)


# CELLS

def statetable(function: logic.Function, node: str) -> Group:
    rows = []
    for levels in itertools.product((0, 1), repeat=len(function.inputs)):
        state = dict(zip(function.inputs, levels))
        held = function.settled(state, 0) != function.settled(state, 1)
        result = "N" if held else "H" if function.settled(state, 0) else "L"
        rows.append(" ".join("H" if level else "L" for level in levels) + f" : - : {result}")
    return Group("statetable", args=[quoted(" ".join(function.inputs)), quoted(node)],
                 attributes=[Attribute("table", quoted(", ".join(rows)))])


def lef_area(path: Path) -> float:
    if not path.is_file():
        raise LibertyError(f"{path}: no LEF to take the area from")
    sizes = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.MULTILINE)
    if len(sizes) != 1:
        raise LibertyError(f"{path}: {len(sizes)} SIZE lines")
    return round(float(sizes[0][0]) * float(sizes[0][1]), 4)


def footprint(cell: str) -> str:
    return re.sub(r"_\d+$", "", cell)


def sleep_power(function: logic.Function, result: dict) -> list[Group]:
    """SLEEP's own energy with X held low, one group for each input state that keeps X low."""
    entries = result.get("sleep_energy")
    if not entries:
        raise LibertyError(f"{function.cell}: no SLEEP energy with X held low")
    groups = []
    for entry in entries:
        tables = []
        for edge in ("rise", "fall"):
            points = {point["slew_ns"]: point["energy_j"] for point in entry[edge]}
            try:
                tables.append(passive_table(f"{edge}_power", [points[slew] * 1e12 for slew in grid.SLEWS_NS]))
            except KeyError as missing:
                raise LibertyError(f"{function.cell}: no SLEEP {edge} energy at slew {missing} "
                                   f"in state {entry['when']}") from None
        groups.append(Group("internal_power", attributes=[Attribute("when", quoted(entry["when"]))], groups=tables))
    return groups


def cell_group(function: logic.Function, result: dict, area: float, load_limit: float) -> Group:
    vdd = result["vdd"]
    if result["cell"] != function.cell:
        raise LibertyError(f"results of {result['cell']} given for {function.cell}")
    arcs = {(arc["pin"], arc["edge"]): arc for arc in result["arcs"]}
    cell = Group("cell", args=[function.cell])
    leakage = result["leakage"]
    if len(leakage) != 3:
        raise LibertyError(f"{function.cell}: {len(leakage)} leakage states, expected 3")
    powers = [state["power_w"] * 1e12 for state in leakage]
    cell.attributes = [Attribute("area", number(area)),
                       Attribute("cell_footprint", quoted(footprint(function.cell))),
                       Attribute("cell_leakage_power", number(sum(powers) / len(powers)))]
    for state, power in zip(leakage, powers):
        cell.groups.append(Group("leakage_power", attributes=[
            Attribute("value", number(power)), Attribute("when", quoted(state["when"]))]))

    # inputs
    for pin in function.pins:
        try:
            rise, fall = arcs[pin, "rise"], arcs[pin, "fall"]
        except KeyError:
            raise LibertyError(f"{function.cell}: no rise and fall arcs of {pin}") from None
        # charge over swing at the second slew and the lightest load
        at = (grid.SLEWS_NS[1], grid.LOADS_PF[0])
        charges = []
        for arc in (rise, fall):
            found = [point["charge_c"] for point in arc["points"] if (point["slew_ns"], point["load_pf"]) == at]
            if len(found) != 1:
                raise LibertyError(f"{function.cell}: no point {at} in the {arc['edge']} arc of {pin}")
            charges.append(abs(found[0]) / vdd * 1e12)
        group = Group("pin", args=[pin], attributes=[
            Attribute("direction", quoted("input")),
            Attribute("capacitance", number(sum(charges) / 2)),
            Attribute("rise_capacitance", number(charges[0])),
            Attribute("fall_capacitance", number(charges[1])),
            Attribute("max_transition", number(MAX_TRANSITION_NS)),
        ])
        if pin == function.sleep:
            group.groups += sleep_power(function, result)
        cell.groups.append(group)

    # output
    output = Group("pin", args=[function.output], attributes=[Attribute("direction", quoted("output"))])
    if function.static:
        node = "I" + function.output
        cell.groups.append(statetable(function, node))
        cell.groups.append(Group("pin", args=[node], attributes=[
            Attribute("direction", quoted("internal")), Attribute("internal_node", quoted(node))]))
        output.attributes.append(Attribute("state_function", quoted(node)))
    else:
        output.attributes.append(Attribute("function", quoted(function.liberty_function())))
    output.attributes += [Attribute("min_capacitance", number(grid.LOADS_PF[0])),
                          Attribute("max_capacitance", number(load_limit))]

    for pin in function.pins:
        inverting = pin == function.sleep
        timing = Group("timing", attributes=[
            Attribute("related_pin", quoted(pin)),
            Attribute("timing_sense", "negative_unate" if inverting else "positive_unate"),
            Attribute("timing_type", "combinational"),
        ])
        energy = Group("internal_power", attributes=[Attribute("related_pin", quoted(pin))])
        if {arcs[pin, "rise"]["output_edge"], arcs[pin, "fall"]["output_edge"]} != {"rise", "fall"}:
            raise LibertyError(f"{function.cell}: the two arcs of {pin} do not move X both ways")
        for edge in ("rise", "fall"):
            arc = arcs[pin, edge]
            out = arc["output_edge"]
            timing.groups.append(table(f"cell_{out}", DELAY_TEMPLATE, grid_values(arc, "delay_s", 1e9)))
            timing.groups.append(table(f"{out}_transition", DELAY_TEMPLATE, grid_values(arc, "output_slew_s", 1e9)))
            energy.groups.append(table(f"{out}_power", ENERGY_TEMPLATE, grid_values(arc, "energy_j", 1e12)))
        timing.groups.sort(key=lambda group: ("cell_rise", "rise_transition", "cell_fall",
                                              "fall_transition").index(group.group_name))
        energy.groups.sort(key=lambda group: group.group_name != "rise_power")
        output.groups += [timing, energy]
    cell.groups.append(output)
    return cell


# LIBRARY

def library(name: str, corner: str, cells: list[tuple[logic.Function, dict, float, float]]) -> Group:
    """One corner's library; each cell comes with its results, its area and its output's max_capacitance."""
    kit = kit_header(corner)
    setting = grid.CORNERS[corner]
    lib = Group("library", args=[f"{name}_{corner}"])
    lib.attributes = [Attribute(key, kit.get(key)) for key in KEPT if key in kit]
    lib.attributes += [
        Attribute("default_max_capacitance", number(grid.LOADS_PF[-1])),
        Attribute("default_max_transition", number(MAX_TRANSITION_NS)),
        Attribute("default_operating_conditions", corner),
    ]
    if abs(float(kit.get("nom_voltage")) - setting.vdd) > 1e-9 or abs(float(kit.get("nom_temperature")) - setting.temp) > 1e-9:
        raise LibertyError(f"kit Liberty of {corner} is at {kit.get('nom_voltage')} V {kit.get('nom_temperature')} C")
    conditions = kit.get_group("operating_conditions")
    lib.groups.append(Group("operating_conditions", args=[corner], attributes=list(conditions.attributes)))
    lib.groups += templates()
    for function, result, area, load_limit in cells:
        if result["corner"] != corner:
            raise LibertyError(f"{function.cell}: results of corner {result['corner']} given for {corner}")
        if result["slews_ns"] != list(grid.SLEWS_NS) or result["loads_pf"] != list(grid.LOADS_PF):
            raise LibertyError(f"{function.cell}: results on another grid than the library's")
        lib.groups.append(cell_group(function, result, area, load_limit))
    return lib


def write(lib: Group, out: Path, command: str) -> None:
    text = f"/* Generated by {command}. */\n" + str(lib) + "\n"
    parse_liberty(text)     # the file must read back
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


def read(path: Path) -> Group:
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path}: does not parse ({error})") from None


def results(folder: Path, cell: str) -> dict:
    path = folder / f"{cell}.json"
    if not path.is_file():
        raise LibertyError(f"{path}: no characterisation results")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: does not parse ({error})") from None
