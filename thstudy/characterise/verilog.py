import itertools
from pathlib import Path

import numpy as np

from thstudy.characterise import corners as grid, logic

LEVELS = {0: "0", 1: "1", None: "x"}

# specify delays are the typical Liberty's entries at this slew and load
SPECIFY_SLEW_NS = grid.SLEWS_NS[1]
SPECIFY_LOAD_PF = grid.LOADS_PF[1]


class VerilogError(Exception):
    pass


# UDP TABLES

def covers(wide: tuple, narrow: tuple) -> bool:
    return all(a == "?" or a == b for a, b in zip(wide, narrow))


def merge(rows: list[tuple], positions: range) -> list[tuple]:
    """A small set of rows with '?' that covers exactly the given rows; rows may overlap with equal results."""
    known = set(rows)
    grown = set(rows)
    while grown:
        found = set()
        for position in positions:
            groups = {}
            for row in known:
                if row[position] != "?":
                    groups.setdefault(row[:position] + row[position + 1:], set()).add(row[position])
            for rest, values in groups.items():
                if {"0", "1", "x"} <= values:
                    found.add(rest[:position] + ("?",) + rest[position:])
        grown = found - known
        known |= grown

    # widest rows first, each kept only if it covers a row not covered yet
    order = {"0": 0, "1": 1, "x": 2, "?": 3}
    left = set(rows)
    chosen = []
    for row in sorted(known, key=lambda row: (-row.count("?"), [order[item] for item in row])):
        covered = {narrow for narrow in left if covers(row, narrow)}
        if covered:
            chosen.append(row)
            left -= covered
    return sorted(chosen, key=lambda row: [order[item] for item in row])


def sequential_rows(function: logic.Function) -> list[tuple]:
    """(inputs..., stored, next) for a static gate; unknown results are left to the UDP default x."""
    rows = []
    for combination in itertools.product((0, 1, None), repeat=len(function.pins)):
        levels = dict(zip(function.pins, combination))
        inputs = tuple(LEVELS[level] for level in combination)
        for stored in (0, 1, None):
            after = function.next_state(levels, stored)
            if after is None:
                continue
            rows.append(inputs + (LEVELS[stored], LEVELS[after]))
    return merge(rows, range(len(function.pins) + 1))


def combinational_rows(function: logic.Function) -> list[tuple]:
    rows = []
    for combination in itertools.product((0, 1, None), repeat=len(function.pins)):
        after = function.next_state(dict(zip(function.pins, combination)), 0)
        if after is not None:
            rows.append(tuple(LEVELS[level] for level in combination) + (LEVELS[after],))
    return merge(rows, range(len(function.pins)))


def primitive(function: logic.Function) -> str:
    name = f"{function.cell}_{'state' if function.static else 'logic'}"
    pins = list(function.pins)
    lines = [f"primitive {name} ({function.output}, {', '.join(pins)});",
             f"  output {function.output};", f"  input {', '.join(pins)};"]
    if function.static:
        lines.append(f"  reg {function.output};")
        rows = sequential_rows(function)
        lines += ["  table", f"  // {' '.join(pins)} : {function.output} : {function.output}+"]
        lines += [f"     {' '.join(row[:-2])} : {row[-2]} : {row[-1]};" for row in rows]
    else:
        rows = combinational_rows(function)
        lines += ["  table", f"  // {' '.join(pins)} : {function.output}"]
        lines += [f"     {' '.join(row[:-1])} : {row[-1]};" for row in rows]
    lines += ["  endtable", "endprimitive"]
    return "\n".join(lines)


# SPECIFY DELAYS FROM LIBERTY

def entry(group, slew: float, load: float) -> float:
    """A table's value at one of its own grid points; a point off the grid is an error."""
    index_1 = group.get_array("index_1")[0]
    index_2 = group.get_array("index_2")[0]
    values = group.get_array("values")
    rows = np.nonzero(np.isclose(index_1, slew, rtol=1e-9, atol=0))[0]
    columns = np.nonzero(np.isclose(index_2, load, rtol=1e-9, atol=0))[0]
    if rows.size != 1 or columns.size != 1:
        raise VerilogError(f"{group.group_name}: {slew} ns and {load} pF is no point of the table "
                           f"({list(index_1)} by {list(index_2)})")
    if values.shape != (index_1.size, index_2.size):
        raise VerilogError(f"{group.group_name}: values are {values.shape}, the indices {index_1.size} by {index_2.size}")
    return float(values[rows[0], columns[0]])


def delays(library, function: logic.Function, slew: float = SPECIFY_SLEW_NS, load: float = SPECIFY_LOAD_PF) -> dict:
    """pin -> (rise, fall) of X in ns, at one grid point of the tables."""
    cells = library.get_groups("cell", function.cell)
    if len(cells) != 1:
        raise VerilogError(f"the Liberty holds {len(cells)} cells {function.cell}")
    outputs = cells[0].get_groups("pin", function.output)
    if len(outputs) != 1:
        raise VerilogError(f"{function.cell}: no output pin {function.output} in the Liberty")
    found = {}
    for timing in outputs[0].get_groups("timing"):
        pin = str(timing.get("related_pin")).strip('"')
        rise = timing.get_groups("cell_rise")
        fall = timing.get_groups("cell_fall")
        if len(rise) != 1 or len(fall) != 1:
            raise VerilogError(f"{function.cell}: the arc from {pin} lacks cell_rise or cell_fall")
        found[pin] = (entry(rise[0], slew, load), entry(fall[0], slew, load))
    if set(found) != set(function.pins):
        raise VerilogError(f"{function.cell}: Liberty arcs from {sorted(found)}, pins {list(function.pins)}")
    return found


# MODULE

def module(function: logic.Function, pin_delays: dict, command: str, corner: str) -> str:
    pins = list(function.pins)
    ports = [function.output] + pins
    instance = f"{function.cell}_{'state' if function.static else 'logic'}"
    lines = [
        f"// Generated by {command}.",
        f"// Specify delays are the {corner} Liberty's at {SPECIFY_SLEW_NS} ns input slew and {SPECIFY_LOAD_PF} pF.",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {function.cell} ({', '.join(ports)});",
        f"  output {function.output};",
        f"  input {', '.join(pins)};",
        "",
        f"  {instance} gate ({', '.join(ports)});",
        "",
        "  specify",
    ]
    for pin in pins:
        rise, fall = pin_delays[pin]
        sense = "-" if pin == function.sleep else "+"
        lines.append(f"    ({pin} {sense}=> {function.output}) = ({rise:.3f}, {fall:.3f});")
    lines += ["  endspecify", "endmodule", "`endcelldefine", "", primitive(function), ""]
    return "\n".join(lines)


def write(text: str, out: Path) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
