import json
from pathlib import Path

import klayout.db as db
import pytest

from thstudy import rules
from thstudy.layout import build, plan as plans, search

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.parent.name for path in ROOT.glob("cells/*/*.plan.toml"))


# BUILT CELLS

@pytest.mark.parametrize("cell", CELLS)
def test_built_gds_is_flat(tmp_path, cell):
    out = tmp_path / f"{cell}.gds"
    build.build(ROOT / "cells" / cell / f"{cell}.plan.toml", out)
    layout = db.Layout()
    layout.read(str(out))
    names = [item.name for item in layout.each_cell()]
    assert names == [cell]
    assert layout.top_cell().child_instances() == 0


def test_every_central_cell_has_a_plan():
    assert {"th22_1", "th23_1", "th22m_1", "th23m_1"} <= set(CELLS)


# CELL PLANS

def write_plan(tmp_path, pmos, nmos, extra=""):
    (tmp_path / "inv.cdl").write_text(
        ".SUBCKT inv X A VDD VSS\n*.PININFO X:O A:I VDD:B VSS:B\n"
        "MP0 X A VDD VDD sg13_lv_pmos w=0.80u l=0.13u\n"
        "MN0 X A VSS VSS sg13_lv_nmos w=0.54u l=0.13u\n.ENDS\n")
    path = tmp_path / "inv.plan.toml"
    path.write_text(f'cell = "inv"\npmos = "{pmos}"\nnmos = "{nmos}"\n{extra}')
    return path


def test_inverter_draws(tmp_path):
    layout = build.build(write_plan(tmp_path, "VDD MP0 X", "VSS MN0 X"))
    assert layout.top_cell().bbox().height() >= 3780


@pytest.mark.parametrize("pmos, nmos, extra, message", [
    ("VDD MP0 X", "VSS MN0", "", "odd number"),
    ("VDD MP0 X", "VSS . X", "", "not placed"),
    ("VDD MN0 X", "VSS MP0 X", "", "wrong row"),
    ("VDD MP0 VSS", "VSS MN0 X", "", "stands between"),
    ("VDD MP0 X", "VSS MN0 X", "straps = []\n", "unknown keys"),
    ("VDD MP0 X . -", "VSS MN0 X", "", "different numbers"),
    ("VDD MP0 X:1", "VSS MN0 X", "", "exactly one contact"),
], ids=["odd", "missing", "row", "nets", "key", "columns", "count"])
def test_plan_errors(tmp_path, pmos, nmos, extra, message):
    with pytest.raises(plans.PlanError, match=message):
        plans.load(write_plan(tmp_path, pmos, nmos, extra))


def test_missing_plan(tmp_path):
    with pytest.raises(plans.PlanError, match="no such cell plan"):
        plans.load(tmp_path / "none.plan.toml")


# KIT RULES

def test_rules_by_name():
    values = rules.load()
    assert (values["M1_a"], values["M1_b"], values["Cnt_a"], values["Gat_b"]) == (160, 180, 160, 180)
    assert values["M1_d"] == 90000


def test_rules_without_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rules.RulesError, match="PDK_ROOT"):
        rules.load()


def test_rules_wrong_kit(tmp_path):
    with pytest.raises(rules.RulesError, match="no such file"):
        rules.load(tmp_path / "nokit")


def test_rules_garbled_and_short(tmp_path):
    path = tmp_path / rules.TECH_JSON
    path.parent.mkdir(parents=True)
    path.write_text("{ not json")
    with pytest.raises(rules.RulesError, match="cannot read"):
        rules.load(tmp_path)
    path.write_text(json.dumps({"techParams": {"M1_a": 0.16}}))
    with pytest.raises(rules.RulesError, match="is missing"):
        rules.load(tmp_path)


# SAME-NET GAPS

def test_mend_fills_a_notch_on_the_grid():
    region = db.Region()
    region.insert(db.Box(0, 0, 160, 600))
    region.insert(db.Box(260, 650, 420, 1250))        # 112 nm corner to corner, so the check's edges end off the grid
    region.insert(db.Box(0, 0, 700, 160))
    region.insert(db.Box(540, 0, 700, 1250))
    assert any(pair.bbox().left % build.GRID for pair in region.merged().space_check(180).each())
    mended = build.mend(region, 160, 180, db.Region(), None, 70)
    assert mended.space_check(180).is_empty()
    for polygon in mended.each():
        for point in polygon.each_point_hull():
            assert point.x % build.GRID == 0 and point.y % build.GRID == 0


def test_mend_refuses_to_touch_another_net():
    region = db.Region()
    region.insert(db.Box(0, 0, 160, 600))
    region.insert(db.Box(260, 0, 420, 600))
    other = db.Region(db.Box(180, 700, 240, 900))     # a foreign wire just above the gap
    with pytest.raises(build.MendError, match="touching another net|gaps remain") as caught:
        build.mend(region, 160, 180, other, None, 70)
    assert not build.touches(caught.value.fill, other, 180)


def test_mend_keeps_poly_off_diffusion():
    region = db.Region()
    region.insert(db.Box(0, 0, 130, 600))
    region.insert(db.Box(230, 0, 360, 600))
    activ = db.Region(db.Box(130, 650, 230, 800))      # diffusion 50 nm above the gap
    with pytest.raises(build.MendError, match="nearing diffusion|gaps remain") as caught:
        build.mend(region, 130, 180, db.Region(), activ, 70)
    assert not build.touches(caught.value.fill, activ, 70)


# THAND0 WITH A AND B EXCHANGED
# The layout fault of thand0_1 draws the committed plan from a CDL with the gates of A and B
# exchanged, and the router orders nets by name, so that plan must close both ways.

@pytest.mark.parametrize("exchange", [False, True], ids=["committed", "exchanged"])
def test_thand0_plan_closes_with_a_and_b_exchanged(tmp_path, exchange):
    folder = ROOT / "cells" / "thand0_1"
    text = (folder / "thand0_1.cdl").read_text()
    (tmp_path / "thand0_1.cdl").write_text(search.exchanged(text, "A", "B") if exchange else text)
    (tmp_path / "thand0_1.plan.toml").write_text((folder / "thand0_1.plan.toml").read_text())
    gates = {device.name: device.gate for device in plans.load(tmp_path / "thand0_1.plan.toml").subckt.devices}
    assert (gates["MN0"], gates["MN4"]) == (("B", "A") if exchange else ("A", "B"))
    layout = build.build(tmp_path / "thand0_1.plan.toml")
    assert layout.top_cell().name == "thand0_1"


# VIA1 CUTS OF ONE NET

@pytest.mark.parametrize("offset, fails", [((4, 0), False), ((0, 5), False), ((3, 0), True), ((0, 4), True),
                                           ((2, 2), True)],
                         ids=["0.33-across", "0.235-up", "0.20-across", "0.15-up", "diagonal"])
def test_via1_cuts_of_one_net_keep_v1b(offset, fails):
    # nodes are 0.13 um across and 0.085 um up, cuts are 0.19 um and V1.b is 0.22 um; the ids give the gap
    from types import SimpleNamespace
    from thstudy.layout.router import Tree

    values = rules.load()
    assert (values["V1_a"], values["V1_b"]) == (190, 220)
    geometry = SimpleNamespace(rules=values, step_x=130, y=lambda j: 460 + 85 * j, plan=SimpleNamespace(cell="cuts"))
    di, dj = offset
    trees = {"X": Tree(cuts={(build.M1, 10, 5), (build.M1, 10 + di, 5 + dj)}), "Y": Tree(cuts={(build.POLY, 11, 5)})}
    if fails:
        with pytest.raises(build.MendError, match="closer than V1.b"):
            build.via_spacing(geometry, trees)
    else:
        build.via_spacing(geometry, trees)


# PIN ACCESS FROM METAL2
# A block router lands Metal2 on a pin's Via1 landing and jogs up to half a 0.42 um track pitch to its
# track, so with pins = "clear" the cell's own jumpers keep Mn.b from that whole reach.

def clearance_case(columns_away, same_net=False):
    from types import SimpleNamespace
    from thstudy import template
    from thstudy.layout.router import Net, Terminal, Tree

    row = template.load()
    values = rules.load()
    shapes = build.shapes_of(values, row)
    geometry = SimpleNamespace(rules=values, step_x=130, y=lambda j: 460 + 85 * j, plan=SimpleNamespace(cell="pins"))
    pin = Net("A", [Terminal("gate MP0", [(build.POLY, 20, 12)]), Terminal("pin", [(build.M1, 20, 12)], build.VIA)])
    other = "A" if same_net else "xb"
    trees = {"A": Tree(nodes={(build.M1, 20, 12): build.VIA}, contacts={1: (build.M1, 20, 12)}),
             "xb": Tree(nodes={(build.M2, 20 + columns_away, 14): build.WIRE})}
    if same_net:
        trees["A"].nodes[(build.M2, 20 + columns_away, 14)] = build.WIRE
        trees["xb"] = Tree()
    return geometry, shapes, [pin, Net("xb", [])], trees


@pytest.mark.parametrize("columns_away, fails", [(4, True), (5, False), (-4, True), (-5, False)],
                         ids=["0.52-right", "0.65-right", "0.52-left", "0.65-left"])
def test_jumpers_keep_clear_of_a_pins_metal2_reach(columns_away, fails):
    # the reach is 0.21 um of jog, 0.10 um of landing and 0.21 um of Mn.b, 0.52 um from the pin's centre,
    # and a 0.20 um jumper 0.52 um away touches it while one 0.65 um away does not
    geometry, shapes, nets, trees = clearance_case(columns_away)
    if fails:
        with pytest.raises(build.MendError, match="takes the access of pin A"):
            build.pin_clearance(geometry, shapes, nets, trees)
    else:
        build.pin_clearance(geometry, shapes, nets, trees)


def test_a_pins_own_jumper_may_stand_in_its_reach():
    build.pin_clearance(*clearance_case(1, same_net=True))


CLEARED = [path.parent.name for path in ROOT.glob("cells/*/*.plan.toml") if 'pins = "clear"' in path.read_text()]


def test_the_signed_off_cells_with_jumpers_beyond_the_central_ones_keep_their_pins_clear():
    assert {"th44_1", "thxor0_1"} <= set(CLEARED)


def test_the_tab_style_is_refused_for_pins(tmp_path):
    with pytest.raises(plans.PlanError, match="pins is 'tab'"):
        plans.load(write_plan(tmp_path, "VDD MP0 X", "VSS MN0 X", 'pins = "tab"\n'))


def test_the_central_plans_keep_their_pins():
    for cell in ("th22_1", "th23_1", "th22m_1", "th23m_1"):
        assert plans.load(ROOT / "cells" / cell / f"{cell}.plan.toml").pins == "via"


def test_a_pin_holds_metal2_each_side_of_its_landing():
    from types import SimpleNamespace
    from thstudy.layout.router import Grid, Net, Terminal, Tree

    net = Net("A", [Terminal("gate MP0", [(build.POLY, 3, 12)]), Terminal("pin", [(build.M1, 1, 12)], build.VIA, reach=2)])
    tree = Tree(nodes={(build.M1, 1, 12): build.VIA}, contacts={1: (build.M1, 1, 12)})
    Grid.reserve(SimpleNamespace(columns=40), tree, net)
    # the cell's left edge cuts the reach short
    assert tree.reserved == {(build.M2, 0, 12), (build.M2, 1, 12), (build.M2, 2, 12), (build.M2, 3, 12)}
    assert all(tree.nodes[node] == build.VIA for node in tree.reserved)
