import random
from pathlib import Path

from thstudy import cdl
from thstudy.layout import search

ROOT = Path(__file__).resolve().parent.parent

# Every gate is on net G, so columns_greedy always pairs a PMOS with an NMOS first, and then
# neither row can continue, because no two devices of a kind share a net.
STUCK = """\
.SUBCKT stuck X G VDD VSS
*.PININFO X:O G:I VDD:B VSS:B
MP0 a G VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP1 b G X VDD sg13_lv_pmos w=0.80u l=0.13u
MN0 c G VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN1 d G X VSS sg13_lv_nmos w=0.54u l=0.13u
.ENDS
"""


def stuck_cell(tmp_path):
    (tmp_path / "stuck.cdl").write_text(STUCK)
    return tmp_path


# COLUMN ASSIGNMENT FAILURES

def test_orders_count_the_failed_tries(tmp_path):
    subckt = cdl.read(stuck_cell(tmp_path) / "stuck.cdl", "stuck")
    ranked, failed = search.orders(subckt, random.Random(1), 12, "columns")
    assert (ranked, failed) == ([], 12)

    ranked, failed = search.orders(subckt, random.Random(1), 12, "align")
    assert ranked and failed == 0


def test_orders_count_matches_candidate():
    subckt = cdl.read(ROOT / "cells" / "th23m_1" / "th23m_1.cdl", "th23m_1")
    rng = random.Random(5)
    expected = sum(search.candidate(subckt, rng, "columns") is None for _ in range(40))
    _, failed = search.orders(subckt, random.Random(5), 40, "columns")
    assert failed == expected > 0


def test_search_warns_of_tries_without_columns(tmp_path, capsys):
    results = search.search("stuck", stuck_cell(tmp_path), 1, 12, method="columns", workers=1)
    assert results == []
    assert "thstudy search: warning: 12 of 12 tries of stuck had no column assignment" in capsys.readouterr().err


def test_search_warns_when_row_text_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(search, "row_text", lambda items: None)
    search.search("stuck", stuck_cell(tmp_path), 1, 5, workers=1)
    assert "5 of 5 tries of stuck had no column assignment" in capsys.readouterr().err


def test_search_is_quiet_when_every_try_has_columns(tmp_path, capsys):
    results = search.search("stuck", stuck_cell(tmp_path), 1, 12, limit=0, workers=1)
    assert results == []
    assert capsys.readouterr().err == ""


# WORKER POOL

def test_pool_keeps_one_core_free(monkeypatch):
    monkeypatch.setattr(search.os, "sched_getaffinity", lambda pid: {0, 2, 5})
    assert search.pool_size() == 2


def test_pool_has_a_worker_on_one_core(monkeypatch):
    monkeypatch.setattr(search.os, "sched_getaffinity", lambda pid: {3})
    assert search.pool_size() == 1


# PAIRED COLUMNS

def paired_orders(cell, tries, seed=1):
    subckt = cdl.read(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    rng = random.Random(seed)
    return subckt, [search.columns_paired(subckt, rng) for _ in range(tries)]


def test_walk_breaks_only_where_nothing_continues():
    subckt = cdl.read(ROOT / "cells" / "th44m_1" / "th44m_1.cdl", "th44m_1")
    series = [d for d in subckt.devices if d.name in ("MN0", "MN1", "MN2", "MN3")]
    row = search.walk(series, random.Random(3))
    assert None not in row
    assert [item[0] for item in row] in (["MN0", "MN1", "MN2", "MN3"], ["MN3", "MN2", "MN1", "MN0"])


def test_paired_columns_share_a_gate_wherever_both_rows_have_a_device():
    subckt, found = paired_orders("th44_1", 50)
    assert all(columns is not None for columns in found)
    for columns in found:
        assert all(p[3] == n[3] for p, n in columns if p and n)
        placed = [item[0] for column in columns for item in column if item]
        assert sorted(placed) == sorted(d.name for d in subckt.devices)


def test_th44_has_a_paired_order_without_a_break():
    _, found = paired_orders("th44_1", 200)
    assert any(all(p and n for p, n in columns) for columns in found)


def test_paired_rows_of_unequal_length_are_padded():
    subckt, found = paired_orders("th44m_1", 20)
    for columns in found:
        assert sum(1 for p, n in columns if p) == sum(1 for d in subckt.devices if d.kind == "p")
        assert sum(1 for p, n in columns if n) == sum(1 for d in subckt.devices if d.kind == "n")


def test_paired_gives_nothing_for_long_devices():
    subckt = cdl.read(ROOT / "cells" / "th44_1" / "th44_1.cdl", "th44_1")
    assert search.columns_paired(subckt, random.Random(1), frozenset({"MP0"})) is None


def test_follow_gives_up_past_its_budget():
    subckt = cdl.read(ROOT / "cells" / "th44_1" / "th44_1.cdl", "th44_1")
    rng = random.Random(1)
    p_row = search.walk([d for d in subckt.devices if d.kind == "p"], rng)
    n_devices = [d for d in subckt.devices if d.kind == "n"]
    assert search.follow(p_row, n_devices, random.Random(1), budget=1) is None
    assert search.follow(p_row, n_devices, random.Random(1)) is not None


# EXCHANGED INPUTS

def test_exchanged_swaps_only_gates():
    text = "MP0 A A B VDD sg13_lv_pmos w=0.80u l=0.13u\nMN0 B B A VSS sg13_lv_nmos w=0.54u l=0.13u\n* A B\n"
    assert search.exchanged(text, "A", "B") == ("MP0 A B B VDD sg13_lv_pmos w=0.80u l=0.13u\n"
                                                 "MN0 B A A VSS sg13_lv_nmos w=0.54u l=0.13u\n* A B\n")


def test_an_order_that_fails_exchanged_is_open(tmp_path, monkeypatch):
    (tmp_path / "stuck.cdl").write_text(STUCK.replace("MP1 b G X", "MP1 b H X").replace("X G VDD VSS", "X G H VDD VSS")
                                        .replace("G:I VDD:B", "G:I H:I VDD:B"))
    seen = []

    def build(path):
        gates = {line.split()[2] for line in (path.parent / "stuck.cdl").read_text().splitlines()
                 if line.startswith("MP1")}
        seen.append(gates)
        if gates == {"G"}:
            raise search.build.LayoutError("clash")
        layout = search.build.db.Layout()
        layout.create_cell("stuck").shapes(layout.layer(1, 0)).insert(search.build.db.Box(0, 0, 480, 3780))
        return layout

    monkeypatch.setattr(search.build, "build", build)
    text, width, error = search.attempt(("stuck", str(tmp_path), "plan", None))
    assert (width, error, seen) == (480, "", [{"H"}])
    text, width, error = search.attempt(("stuck", str(tmp_path), "plan", ("G", "H")))
    assert width is None and error.startswith("with G and H exchanged: ")
