import itertools
from dataclasses import dataclass

from thstudy.characterise.logic import Function


@dataclass(frozen=True)
class Arc:
    pin: str
    edge: str                  # of the pin: "rise" or "fall"
    output_edge: str           # of X
    sides: tuple               # candidate side states, each a tuple of (pin, level)

    @property
    def name(self) -> str:
        return f"{self.pin}_{self.edge}"


def assignments(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def arcs(function: Function) -> list[Arc]:
    found = []
    for pin in function.inputs:
        others = [name for name in function.inputs if name != pin]
        switching = []
        for side in assignments(others):
            low = dict(side, **{pin: 0})
            high = dict(side, **{pin: 1})
            if not function.set_true(low) and function.set_true(high):
                switching.append(tuple(side.items()))
        # a static gate falls only when the last high input falls
        clearing = [tuple((name, 0) for name in others)]
        if function.sleep:
            sleep = ((function.sleep, 0),)
            found.append(Arc(pin, "rise", "rise", tuple(side + sleep for side in switching)))
            found.append(Arc(pin, "fall", "fall", tuple(side + sleep for side in switching)))
        else:
            found.append(Arc(pin, "rise", "rise", tuple(switching)))
            found.append(Arc(pin, "fall", "fall", tuple(clearing)))

    if function.sleep:
        awake = tuple(tuple(state.items()) for state in assignments(function.inputs) if function.set_true(state))
        found.append(Arc(function.sleep, "rise", "fall", awake))
        found.append(Arc(function.sleep, "fall", "rise", awake))
    return found


def held(function: Function, arc: Arc, side: tuple) -> dict:
    """Every pin's level just before the measured edge, which a sleep-gated cell's run starts from.

    Awake in DATA the header's source drains into xb for hundreds of nanoseconds, so an input fall
    from a state held that long is slower than one reached by a preamble.
    """
    if function.static:
        raise ValueError(f"{function.cell} stores X, so its levels alone give no state to start from")
    levels = {name: 0 for name in function.pins}
    levels.update(dict(side))
    levels[arc.pin] = 0 if arc.edge == "rise" else 1
    return levels


def preamble(function: Function, arc: Arc, side: tuple) -> list[tuple[str, int]]:
    """Input steps from every pin low (X low) to the state just before the measured edge."""
    side = dict(side)
    steps = []
    if arc.pin == function.sleep:
        if arc.edge == "fall":
            steps.append((function.sleep, 1))
        steps += [(name, 1) for name in function.inputs if side.get(name)]
        return steps

    if arc.edge == "rise":
        return [(name, 1) for name in function.inputs if name != arc.pin and side.get(name)]

    if function.sleep:
        # raise the pin first, then the side inputs that complete the set function
        steps.append((arc.pin, 1))
        steps += [(name, 1) for name in function.inputs if name != arc.pin and side.get(name)]
        return steps

    # static: every input high sets X, then every other input falls while X holds
    steps += [(name, 1) for name in function.inputs]
    steps += [(name, 0) for name in function.inputs if name != arc.pin]
    return steps


def start(function: Function, arc: Arc, side: tuple) -> tuple[list[tuple[str, int]], dict]:
    """The input steps of a run and every pin's level at its operating point.

    A sleep-gated cell's X follows its levels, so its run starts settled in the levels before the
    edge and takes no step. A static cell stores X, so its run starts with every pin low and
    reaches them by its preamble.
    """
    if function.sleep:
        return [], held(function, arc, side)
    return preamble(function, arc, side), {name: 0 for name in function.pins}


def check(function: Function, arc: Arc, side: tuple) -> None:
    """The start of the run leaves X at the start of the measured edge, and the edge switches it."""
    if arc.pin in dict(side):
        raise ValueError(f"{function.cell} {arc.name}: the side state {side} sets the measured pin")
    steps, levels = start(function, arc, side)
    levels = dict(levels)
    stored = function.settled(levels, 0)
    for name, level in steps:
        levels[name] = level
        stored = function.settled(levels, stored)
    if any(levels[name] != level for name, level in side):
        raise ValueError(f"{function.cell} {arc.name}: the start of the run misses the side state {side}")
    before = 1 if arc.output_edge == "fall" else 0
    levels[arc.pin] = 1 if arc.edge == "rise" else 0
    after = function.settled(levels, stored)
    if stored != before or after != 1 - before:
        raise ValueError(f"{function.cell} {arc.name}: X does not {arc.output_edge} in side state {side}")
