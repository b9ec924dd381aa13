"""Devices longer than the row's gate length: two gate columns with '~' between them."""

import json
import random

import klayout.db as db
import pytest

from thstudy import cdl, pcells, template
from thstudy import rules
from thstudy.layout import build, plan as plans, search

INVERTER = """\
.SUBCKT invl X A VDD VSS
*.PININFO X:O A:I VDD:B VSS:B
MP0 X A VDD VDD sg13_lv_pmos w=0.80u l={p}u
MN0 X A VSS VSS sg13_lv_nmos w=0.54u l={n}u
.ENDS
"""


def write_cell(tmp_path, pmos, nmos, p="0.50", n="0.13"):
    (tmp_path / "invl.cdl").write_text(INVERTER.format(p=p, n=n))
    path = tmp_path / "invl.plan.toml"
    path.write_text(f'cell = "invl"\npmos = "{pmos}"\nnmos = "{nmos}"\n')
    return path


def region(layout, name):
    row = template.load()
    return db.Region(layout.top_cell().begin_shapes_rec(pcells.layer(layout, row, name))).merged()


# PLAN

def test_long_plan_loads(tmp_path):
    plan = plans.load(write_cell(tmp_path, "VDD MP0 ~ MP0 X", "VSS MN0 X . -"))
    assert plan.rows["p"][0][1] == plans.Slot(None, under_gate=True)
    assert plan.placements("p") == [("MP0", 0, 2)]
    assert plan.placements("n") == [("MN0", 0, 1)]


def test_long_plan_loads_either_way_round(tmp_path):
    plans.load(write_cell(tmp_path, "X MP0 ~ MP0 VDD", "VSS MN0 X . -"))


@pytest.mark.parametrize("pmos, nmos, p, n, message", [
    ("VDD MP0 X . -", "VSS MN0 X . -", "0.50", "0.13",
     r"MP0 has l=0.5u, longer than the row's gate length 0.13u, so it takes two gate columns: "
     r"write it as VDD MP0 ~ MP0 X"),
    ("VDD MP0 ~ MP0 X", "VSS MN0 ~ MN0 X", "0.50", "0.13",
     r"MN0 takes two gate columns, but its l=0.13u is the row's gate length: write it in one gate column"),
    ("VDD MP0 ~ . -", "VSS MN0 X . -", "0.50", "0.13", r"pmos slot 1 is '~' between MP0 and \."),
    ("- . ~ MP0 VDD", "VSS MN0 X . -", "0.50", "0.13", r"pmos slot 1 is '~' between \. and MP0"),
    ("VDD MP0 ~ MN0 X", "VSS MN0 X . -", "0.50", "0.13", r"pmos slot 1 is '~' between MP0 and MN0"),
    ("VDD MP0 X MP0 ~", "VSS MN0 X . -", "0.50", "0.13", r"pmos slot 2 is '~' between MP0 and \."),
    ("VDD MP0 ~ MP0 ~ MP0 X", "VSS MN0 X . - . -", "0.50", "0.13", r"exactly two gate columns"),
    ("VDD MP0 ~ MP0 VSS", "VSS MN0 X . -", "0.50", "0.13", r"MP0 joins X and VDD, but stands between VDD and VSS"),
    ("VDD MP0 ~ MP0 X", "VSS MN0 X . -", "0.66", "0.13", r"MP0 has l=0.66u, longer than the 0.65u that two gate "
                                                        r"columns hold"),
    ("VDD MP0 ~ MP0 X", "VSS MN0 X . -", "0.255", "0.13", r"off the 5 nm grid"),
    ("VDD MP0 X . -", "VSS MN0 X . -", "0.12", "0.13", r"MP0 has l=0.12u, shorter than the row's gate length"),
    ("VDD MP0 ~ MP0 X", "VSS MN0 X . -", "0.12", "0.13", r"MP0 has l=0.12u, shorter than the row's gate length"),
], ids=["long-in-one-column", "short-in-two-columns", "tilde-before-gap", "tilde-after-gap", "tilde-between-two",
        "tilde-at-row-end", "three-columns", "wrong-slots", "too-long", "off-grid", "shorter", "shorter-in-two"])
def test_long_plan_errors(tmp_path, pmos, nmos, p, n, message):
    with pytest.raises(plans.PlanError, match=message):
        plans.load(write_cell(tmp_path, pmos, nmos, p, n))


def test_longest_gate_is_bound_by_contact_and_diffusion_rules():
    row, values = template.load(), rules.load()
    pitch, length = row.dbu(row.grid.column_pitch_um), row.dbu(row.devices.gate_length_um)
    # Cnt.f to the slot contacts two pitches from the gate's centre: 2 * (520 - 80 - 110) = 660
    assert 2 * (2 * pitch - values["Cnt_a"] // 2 - values["Cnt_f"]) == 660
    # a wider neighbour's diffusion stops Gat.d short of a row-length gate's edge: 2 * pitch + length = 650
    assert plans.longest_gate(row, values) == 2 * pitch + length == 650


def test_long_plan_without_kit_rules(tmp_path, monkeypatch):
    path = write_cell(tmp_path, "VDD MP0 ~ MP0 X", "VSS MN0 X . -")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(plans.PlanError, match="MP0 is a long device, and the kit's rules .* cannot be read"):
        plans.load(path)


def test_plain_plan_needs_no_kit_rules(tmp_path, monkeypatch):
    path = write_cell(tmp_path, "VDD MP0 X", "VSS MN0 X", p="0.13")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert plans.load(path).placements("p") == [("MP0", 0, 1)]


# DRAWING

def test_long_pmos_draws_one_gate(tmp_path):
    layout = build.build(write_cell(tmp_path, "VDD MP0 ~ MP0 X", "VSS MN0 X . -"), tmp_path / "invl.gds")
    row = template.load()
    activ, poly, cont = region(layout, "Activ"), region(layout, "GatPoly"), region(layout, "Cont")
    pmos = activ & db.Region(db.Box(0, row.dbu(row.nwell.bottom_um), 10 ** 6, row.dbu(row.devices.pmos_top_um)))
    assert pmos.count() == 1                                   # one continuous diffusion, under the gate too

    gates = poly & pmos
    assert gates.count() == 1
    gate = gates.bbox()
    assert list(gates.each())[0].is_box()
    assert (gate.width(), gate.height()) == (500, 800)
    assert gate.center().x == 2 * row.dbu(row.grid.column_pitch_um) + row.dbu(row.grid.first_column_um)

    # the GatPoly across the diffusion is one box 500 nm wide, with the endcap beyond it
    endcap = rules.load()["Gat_c"]
    band = db.Region(db.Box(gate.left - 300, gate.bottom, gate.right + 300, gate.top + endcap + 200))
    assert [polygon.bbox() for polygon in (poly & band).each()] == [
        db.Box(gate.left, gate.bottom, gate.right, gate.top + endcap)]

    assert (cont & db.Region(gate)).is_empty()
    # no contact anywhere between the two slots of MP0
    between = db.Box(gate.left - 190, pmos.bbox().bottom, gate.right + 190, pmos.bbox().top)
    assert (cont & db.Region(between)).is_empty()
    assert (cont & pmos).count() >= 2

    nmos_gates = poly & (activ - pmos) & db.Region(db.Box(0, 0, 10 ** 6, row.dbu(row.devices.nmos_top_max_um)))
    assert sorted(polygon.bbox().width() for polygon in nmos_gates.each()) == [130]


def test_long_nmos_draws(tmp_path):
    layout = build.build(write_cell(tmp_path, "VDD MP0 X . -", "X MN0 ~ MN0 VSS", p="0.13", n="0.25"))
    row = template.load()
    nmos = region(layout, "Activ") & db.Region(db.Box(0, 300, 10 ** 6, row.dbu(row.devices.nmos_top_max_um)))
    gates = region(layout, "GatPoly") & nmos
    assert [(g.bbox().width(), g.bbox().height()) for g in gates.each()] == [(250, 540)]


def test_stack_draws_a_long_gate():
    sizes = pcells.load_sizes()
    pitch, width, length = sizes.pitch, 800, 500
    spec = {"slots": [[True, width, [300]], [True, width, []], [True, width, [300]]], "gates": [width, width],
            "long": [[1, length]]}
    pcells.register()
    layout = db.Layout()
    layout.dbu = template.load().dbu_um
    cell = layout.create_cell("stack", pcells.LIBRARY, {"kind": "p", "spec": json.dumps(spec), "pitch": pitch})
    poly = db.Region(cell.begin_shapes_rec(pcells.layer(layout, template.load(), "GatPoly"))).merged()
    activ = db.Region(cell.begin_shapes_rec(pcells.layer(layout, template.load(), "Activ"))).merged()
    assert [polygon.bbox() for polygon in poly.each()] == [
        db.Box(2 * pitch - length // 2, -width - sizes.poly_endcap, 2 * pitch + length // 2, sizes.poly_endcap)]
    assert activ.count() == 1
    contacts = db.Region(cell.begin_shapes_rec(pcells.layer(layout, template.load(), "Cont")))
    assert sorted(box.bbox().center().x for box in contacts.each()) == [0, 4 * pitch]


# SEARCH

def test_search_sees_long_devices(tmp_path):
    write_cell(tmp_path, "VDD MP0 ~ MP0 X", "VSS MN0 X . -")
    subckt = cdl.read(tmp_path / "invl.cdl", "invl")
    assert search.long_devices(subckt) == {"MP0"}


@pytest.mark.parametrize("method", ["align", "columns"])
def test_search_orders_keep_long_devices_whole(tmp_path, method):
    """Every order the search writes passes the plan check, with the long device over two columns."""
    (tmp_path / "th.cdl").write_text("""\
.SUBCKT th X A B VDD VSS
*.PININFO X:O A:I B:I VDD:B VSS:B
MP0 p1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP1 X B p1 VDD sg13_lv_pmos w=0.80u l=0.40u
MN0 X A VSS VSS sg13_lv_nmos w=0.54u l=0.25u
MN1 X B VSS VSS sg13_lv_nmos w=0.54u l=0.13u
.ENDS
""")
    subckt = cdl.read(tmp_path / "th.cdl", "th")
    ranked, failed = search.orders(subckt, random.Random(3), 200, method)
    assert ranked
    for value, columns, pmos, nmos in ranked:
        assert " MP1 ~ MP1 " in f" {pmos} " and " MN0 ~ MN0 " in f" {nmos} "
        path = tmp_path / "th.plan.toml"
        path.write_text(search.plan_text("th", pmos, nmos, 0, 0, False, "test"))
        plan = plans.load(path)
        assert {name for name, _, columns in plan.placements("p") + plan.placements("n") if columns == 2} == \
            {"MP1", "MN0"}


def test_align_never_parts_a_long_device():
    p_row = [("MP0", "VDD", "~", "A"), ("MP0", "~", "X", "A")]
    n_row = [("MN0", "VSS", "n1", "B"), ("MN1", "n1", "X", "A")]
    columns = search.align(p_row, n_row)
    p = [column[0] for column in columns]
    first = p.index(p_row[0])
    assert p[first + 1] == p_row[1]


def test_search_closes_a_long_cell(tmp_path):
    write_cell(tmp_path, "VDD MP0 ~ MP0 X", "VSS MN0 X . -")
    results = search.search("invl", tmp_path, 1, 20, workers=1, limit=4, metal2_options=(False,))
    closed = [text for text, width, _ in results if width is not None]
    assert closed and "MP0 ~ MP0" in closed[0]
