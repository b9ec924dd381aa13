import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from thstudy import cdl

TOKEN = re.compile(r"\s*(?:([A-Z][A-Z0-9_]*)|([!&|()]))")


class LogicError(Exception):
    pass


# SET FUNCTION EXPRESSIONS

def tokens(expression: str) -> list[str]:
    found, position = [], 0
    expression = expression.rstrip()
    while position < len(expression):
        match = TOKEN.match(expression, position)
        if not match:
            raise LogicError(f"cannot read '{expression[position:].strip()}' in '{expression}'")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


def parse(expression: str):
    """Tree of ("or"|"and", [terms]), ("not", term) and pin names."""
    items = tokens(expression)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take(expected=None):
        nonlocal position
        item = peek()
        if item is None or (expected and item != expected):
            raise LogicError(f"'{expression}' ends early or misses '{expected}'")
        position += 1
        return item

    def either():
        terms = [both()]
        while peek() == "|":
            take("|")
            terms.append(both())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def both():
        terms = [unary()]
        while peek() == "&":
            take("&")
            terms.append(unary())
        return terms[0] if len(terms) == 1 else ("and", terms)

    def unary():
        item = take()
        if item == "!":
            return ("not", unary())
        if item == "(":
            tree = either()
            take(")")
            return tree
        if item in "&|)":
            raise LogicError(f"'{item}' out of place in '{expression}'")
        return item

    tree = either()
    if peek() is not None:
        raise LogicError(f"'{peek()}' out of place in '{expression}'")
    return tree


def names(tree) -> set[str]:
    if isinstance(tree, str):
        return {tree}
    if tree[0] == "not":
        return names(tree[1])
    return set().union(*(names(term) for term in tree[1]))


def literal_set(tree) -> frozenset:
    """One product term as the set of its literals, each in Liberty form."""
    if isinstance(tree, tuple) and tree[0] == "and":
        return frozenset().union(*(literal_set(term) for term in tree[1]))
    return frozenset([liberty_text(tree, top=False)])


def repeated_terms(tree) -> list[str]:
    """Product terms of a sum that appear more than once, in whichever order their literals are written."""
    terms = tree[1] if isinstance(tree, tuple) and tree[0] == "or" else [tree]
    seen, repeated = set(), []
    for term in terms:
        literals = literal_set(term)
        if literals in seen:
            repeated.append(liberty_text(term))
        seen.add(literals)
    return repeated


def value(tree, levels: dict):
    """Three-valued: levels hold 0, 1 or None for unknown; the result likewise."""
    if isinstance(tree, str):
        return levels[tree]
    if tree[0] == "not":
        inner = value(tree[1], levels)
        return None if inner is None else 1 - inner
    results = [value(term, levels) for term in tree[1]]
    dominant = 1 if tree[0] == "or" else 0
    if dominant in results:
        return dominant
    return None if None in results else 1 - dominant


def liberty_text(tree, top=True) -> str:
    if isinstance(tree, str):
        return tree
    if tree[0] == "not":
        return "!" + liberty_text(tree[1], False)
    joined = ("|" if tree[0] == "or" else "&").join(liberty_text(term, False) for term in tree[1])
    return joined if top else f"({joined})"


# CELL FUNCTIONS

@dataclass(frozen=True)
class Function:
    cell: str
    inputs: tuple[str, ...]      # data inputs in port order
    output: str
    ports: tuple[str, ...]       # subcircuit order
    set_tree: object
    sleep: str | None = None     # sleep-gated cells: the active-high sleep pin

    @property
    def static(self) -> bool:
        return self.sleep is None

    @property
    def pins(self) -> tuple[str, ...]:
        return self.inputs + ((self.sleep,) if self.sleep else ())

    def set_true(self, levels: dict) -> bool:
        return value(self.set_tree, levels) == 1

    def settled(self, levels: dict, stored: int) -> int:
        """X after settling from known levels; stored is X before (static cells only)."""
        if self.sleep and levels[self.sleep]:
            return 0
        if self.set_true(levels):
            return 1
        if self.sleep or not any(levels[name] for name in self.inputs):
            return 0
        return stored

    def next_state(self, levels: dict, stored):
        """Three-valued: unknown levels (None) and an unknown stored X are tried both ways."""
        unknown = [name for name in self.pins if levels[name] is None]
        outcomes = set()
        for choice in itertools.product((0, 1), repeat=len(unknown)):
            known = dict(levels, **dict(zip(unknown, choice)))
            for before in ((0, 1) if stored is None else (stored,)):
                outcomes.add(self.settled(known, before))
        return outcomes.pop() if len(outcomes) == 1 else None

    def liberty_function(self) -> str:
        text = liberty_text(self.set_tree)
        if self.sleep:
            return f"!{self.sleep} & {liberty_text(self.set_tree, top=False)}"
        return text


def load(folder: str | Path) -> Function:
    folder = Path(folder)
    cell = folder.name
    path = folder / f"{cell}.logic.toml"
    if not path.is_file():
        raise LogicError(f"{path}: no such file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LogicError(f"{path}: {error}") from None
    unknown = set(table) - {"set", "sleep"}
    if unknown or "set" not in table:
        raise LogicError(f"{path}: needs 'set', and may hold 'sleep' only (found {sorted(table)})")

    try:
        subckt = cdl.read(folder / f"{cell}.cdl", cell)
    except cdl.CdlError as error:
        raise LogicError(str(error)) from None
    outputs = [port for port in subckt.ports if subckt.directions[port] == "OUTPUT"]
    if len(outputs) != 1:
        raise LogicError(f"{cell}: one output expected, found {outputs}")
    sleep = table.get("sleep")
    inputs = tuple(port for port in subckt.ports if subckt.directions[port] == "INPUT" and port != sleep)
    if sleep is not None and subckt.directions.get(sleep) != "INPUT":
        raise LogicError(f"{path}: sleep pin {sleep} is no input of {cell}")

    tree = parse(table["set"])
    repeated = repeated_terms(tree)
    if repeated:
        raise LogicError(f"{path}: the set function repeats the product term {', '.join(repeated)}; "
                         f"write each term once")
    if names(tree) != set(inputs):
        raise LogicError(f"{path}: the set function names {sorted(names(tree))}, the inputs are {list(inputs)}")
    return Function(cell, inputs, outputs[0], subckt.ports, tree, sleep)
