import heapq
from dataclasses import dataclass, field


class RouteError(Exception):
    pass


@dataclass
class Terminal:
    candidates: list          # grid nodes (column, row), any one will do
    name: str = ""


@dataclass
class Net:
    name: str
    terminals: list
    rail_row: int | None = None    # row whose nodes may drop a stub into the rail


@dataclass
class Result:
    owner: dict = field(default_factory=dict)      # node -> net
    chosen: dict = field(default_factory=dict)     # (net, terminal index) -> node
    stubs: dict = field(default_factory=dict)      # net -> nodes that drop into the rail
    edges: set = field(default_factory=set)        # pairs of nodes wired together


@dataclass
class Tree:
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    chosen: dict = field(default_factory=dict)
    stubs: list = field(default_factory=list)


class Grid:
    """Metal1 on a grid where two nets never sit on neighbouring nodes, diagonals included.

    With 0.26 um wires on a 0.26 um by 0.24 um grid this keeps every pair of nets
    at least 0.22 um apart, so no spacing rule needs checking during the search.
    Nets are routed by negotiation: each pass reroutes every net, and nodes where
    nets still clash grow dearer until no clash is left.
    """

    def __init__(self, columns, rows, blocked=(), first=0):
        self.columns, self.rows, self.first = columns, rows, first
        self.blocked = set(blocked)

    def neighbours(self, node, diagonal=False):
        column, row = node
        steps = ((1, 0), (-1, 0), (0, 1), (0, -1))
        if diagonal:
            steps += ((1, 1), (1, -1), (-1, 1), (-1, -1))
        for dc, dr in steps:
            c, r = column + dc, row + dr
            if self.first <= c < self.columns and 0 <= r < self.rows and (c, r) not in self.blocked:
                yield (c, r)

    def free(self, node, net, owner):
        if node in self.blocked:
            return False
        if owner.get(node, net) != net:
            return False
        return all(owner.get(other, net) == net for other in self.neighbours(node, True))

    def route(self, nets, passes=80):
        history = {}
        trees = {}
        wanted = {}
        for net in nets:
            for terminal in net.terminals:
                for node in terminal.candidates:
                    wanted.setdefault(node, set()).add(net.name)

        pressure = 0.5
        clashes = None
        for _ in range(passes):
            for net in nets:
                trees.pop(net.name, None)
                usage = self.usage(trees)
                trees[net.name] = self.route_net(net, usage, history, pressure, wanted)
            clashes = self.clashes(trees)
            if not clashes:
                return self.result(trees)
            for node in clashes:
                history[node] = history.get(node, 0) + 1
            pressure *= 1.6
        self.last = self.result(trees)
        names = sorted({name for node in clashes for name in self.usage(trees).get(node, ())})
        raise RouteError(f"nets {names} still clash after {passes} passes")

    def usage(self, trees):
        used = {}
        for name, tree in trees.items():
            for node in tree.nodes:
                used.setdefault(node, set()).add(name)
        return used

    def clashes(self, trees):
        used = self.usage(trees)
        bad = set()
        for node, names in used.items():
            if len(names) > 1:
                bad.add(node)
            for other in self.neighbours(node, True):
                if len(used.get(other, set()) | names) > 1:
                    bad.add(node)
        return bad

    def result(self, trees):
        result = Result()
        for name, tree in trees.items():
            for node in tree.nodes:
                result.owner[node] = name
            result.edges |= tree.edges
            for index, node in tree.chosen.items():
                result.chosen[(name, index)] = node
            if tree.stubs:
                result.stubs[name] = list(tree.stubs)
        return result

    def node_cost(self, node, net, usage, history, pressure, wanted):
        crowd = 0
        for other in (node, *self.neighbours(node, True)):
            crowd += len(usage.get(other, set()) - {net.name})
        foreign = len(wanted.get(node, set()) - {net.name})
        return 1 + history.get(node, 0) + pressure * 10 * crowd + 2 * foreign

    def route_net(self, net, usage, history, pressure, wanted):
        tree = Tree()
        pending = list(range(len(net.terminals)))
        rail = net.rail_row is not None

        if not rail:
            first = min(pending, key=lambda index: (len(net.terminals[index].candidates), index))
            pending.remove(first)
            if not pending:
                node = min(net.terminals[first].candidates,
                           key=lambda n: self.node_cost(n, net, usage, history, pressure, wanted))
                tree.nodes.add(node)
                tree.chosen[first] = node
                return tree
            path, reached = self.search(net.terminals[first].candidates, net, pending, usage, history, pressure, wanted, False)
            tree.chosen[first] = path[0]
            self.grow(tree, path, reached, net, pending, False)

        while pending:
            path, reached = self.search(sorted(tree.nodes), net, pending, usage, history, pressure, wanted, rail)
            self.grow(tree, path, reached, net, pending, rail and path[0] not in tree.nodes)
        return tree

    def grow(self, tree, path, reached, net, pending, from_rail):
        tree.chosen[reached] = path[-1]
        pending.remove(reached)
        tree.nodes.update(path)
        for a, b in zip(path, path[1:]):
            tree.edges.add((min(a, b), max(a, b)))
        if from_rail:
            tree.stubs.append(path[0])
        for index in list(pending):
            for node in net.terminals[index].candidates:
                if node in tree.nodes:
                    tree.chosen[index] = node
                    pending.remove(index)
                    break

    def search(self, sources, net, pending, usage, history, pressure, wanted, rail):
        targets = {}
        for index in pending:
            for node in net.terminals[index].candidates:
                targets.setdefault(node, index)

        heap, best, parent = [], {}, {}
        starts = [(node, 0) for node in sources if node not in self.blocked]
        if rail:
            starts += [((column, net.rail_row), 0.5) for column in range(self.first, self.columns)
                       if (column, net.rail_row) not in self.blocked]
        for node, extra in starts:
            cost = extra + self.node_cost(node, net, usage, history, pressure, wanted)
            if cost < best.get(node, float("inf")):
                best[node] = cost
                parent[node] = None
                heapq.heappush(heap, (cost, node))

        while heap:
            cost, node = heapq.heappop(heap)
            if cost > best[node]:
                continue
            if node in targets:
                path = [node]
                while parent[path[-1]] is not None:
                    path.append(parent[path[-1]])
                return list(reversed(path)), targets[node]
            for other in self.neighbours(node):
                step = self.node_cost(other, net, usage, history, pressure, wanted)
                before = parent[node]
                if before is not None and (other[0] - node[0], other[1] - node[1]) != (node[0] - before[0], node[1] - before[1]):
                    step += 0.5
                total = cost + step
                if total < best.get(other, float("inf")):
                    best[other] = total
                    parent[other] = node
                    heapq.heappush(heap, (total, other))
        names = [net.terminals[index].name for index in pending]
        raise RouteError(f"{net.name}: {names} cannot be reached")
