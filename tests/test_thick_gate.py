import dataclasses

import klayout.db as db
import pytest

from thstudy import pcells, rules, template
from thstudy.layout import build, plan as plans
from thstudy.layout.router import POLY, WIRE

HEADER = """\
.SUBCKT hdr X A S VDD VSS
*.PININFO X:O A:I S:I VDD:B VSS:B
MP0A v S VDD VDD {model} w={width}u l={length}u
MP0B v S VDD VDD sg13_hv_pmos w=0.40u l=0.40u
MP1 X A v VDD sg13_lv_pmos w=0.80u l=0.13u
MN0 X A VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN1 X S VSS VSS {nmos} w=0.54u l=0.13u
.ENDS
"""

PMOS = "- . VDD MP0A ~ MP0A v MP0B ~ MP0B VDD . - . v MP1 X . -"
NMOS = "- . - . VSS MN1 X . - . - . - . X MN0 VSS . -"


def write_cell(tmp_path, pmos=PMOS, nmos=NMOS, left=1, model="sg13_hv_pmos", width="0.40", length="0.40",
               nmos_model="sg13_lv_nmos"):
    (tmp_path / "hdr.cdl").write_text(HEADER.format(model=model, width=width, length=length, nmos=nmos_model))
    path = tmp_path / "hdr.plan.toml"
    path.write_text(f'cell = "hdr"\npmos = "{pmos}"\nnmos = "{nmos}"\nleft = {left}\n')
    return path


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(pcells.layer(layout, template.load(), name))).merged()


# PLAN

def test_header_plan_loads(tmp_path):
    plan = plans.load(write_cell(tmp_path))
    assert plan.thick_columns("p") == ({1, 2, 3, 4, 5}, {1, 2, 3, 4})
    assert plan.thick_columns("n") == (set(), set())


@pytest.mark.parametrize("pmos, nmos, left, options, message", [
    ("- . VDD MP0A ~ MP0A v MP0B ~ MP0B VDD . v MP1 X . -", "- . - . VSS MN1 X . - . - . X MN0 VSS . -", 1, {},
     r"the Activ of thin MP1 overlaps it, less than TGO.b 0.27 um; leave empty columns"),
    ("- . VDD MP0A ~ MP0A v MP1 X . - . v MP0B ~ MP0B VDD . -", NMOS, 1, {},
     r"MP0A and MP1 share pmos slot 3 \(v\), but a thin and a thick-oxide device need diffusions of their own"),
    ("VDD MP0A ~ MP0A v MP0B ~ MP0B VDD . - . v MP1 X . -", "- . VSS MN1 X . - . - . - . X MN0 VSS . -", 0, {},
     r"the ThickGateOx box of MP0A, MP0B comes to x -0.16 um, less than 0.43 um inside the cell's left edge"),
    (PMOS, NMOS, 1, {"width": "0.45"},
     r"MP0A has w=0.45u, wider than the 0.4u thick-oxide band \(y 2.37 to 2.77 um\); split it into parallel fingers"),
    (PMOS, NMOS, 1, {"length": "0.30"}, r"MP0A has l=0.3u, shorter than Gat.a4 0.4u for sg13_hv_pmos"),
    (PMOS, NMOS, 1, {"nmos_model": "sg13_hv_nmos"}, r"MN1 is a sg13_hv_nmos, which the row does not draw"),
], ids=["thin-too-close", "shared-diffusion", "left-edge", "wider-than-band", "short", "thick-nmos"])
def test_thick_plan_errors(tmp_path, pmos, nmos, left, options, message):
    with pytest.raises(plans.PlanError, match=message):
        plans.load(write_cell(tmp_path, pmos, nmos, left, **options))


def test_thick_plan_without_kit_rules(tmp_path, monkeypatch):
    path = write_cell(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(plans.PlanError, match="cannot be read"):
        plans.load(path)


@pytest.mark.parametrize("key, value, message", [
    ("pmos_bottom_um", 2.30, "NW.c1 0.62"),
    ("box_margin_um", 0.20, "TGO.a 0.27"),
    ("box_top_um", 3.40, "TGO.b 0.27"),
    ("box_top_um", 3.36, "TGO.e 0.86"),
    ("box_bottom_um", 2.10, r"TGO.a, TGO.c 0.34"),
])
def test_band_numbers_are_checked_against_the_rules(key, value, message):
    numbers = dict(dataclasses.asdict(template.load().thick_oxide), **{key: value})
    with pytest.raises(plans.PlanError, match=message):
        plans.thick_oxide(template.load(), numbers)


def test_band_numbers_pass():
    thick = plans.thick_oxide(template.load())
    assert (thick.bottom, thick.top, thick.box_bottom, thick.box_top, thick.margin) == (2370, 2770, 1850, 3290, 270)


# DRAWING

def test_header_draws_in_the_band_with_its_box(tmp_path):
    layout = build.build(write_cell(tmp_path), tmp_path / "hdr.gds")
    box_layer = region(layout, "ThickGateOx")
    activ, poly, cont = region(layout, "Activ"), region(layout, "GatPoly"), region(layout, "Cont")

    assert box_layer.count() == 1
    box = box_layer.bbox()
    thick = activ & box_layer
    assert thick.count() == 1
    diffusion = thick.bbox()
    assert (diffusion.bottom, diffusion.top) == (2370, 2770)
    assert (box.left, box.right) == (diffusion.left - 270, diffusion.right + 270)
    assert (box.bottom, box.top) == (1850, 3290)

    # two gates of 0.40 um over the thick diffusion, nothing else of poly
    gates = poly & thick
    assert sorted((g.bbox().width(), g.bbox().height()) for g in gates.each()) == [(400, 400), (400, 400)]
    assert all(polygon.is_box() for polygon in gates.each())

    # one contact per slot, on routing row 2.585
    contacts = cont & thick
    assert contacts.count() == 3
    assert {c.bbox().center().y for c in contacts.each()} == {2585}

    # every thin shape keeps clear of the box
    thin = activ - thick
    assert thin.separation_check(box_layer, 270).is_empty()
    assert (thin & box_layer).is_empty()
    assert (poly & thin).separation_check(box_layer, 340).is_empty()
    width = plans.cell_width(plans.load(tmp_path / "hdr.plan.toml"), template.load())
    half = rules.load(names=("TGO_e",))["TGO_e"] // 2
    assert box.left >= half and box.right <= width - half


def test_router_keeps_poly_off_thick_diffusion(tmp_path):
    plan = plans.load(write_cell(tmp_path))
    row, values = template.load(), rules.load()
    geometry = build.measure(plan, row, values)
    shapes = build.shapes_of(values, row)
    legal = build.legality(geometry, shapes)
    build.gate_terminals(geometry, legal)

    thick = [box for index in geometry.thick_slots for box in geometry.activ[("p", index)]]
    thick += [geometry.activ[("gate", "p", index)] for index in geometry.thick_gates]
    assert {(box.bottom, box.top) for box in thick} == {(2370, 2770)}
    for i in range(geometry.columns):
        for j in range(row.grid.rows):
            if legal[(POLY, WIRE)][i, j]:
                node = build.node_box(geometry, shapes, POLY, WIRE, i, j)
                assert all(build.box_distance(node, box) >= values["Gat_d"] for box in thick)

    # the thick gates end in the channel below their band
    for index in (1, 3):
        i, j = geometry.gate_terminals[("p", index)]
        assert geometry.y(j) + values["Gat_a"] // 2 + values["Gat_d"] <= 2370
        assert i * geometry.step_x == geometry.x_slot(index + 1)
