import random
from pathlib import Path

import numpy as np
import pytest

from thstudy import cdl
from thstudy.layout import search
from thstudy.layout.router import FAT, M1, PIN, POLY, VIA, WIRE, Grid, Net, RouteError, Shapes, Terminal, kernel

ROOT = Path(__file__).resolve().parent.parent
SHAPES = Shapes(step=(130, 85),
                half={(M1, WIRE): (80, 80), (M1, FAT): (80, 130), (M1, VIA): (105, 145), (M1, PIN): (80, 300),
                      (POLY, WIRE): (65, 65), (POLY, FAT): (150, 150)},
                space={M1: 180, POLY: 180})


# SPACING KERNELS

@pytest.mark.parametrize("layer, occupant, victim, offset, clash", [
    (M1, WIRE, WIRE, (0, 3), True),      # 255 - 160 = 95 nm
    (M1, WIRE, WIRE, (0, 4), False),     # 340 - 160 = 180 nm, exactly M1.b
    (M1, WIRE, WIRE, (2, 0), True),      # 260 - 160 = 100 nm
    (M1, WIRE, WIRE, (3, 0), False),     # 390 - 160 = 230 nm
    (M1, FAT, WIRE, (0, 4), True),       # 340 - 210 = 130 nm
    (M1, FAT, WIRE, (0, 5), False),      # 425 - 210 = 215 nm
    (POLY, FAT, WIRE, (3, 0), True),     # 390 - 215 = 175 nm
    (POLY, FAT, WIRE, (4, 0), False),    # 520 - 215 = 305 nm
    (POLY, WIRE, WIRE, (2, 2), True),    # 130 and 40 nm apart: 136 nm corner to corner
], ids=lambda value: str(value))
def test_kernel_edges(layer, occupant, victim, offset, clash):
    assert (offset in kernel(SHAPES, layer, occupant, victim)) == clash


def test_kernel_is_symmetric():
    ab = set(kernel(SHAPES, M1, FAT, WIRE))
    ba = set(kernel(SHAPES, M1, WIRE, FAT))
    assert ab == ba and all((-di, -dj) in ab for di, dj in ab)


# ROUTING

def open_grid(columns=12, rows=12):
    legal = {(layer, kind): np.ones((columns, rows), dtype=bool) for layer, kind in SHAPES.half}
    return Grid(columns, rows, SHAPES, legal)


def test_two_nets_route_apart():
    grid = open_grid()
    nets = [Net("a", [Terminal("a0", [(M1, 1, 2)]), Terminal("a1", [(M1, 10, 2)])]),
            Net("b", [Terminal("b0", [(M1, 1, 9)]), Terminal("b1", [(M1, 10, 9)])])]
    trees = grid.route(nets)
    for name, tree in trees.items():
        assert len(grid.components(tree)) == 1
    for (layer, i, j) in trees["a"].nodes:
        for (other_layer, a, b), kind in trees["b"].nodes.items():
            assert other_layer != layer or (i - a, j - b) not in grid.kernel_sets[(layer, kind, trees["a"].nodes[(layer, i, j)])]


def test_crossing_nets_use_poly():
    grid = open_grid(16, 16)
    nets = [Net("a", [Terminal("a0", [(M1, 7, 1)]), Terminal("a1", [(M1, 7, 14)])]),
            Net("b", [Terminal("b0", [(M1, 1, 7)]), Terminal("b1", [(M1, 14, 7)])])]
    trees = grid.route(nets)
    assert any(layer == POLY for trees_net in trees.values() for layer, _, _ in trees_net.nodes)
    assert any(trees_net.cuts for trees_net in trees.values())


def test_illegal_terminal_fails():
    grid = open_grid()
    grid.legal[(M1, WIRE)][3, 3] = False
    nets = [Net("a", [Terminal("a0", [(M1, 3, 3)]), Terminal("a1", [(M1, 8, 3)])])]
    with pytest.raises(RouteError, match="no legal node"):
        grid.route(nets)


def test_unreachable_terminal_fails():
    grid = open_grid()
    grid.legal[(M1, WIRE)][5, :] = False
    grid.legal[(POLY, WIRE)][5, :] = False
    nets = [Net("a", [Terminal("a0", [(M1, 2, 3)]), Terminal("a1", [(M1, 8, 3)])])]
    with pytest.raises(RouteError, match="cannot be reached"):
        grid.route(nets)


# ORDER SEARCH

def test_row_text_rejects_a_slot_of_two_nets():
    items = [("M0", "a", "b", "g"), ("M1", "c", "d", "g")]
    assert search.row_text(items) is None
    assert search.row_text([("M0", "a", "b", "g"), ("M1", "b", "d", "h")]) == "a M0 b M1 d"


def test_align_pairs_equal_gates():
    p_row = [("P0", "x", "y", "A"), ("P1", "y", "z", "B")]
    n_row = [("N0", "u", "v", "B")]
    columns = search.align(p_row, n_row)
    assert ((p_row[1], n_row[0]) in columns) and len(columns) == 2


GIVES_UP = pytest.mark.xfail(strict=True, reason="listed miss: columns_greedy gives up when both rows are "
                             "stuck at once, instead of opening an empty column, and the order is dropped")


@pytest.mark.parametrize("seed", [1, pytest.param(3, marks=GIVES_UP)])
def test_columns_place_every_device_once(seed):
    subckt = cdl.read(ROOT / "cells" / "th23m_1" / "th23m_1.cdl", "th23m_1")
    columns = search.columns_greedy(subckt, random.Random(seed))
    placed = [item[0] for column in columns for item in column if item]
    assert sorted(placed) == sorted(device.name for device in subckt.devices)


def test_score_counts_density_in_both_orders():
    spread = [(("P0", "a", "x", "g"), None), (None, None), (("P1", "x", "a", "g"), None)]
    tight = [(("P0", "a", "x", "g"), None), (("P1", "x", "a", "g"), None), (None, None)]
    assert search.score(tight) < search.score(spread)
    assert search.score(list(reversed(tight))) < search.score(spread)
