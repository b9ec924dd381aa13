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
