import multiprocessing
import os
import random
import sys
import tempfile
from pathlib import Path

from thstudy import cdl, template
from thstudy.layout import build, plan as plans

MATCH, SPLIT, GAP = 4, 0, -2      # alignment scores: a shared gate, two gates of different nets, an empty gate
PAIR_BUDGET = 20000               # states of the NMOS row search for one PMOS walk
LONG = plans.LONG                 # a long device is two row items that meet at this slot: (name, near, LONG, gate)
                                  # and (name, LONG, far, gate), which nothing may part


def long_devices(subckt, row=None) -> frozenset:
    """Names of the devices whose length is not the row's gate length: each takes two gate columns."""
    row = row or template.load()
    length = row.dbu(row.devices.gate_length_um)
    return frozenset(device.name for device in subckt.devices if row.dbu(device.l_um) != length)


def opens(item) -> bool:
    """True for the first of a long device's two items, which its second must follow."""
    return item is not None and item[2] == LONG


# ROWS

def chains(devices, rng, long=frozenset(), keep=0.9):
    """Devices of one kind in a random order that shares diffusion where it can; a long device is two items.

    A device that continues the row is taken with probability keep, or always where keep is None.
    """
    left = list(devices)
    rng.shuffle(left)
    row = []                      # (name, left net, right net) or None for a break
    end = None
    while left:
        options = [d for d in left if end in (d.drain, d.source)] if end else []
        if options and (keep is None or rng.random() < keep):
            device = rng.choice(options)
            near = end
        else:
            device = left[0]
            if row:
                row.append(None)
            near = rng.choice((device.drain, device.source))
        far = device.source if near == device.drain else device.drain
        if device.drain == device.source:
            far = near
        if device.name in long:
            row += [(device.name, near, LONG, device.gate), (device.name, LONG, far, device.gate)]
        else:
            row.append((device.name, near, far, device.gate))
        left.remove(device)
        end = far
    return row


def align(p_row, n_row):
    """Needleman-Wunsch over two rows, so that equal gate nets share a column.

    No gap opens in a row between the two items of a long device.
    """
    rows, cols = len(p_row), len(n_row)
    score = [[0] * (cols + 1) for _ in range(rows + 1)]
    move = [[None] * (cols + 1) for _ in range(rows + 1)]
    for a in range(1, rows + 1):
        score[a][0], move[a][0] = score[a - 1][0] + GAP, "p"
    for b in range(1, cols + 1):
        score[0][b], move[0][b] = score[0][b - 1] + GAP, "n"
    for a in range(1, rows + 1):
        for b in range(1, cols + 1):
            p, n = p_row[a - 1], n_row[b - 1]
            if p is None or n is None:
                pair = 0 if p is None and n is None else GAP
            else:
                pair = MATCH if p[3] == n[3] else SPLIT
            options = [(score[a - 1][b - 1] + pair, "d")]
            if not opens(n):
                options.append((score[a - 1][b] + GAP, "p"))
            if not opens(p):
                options.append((score[a][b - 1] + GAP, "n"))
            score[a][b], move[a][b] = max(options)
    columns, a, b = [], rows, cols
    while a or b:
        step = move[a][b]
        if step == "d":
            columns.append((p_row[a - 1], n_row[b - 1]))
            a, b = a - 1, b - 1
        elif step == "p":
            columns.append((p_row[a - 1], None))
            a -= 1
        else:
            columns.append((None, n_row[b - 1]))
            b -= 1
    return list(reversed(columns))


def row_text(items):
    """Slots and gates of one row from its column items."""
    slots = [None] * (len(items) + 1)
    for index, item in enumerate(items):
        if item is None:
            continue
        name, near, far, _ = item
        for slot, net in ((index, near), (index + 1, far)):
            if slots[slot] not in (None, net):
                return None
            slots[slot] = net
        if far == LONG and (index + 1 >= len(items) or not items[index + 1] or items[index + 1][0] != name):
            return None
    tokens = []
    for index, slot in enumerate(slots):
        tokens.append(slot or "-")
        if index < len(items):
            tokens.append(items[index][0] if items[index] else ".")
    return " ".join(tokens)


def candidate(subckt, rng, method="align", long=None):
    if long is None:
        long = long_devices(subckt)
    if method in ("columns", "paired"):
        columns = (columns_greedy if method == "columns" else columns_paired)(subckt, rng, long)
        if columns is None:
            return None
    else:
        p_row = chains([d for d in subckt.devices if d.kind == "p"], rng, long)
        n_row = chains([d for d in subckt.devices if d.kind == "n"], rng, long)
        if rng.random() < 0.5:
            n_row.reverse()
            n_row = [None if item is None else (item[0], item[2], item[1], item[3]) for item in n_row]
        columns = align(p_row, n_row)

    # a few empty columns, as room for wiring, never between the two columns of a long device
    for _ in range(rng.choice((0, 0, 1, 1, 2))):
        at = rng.randrange(len(columns) + 1)
        if at and any(opens(item) for item in columns[at - 1]):
            at += 1
        columns.insert(at, (None, None))
    pmos = row_text([column[0] for column in columns])
    nmos = row_text([column[1] for column in columns])
    if pmos is None or nmos is None:
        return None
    return score(columns), len(columns), pmos, nmos


def score(columns):
    """Width, and the channel density that the nets' spans make, as one figure."""
    places = {}
    for index, pair in enumerate(columns):
        for item in pair:
            if item is None:
                continue
            name, near, far, gate = item
            for net, place in ((near, 2 * index), (far, 2 * index + 2), (gate, 2 * index + 1)):
                if net not in ("VDD", "VSS", LONG):
                    places.setdefault(net, []).append(place)
    spans = [(min(value), max(value)) for value in places.values() if len(value) > 1]
    density = max((sum(1 for low, high in spans if low <= place <= high) for place in range(2 * len(columns) + 1)),
                  default=0)
    return 2 * len(columns) + 4 * density + 0.5 * sum(high - low for low, high in spans)


def columns_greedy(subckt, rng, long=frozenset()):
    """Columns built left to right, each taking a PMOS and an NMOS gate of one net where it can.

    A long device takes two columns: its second is the only choice of its row in the next column.
    """
    left = {"p": [d for d in subckt.devices if d.kind == "p"], "n": [d for d in subckt.devices if d.kind == "n"]}
    ends = {"p": None, "n": None}
    second = {"p": None, "n": None}     # (device, far net) of a long device whose first column was taken
    columns = []
    while left["p"] or left["n"] or second["p"] or second["n"]:
        options = {}
        for kind in ("p", "n"):
            if second[kind]:
                options[kind] = [(second[kind][0], LONG)]
                continue
            options[kind] = [None]
            for device in left[kind]:
                if ends[kind] is None:
                    options[kind] += [(device, device.drain), (device, device.source)]
                elif ends[kind] in (device.drain, device.source):
                    options[kind].append((device, ends[kind]))
        best, pick = None, None
        for p in options["p"]:
            for n in options["n"]:
                if p is None and n is None:
                    continue
                value = 2 * (p is not None) + 2 * (n is not None) + rng.random() * 3
                if p and n and p[0].gate == n[0].gate:
                    value += 4
                if best is None or value > best:
                    best, pick = value, (p, n)
        if pick is None:
            return None
        column = []
        for kind, choice in zip(("p", "n"), pick):
            if choice is None:
                column.append(None)
                ends[kind] = None
                continue
            device, near = choice
            if near == LONG:
                far = second[kind][1]
                column.append((device.name, LONG, far, device.gate))
                second[kind] = None
                ends[kind] = far
                continue
            far = device.source if near == device.drain else device.drain
            if device.name in long:
                column.append((device.name, near, LONG, device.gate))
                second[kind] = (device, far)
                left[kind].remove(device)
                continue
            column.append((device.name, near, far, device.gate))
            left[kind].remove(device)
            ends[kind] = far
        columns.append(tuple(column))
    return columns


def walk(devices, rng):
    """Devices of one kind in a random walk that breaks only where no unused device continues it, so a row
    with a trail through every device comes out unbroken."""
    return chains(devices, rng, keep=None)


def follow(p_row, devices, rng, budget=PAIR_BUDGET):
    """An NMOS row whose every column takes the gate net of the PMOS above it, searched depth first.

    Where no unused device of that gate continues the row, the column is left empty in the NMOS row.
    None once the search has visited budget states without placing every column.
    """
    by_gate = {}
    for device in devices:
        by_gate.setdefault(device.gate, []).append(device)
    for group in by_gate.values():
        rng.shuffle(group)
    used, row, visits = set(), [], [0]

    def options(item, end):
        if item is None:
            return [None]
        found = []
        for device in by_gate.get(item[3], []):
            if device.name in used:
                continue
            if end is None:
                found += [(device, device.drain), (device, device.source)]
            elif end in (device.drain, device.source):
                found.append((device, end))
        return found + [None]

    def place(index, end):
        visits[0] += 1
        if visits[0] > budget:
            return False
        if index == len(p_row):
            return True
        for choice in options(p_row[index], end):
            if choice is None:
                row.append(None)
                if place(index + 1, None):
                    return True
                row.pop()
                continue
            device, near = choice
            far = device.source if near == device.drain else device.drain
            used.add(device.name)
            row.append((device.name, near, far, device.gate))
            if place(index + 1, far):
                return True
            row.pop()
            used.discard(device.name)
        return False

    if not place(0, None):
        return None
    rest = [device for device in devices if device.name not in used]
    return row + ([None] if rest and row and row[-1] is not None else []) + walk(rest, rng)


def columns_paired(subckt, rng, long=frozenset()):
    """Columns in which the PMOS and NMOS gates share one net wherever both rows have a device.

    A static threshold gate whose networks are written so that each input gates the same number
    of devices in both (the four-input cells) then has an order in which every gate column runs
    straight through the cell and the channel carries only the joins between columns. Long
    devices are not paired, so a plan with any gives no candidate.
    """
    if long:
        return None
    p_row = walk([d for d in subckt.devices if d.kind == "p"], rng)
    n_row = follow(p_row, [d for d in subckt.devices if d.kind == "n"], rng)
    if n_row is None:
        return None
    p_row += [None] * (len(n_row) - len(p_row))
    return list(zip(p_row, n_row))


# SEARCH

def plan_text(cell, pmos, nmos, left, right, metal2, search, retries=0, pins="via"):
    text = (f'cell = "{cell}"\n'
            f'search = "{search}"\n'
            f'pmos = "{pmos}"\n'
            f'nmos = "{nmos}"\n'
            f"left = {left}\n"
            f"right = {right}\n"
            f"metal2 = {'true' if metal2 else 'false'}\n")
    text += f"retries = {retries}\n" if retries else ""
    return text + (f'pins = "{pins}"\n' if pins != "via" else "")


def orders(subckt, rng, tries, method="align"):
    """Distinct candidates ranked by score, and the number of tries that had no column assignment."""
    seen, ranked, failed = set(), [], 0
    long = long_devices(subckt)
    for _ in range(tries):
        found = candidate(subckt, rng, method, long)
        if found is None:
            failed += 1
            continue
        value, columns, pmos, nmos = found
        if (pmos, nmos) in seen:
            continue
        seen.add((pmos, nmos))
        ranked.append((value, columns, pmos, nmos))
    ranked.sort(key=lambda item: (item[0], item[2], item[3]))
    return ranked, failed


def pool_size():
    """Cores this process may run on, less one left free."""
    return max(len(os.sched_getaffinity(0)) - 1, 1)


def exchanged(text, first, second):
    """CDL text with the gate nets first and second exchanged on every device line."""
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][:1].upper() == "M" and len(tokens) > 2 and tokens[2] in (first, second):
            tokens[2] = second if tokens[2] == first else first
            line = " ".join(tokens)
        lines.append(line)
    return "\n".join(lines) + "\n"


def attempt(job):
    """Route one plan; with an exchange, it closes only where the exchanged schematic closes too."""
    cell, folder, text, exchange = job
    schematic = (Path(folder) / f"{cell}.cdl").read_text()
    variants = [schematic] + ([exchanged(schematic, *exchange)] if exchange else [])
    width = None
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / f"{cell}.plan.toml"
        path.write_text(text)
        for index, variant in enumerate(variants):
            (Path(scratch) / f"{cell}.cdl").write_text(variant)
            try:
                layout = build.build(path)
            except (build.LayoutError, plans.PlanError) as error:
                where = f"with {' and '.join(exchange)} exchanged: " if index else ""
                return text, None, where + str(error)
            width = width or layout.top_cell().bbox().width()
    return text, width, ""


def search(cell, folder, seed, tries, spares=((0, 0), (1, 1), (0, 1), (1, 0)), workers=None, limit=None, progress=None,
           metal2_options=(False, True), method="align", retries=0, exchange=None, pins="via"):
    """Random device orders, aligned and ranked by width, each routed until the narrowest one closes."""
    rng = random.Random(seed)
    subckt = cdl.read(Path(folder) / f"{cell}.cdl", cell)
    ranked, failed = orders(subckt, rng, tries, method)
    if failed:
        print(f"thstudy search: warning: {failed} of {tries} tries of {cell} had no column assignment "
              f"and were dropped", file=sys.stderr, flush=True)

    command = f"thstudy search {cell} --seed {seed} --tries {tries}"
    if limit is not None:
        command += f" --limit {limit}"
    command += {(False,): " --metal2 no", (True,): " --metal2 only"}.get(tuple(metal2_options), "")
    if method != "align":
        command += f" --method {method}"
    if retries:
        command += f" --retries {retries}"
    if exchange:
        command += f" --exchange {' '.join(exchange)}"
    if pins != "via":
        command += f" --pins {pins}"
    jobs = [(cell, str(folder), plan_text(cell, pmos, nmos, left, right, metal2, command, retries, pins), exchange)
            for metal2 in metal2_options
            for value, columns, pmos, nmos in ranked[:limit] for left, right in spares]
    workers = workers or pool_size()
    results = []
    with multiprocessing.Pool(workers) as pool:
        for text, width, error in pool.imap(attempt, jobs, chunksize=1):
            results.append((text, width, error))
            if progress:
                progress(text, width, error)
            if width is not None:
                pool.terminate()
                break
    return results
