import heapq
from dataclasses import dataclass, field

import numpy as np

M1, POLY, M2 = 0, 1, 2
WIRE, FAT, VIA, PIN = 0, 1, 2, 3   # wire square; Cont landing or poly pad; Via1 landing; pin bar
TYPES = {M1: (WIRE, FAT, VIA, PIN), POLY: (WIRE, FAT), M2: (WIRE, VIA)}


class RouteError(Exception):
    pass


class CrowdedPin(RouteError):
    def __init__(self, net):
        super().__init__(f"{net}: no free Metal1 to grow a piece to its minimum area")
        self.net = net


@dataclass
class Terminal:
    name: str
    candidates: list          # (layer, i, j), any one will do
    kind: int = WIRE          # FAT where a diffusion contact lands, PIN for a pin bar
    reach: int = 0            # Metal2 nodes kept each side of the landing for a block router's jog


@dataclass
class Net:
    name: str
    terminals: list
    rail_row: int | None = None       # Metal1 row whose nodes drop a stub into the rail


@dataclass
class Tree:
    nodes: dict = field(default_factory=dict)      # (layer, i, j) -> WIRE, FAT, VIA or PIN
    contacts: dict = field(default_factory=dict)   # terminal index -> (layer, i, j)
    cuts: set = field(default_factory=set)         # (layer below, i, j): poly contacts and Via1
    stubs: list = field(default_factory=list)      # (i, j) dropping into the rail
    reserved: set = field(default_factory=set)     # Metal2 nodes held for a block router, never drawn


@dataclass
class Shapes:
    """Sizes and spacings of the routing layers, in nm."""

    step: tuple                       # (x, y) grid step
    half: dict                        # (layer, type) -> (half width, half height)
    space: dict                       # layer -> minimum space


@dataclass
class Costs:
    via: float = 6.0                  # a poly contact
    via1: float = 40.0                # a Metal2 jumper is the last resort
    poly: float = 1.3                 # poly is resistive
    metal2: float = 3.0
    bend: float = 0.6


def kernel(shapes: Shapes, layer: int, occupant: int, victim: int):
    """Grid offsets at which a victim shape breaks spacing to an occupant of another net."""
    ax, ay = shapes.half[(layer, occupant)]
    bx, by = shapes.half[(layer, victim)]
    space = shapes.space[layer]
    sx, sy = shapes.step
    reach_i = (ax + bx + space) // sx + 1
    reach_j = (ay + by + space) // sy + 1
    offsets = []
    for di in range(-reach_i, reach_i + 1):
        for dj in range(-reach_j, reach_j + 1):
            gap_x = max(abs(di) * sx - ax - bx, 0)
            gap_y = max(abs(dj) * sy - ay - by, 0)
            if gap_x * gap_x + gap_y * gap_y < space * space:
                offsets.append((di, dj))
    return offsets


def shift(target, source, di, dj, sign):
    """target[i + di, j + dj] += sign * source[i, j], clipped to the grid."""
    columns, rows = source.shape
    a0, a1 = max(di, 0), columns + min(di, 0)
    b0, b1 = max(dj, 0), rows + min(dj, 0)
    if a0 < a1 and b0 < b1:
        target[a0:a1, b0:b1] += sign * source[a0 - di:a1 - di, b0 - dj:b1 - dj]


class Grid:
    """Poly, Metal1 and Metal2 on one grid, routed by negotiation.

    Every node is a square of its layer's wire width, or a contact or via landing.
    Two nets conflict wherever their shapes break the layer's spacing, measured
    exactly from the shapes, so the result needs no coarser rule. Each pass
    reroutes every net, and nodes where nets still clash grow dearer.
    """

    def __init__(self, columns, rows, shapes: Shapes, legal, fixed=None, costs=None, metal2=False):
        self.columns, self.rows = columns, rows
        self.shapes = shapes
        self.legal = legal                # (layer, type) -> bool array [columns, rows]
        self.fixed = fixed or {}          # net -> (layer, type) -> bool array: blocked for the others
        self.costs = costs or Costs()
        self.layers = (M1, POLY, M2) if metal2 else (M1, POLY)
        self.kernels = {(layer, a, b): kernel(shapes, layer, a, b)
                        for layer in self.layers for a in TYPES[layer] for b in TYPES[layer]}
        self.kernel_sets = {key: set(value) for key, value in self.kernels.items()}
        self.avoid = {}                   # net -> node -> extra cost, where a same-net gap could not be filled
        self.clashing = []                # nets left clashing by the last negotiation

    # OCCUPANCY

    def blank(self):
        return {(layer, kind): np.zeros((self.columns, self.rows))
                for layer in self.layers for kind in TYPES[layer]}

    def stamp(self, maps, tree, sign):
        occupied = {}
        for (layer, i, j), kind in tree.nodes.items():
            occupied.setdefault((layer, kind), []).append((i, j))
        for (layer, kind), nodes in occupied.items():
            grid = np.zeros((self.columns, self.rows))
            across, up = zip(*nodes)
            grid[list(across), list(up)] = 1.0
            for victim in TYPES[layer]:
                target = maps[(layer, victim)]
                for di, dj in self.kernels[(layer, kind, victim)]:
                    shift(target, grid, di, dj, sign)

    def fixed_for(self, net):
        blocked = {}
        for other, maps in self.fixed.items():
            if other == net:
                continue
            for key, array in maps.items():
                blocked[key] = array if key not in blocked else (blocked[key] | array)
        return blocked

    # NEGOTIATION

    def route(self, nets, passes=60):
        trees, own = {}, {}
        total = self.blank()
        history = {key: np.zeros((self.columns, self.rows)) for key in total}
        wanted = self.wanted(nets)
        blocked = {net.name: self.fixed_for(net.name) for net in nets}

        pressure = 0.5
        clashes = {}
        for _ in range(passes):
            for net in nets:
                if net.name in own:
                    for key in total:
                        total[key] -= own[net.name][key]
                cost = {key: (1.0 + history[key]) * (1.0 + pressure * total[key]) for key in total}
                trees[net.name] = self.route_net(net, cost, blocked[net.name], wanted[net.name])
                own[net.name] = self.blank()
                self.stamp(own[net.name], trees[net.name], +1)
                for key in total:
                    total[key] += own[net.name][key]

            clashes = self.clashes(trees, total, own)
            if not clashes:
                return trees
            for key, nodes in clashes.items():
                for node in nodes:
                    history[key][node] += 1.0
            pressure *= 1.5

        names = sorted({name for (layer, kind), nodes in clashes.items() for node in nodes
                        for name, tree in trees.items() if (layer, *node) in tree.nodes})
        self.clashing = names
        raise RouteError(f"nets {names} still clash after {passes} passes")

    def wanted(self, nets):
        """Nodes that other nets need for their terminals, per net, as extra cost."""
        claims = {}
        for net in nets:
            for terminal in net.terminals:
                if len(terminal.candidates) > 60:
                    continue
                for node in terminal.candidates:
                    claims.setdefault(node, set()).add(net.name)
        result = {}
        for net in nets:
            extra = {node: 2.0 for node, names in claims.items() if names - {net.name}}
            for node, value in self.avoid.get(net.name, {}).items():
                extra[node] = extra.get(node, 0.0) + value
            result[net.name] = extra
        return result

    def clashes(self, trees, total, own):
        found = {}
        for name, tree in trees.items():
            for (layer, i, j), kind in tree.nodes.items():
                key = (layer, kind)
                if total[key][i, j] - own[name][key][i, j] > 0.5:
                    found.setdefault(key, set()).add((i, j))
        return found

    # ONE NET

    def table(self, cost, blocked, foreign):
        """Entry cost of every node for one net, as nested lists; None where it may not go."""
        tables = {}
        for key, values in cost.items():
            array = values.copy()
            for (layer, i, j), extra in foreign.items():
                if layer == key[0]:
                    array[i, j] += extra
            closed = ~self.legal[key]
            if key in blocked:
                closed = closed | blocked[key]
            array[closed] = np.inf
            tables[key] = array.tolist()
        return tables

    @staticmethod
    def node_cost(layer, kind, i, j, table):
        value = table[(layer, kind)][i][j]
        return None if value == float("inf") else value

    def route_net(self, net, cost, blocked, foreign):
        tree = self.route_terminals(net, cost, blocked, foreign)
        if M2 in self.layers:
            self.reserve(tree, net)
        return tree

    def reserve(self, tree, net):
        """Hold Metal2 each side of a pin's landing, where a block router lands and jogs to its track."""
        for index, terminal in enumerate(net.terminals):
            if not terminal.reach or index not in tree.contacts:
                continue
            _, i, j = tree.contacts[index]
            for di in range(-terminal.reach, terminal.reach + 1):
                node = (M2, i + di, j)
                if 0 <= i + di < self.columns and node not in tree.nodes:
                    tree.nodes[node] = VIA
                    tree.reserved.add(node)

    def route_terminals(self, net, cost, blocked, foreign):
        table = self.table(cost, blocked, foreign)
        tree = Tree()
        pending = list(range(len(net.terminals)))
        rail = net.rail_row is not None

        if not rail:
            first = min(pending, key=lambda index: (len(net.terminals[index].candidates), index))
            pending.remove(first)
            terminal = net.terminals[first]
            kind = terminal.kind
            starts = {}
            for node in terminal.candidates:
                entry = self.node_cost(node[0], kind, node[1], node[2], table)
                if entry is not None:
                    starts[node] = entry
            if not starts:
                raise RouteError(f"{net.name}: {terminal.name} has no legal node")
            if not pending:
                node = min(starts, key=lambda n: (starts[n], n))
                tree.nodes[node] = kind
                tree.contacts[first] = node
                return tree
            path, reached = self.search(starts, net, pending, table)
            tree.contacts[first] = path[0]
            tree.nodes[path[0]] = kind
            self.grow(tree, path, reached, net, pending)

        while pending:
            starts = {node: 0.0 for node in tree.nodes}
            if rail:
                for i in range(self.columns):
                    node = (M1, i, net.rail_row)
                    if node not in starts:
                        entry = self.node_cost(M1, WIRE, i, net.rail_row, table)
                        if entry is not None:
                            starts[node] = 0.5 + entry
            path, reached = self.search(starts, net, pending, table)
            if rail and path[0] not in tree.nodes:
                tree.stubs.append(path[0][1:])
            self.grow(tree, path, reached, net, pending)
        return tree

    @staticmethod
    def lift(tree, node, kind):
        tree.nodes[node] = max(tree.nodes.get(node, WIRE), kind)

    def grow(self, tree, path, reached, net, pending):
        pending.remove(reached)
        tree.contacts[reached] = path[-1]
        previous = None
        for node in path:
            self.lift(tree, node, WIRE)
            if previous is not None and previous[1:] == node[1:] and previous[0] != node[0]:
                if {previous[0], node[0]} == {M1, POLY}:
                    tree.cuts.add((POLY, *node[1:]))
                    self.lift(tree, (M1, *node[1:]), FAT)
                    self.lift(tree, (POLY, *node[1:]), FAT)
                else:
                    tree.cuts.add((M1, *node[1:]))
                    self.lift(tree, (M1, *node[1:]), VIA)
                    self.lift(tree, (M2, *node[1:]), VIA)
            previous = node
        for index in list(pending):
            terminal = net.terminals[index]
            for node in terminal.candidates:
                if node in tree.nodes:
                    tree.contacts[index] = node
                    pending.remove(index)
                    break
        for index, node in tree.contacts.items():
            self.lift(tree, node, net.terminals[index].kind)

    def search(self, starts, net, pending, table):
        targets = {}
        for index in pending:
            terminal = net.terminals[index]
            for node in terminal.candidates:
                targets.setdefault(node, (index, terminal.kind))

        heap, best, parent = [], {}, {}
        for node, value in starts.items():
            best[node] = value
            parent[node] = None
            heapq.heappush(heap, (value, node))

        costs = self.costs
        while heap:
            value, node = heapq.heappop(heap)
            if value > best[node]:
                continue
            if node in targets:
                path = [node]
                while parent[path[-1]] is not None:
                    path.append(parent[path[-1]])
                return list(reversed(path)), targets[node][0]
            layer, i, j = node
            before = parent[node]
            if layer == M2:
                moves = [(M2, i, j + 1), (M2, i, j - 1), (M1, i, j)]
            else:
                moves = [(layer, i + 1, j), (layer, i - 1, j), (layer, i, j + 1), (layer, i, j - 1),
                         (POLY if layer == M1 else M1, i, j)]
                if layer == M1 and M2 in self.layers:
                    moves.append((M2, i, j))
            for other in moves:
                o_layer, a, b = other
                if not (0 <= a < self.columns and 0 <= b < self.rows):
                    continue
                if o_layer != layer:
                    pair = {layer, o_layer}
                    kind = FAT if pair == {M1, POLY} else VIA
                    here = self.node_cost(layer, kind, i, j, table)
                    there = self.node_cost(o_layer, kind, a, b, table)
                    if here is None or there is None:
                        continue
                    step = (costs.via if kind == FAT else costs.via1) + here + there
                else:
                    kind = targets[other][1] if other in targets else WIRE
                    step = self.node_cost(o_layer, kind, a, b, table)
                    if step is None:
                        continue
                    if layer == POLY:
                        step *= costs.poly
                    elif layer == M2:
                        step *= costs.metal2
                    if before is not None and before[0] == layer and (a - i, b - j) != (i - before[1], j - before[2]):
                        step += costs.bend
                total = value + step
                if total < best.get(other, float("inf")):
                    best[other] = total
                    parent[other] = node
                    heapq.heappush(heap, (total, other))
        names = [net.terminals[index].name for index in pending]
        raise RouteError(f"{net.name}: {names} cannot be reached")

    # AFTER ROUTING

    def free(self, trees, name, layer, kind, i, j):
        """True where a node of this net breaks no spacing to any other net."""
        if not (0 <= i < self.columns and 0 <= j < self.rows) or not self.legal[(layer, kind)][i, j]:
            return False
        blocked = self.fixed_for(name).get((layer, kind))
        if blocked is not None and blocked[i, j]:
            return False
        for other, tree in trees.items():
            if other == name:
                continue
            for (level, a, b), other_kind in tree.nodes.items():
                if level == layer and (i - a, j - b) in self.kernel_sets[(layer, other_kind, kind)]:
                    return False
        return True

    def components(self, tree, layer=M1):
        """The nodes of one layer in groups that touch, sorted."""
        nodes = {key for key in tree.nodes if key[0] == layer}
        groups = []
        while nodes:
            stack, group = [nodes.pop()], set()
            while stack:
                node = stack.pop()
                group.add(node)
                _, i, j = node
                for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                    other = (layer, i + di, j + dj)
                    if other in nodes:
                        nodes.remove(other)
                        stack.append(other)
            groups.append(group)
        return sorted(groups, key=sorted)

    def extend(self, trees, name, group, enough):
        """Grow one Metal1 group of a net along free nodes until enough(group) says so."""
        tree = trees[name]
        while not enough(group):
            options = []
            for (layer, i, j) in sorted(group):
                for di, dj in ((0, 1), (0, -1), (1, 0), (-1, 0)):
                    node = (M1, i + di, j + dj)
                    if node not in tree.nodes and self.free(trees, name, M1, WIRE, i + di, j + dj):
                        options.append((abs(di), node))
            if not options:
                raise CrowdedPin(name)
            node = min(options)[1]
            tree.nodes[node] = WIRE
            group.add(node)
