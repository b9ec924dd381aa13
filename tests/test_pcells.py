import json
import math
import os
from pathlib import Path

import klayout.db as db
import pytest

from thstudy import pcells, template
from thstudy import rules

DRAWN = ("Cnt_a", "Cnt_c", "Cnt_d", "Gat_c", "M1_a", "M1_c1")    # rules the PCells draw to


def kit_copy(tmp_path, change):
    """A kit root holding the real rule file with `change` applied to its techParams."""
    source = Path(os.environ["PDK_ROOT"]) / rules.TECH_JSON
    data = json.loads(source.read_text())
    change(data["techParams"])
    path = tmp_path / rules.TECH_JSON
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    return tmp_path


def boxes(layout, cell, name):
    row = template.load()
    region = db.Region(cell.begin_shapes_rec(pcells.layer(layout, row, name)))
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))


def placed(name, params):
    pcells.register()
    layout = db.Layout()
    layout.dbu = template.load().dbu_um
    return layout, layout.create_cell(name, pcells.LIBRARY, params)


# RULE VALUES

def test_sizes_are_rules_by_name():
    values = rules.load()
    row = template.load()
    sizes = pcells.load_sizes()
    assert sizes.contact == values["Cnt_a"]
    assert sizes.diff_enclosure == values["Cnt_c"]
    assert sizes.poly_enclosure == values["Cnt_d"]
    assert sizes.poly_endcap == values["Gat_c"]
    assert sizes.landing == (values["M1_a"], values["Cnt_a"] + 2 * values["M1_c1"])
    assert sizes.pitch == row.dbu(row.grid.column_pitch_um)
    assert sizes.slot_half == values["Cnt_a"] // 2 + values["Cnt_c"]
    assert sizes.pad == values["Cnt_a"] + 2 * values["Cnt_d"]


def test_sizes_of_the_committed_kit():
    # the figures the four cells were drawn with before the PCells read the kit
    sizes = pcells.load_sizes()
    assert (sizes.contact, sizes.diff_enclosure, sizes.poly_enclosure, sizes.poly_endcap) == (160, 70, 70, 180)
    assert sizes.landing == (160, 260)
    assert sizes.pitch - sizes.slot_half == 110


def test_library_holds_the_kit_sizes():
    assert pcells.register().sizes == pcells.load_sizes()


def test_every_drawn_rule_is_read():
    assert set(DRAWN) <= set(rules.NAMES)


# MISSING AND GARBLED RULES

@pytest.mark.parametrize("name", DRAWN)
def test_missing_rule_fails(tmp_path, name):
    root = kit_copy(tmp_path, lambda params: params.pop(name))
    with pytest.raises(rules.RulesError, match=f"rule {name} is missing"):
        pcells.load_sizes(root)


@pytest.mark.parametrize("value", ["0.16", None, True, 0, -0.07, math.nan, [0.16]],
                         ids=["text", "null", "bool", "zero", "negative", "nan", "list"])
def test_garbled_rule_fails(tmp_path, value):
    root = kit_copy(tmp_path, lambda params: params.update(Cnt_a=value))
    with pytest.raises(rules.RulesError, match="rule Cnt_a is .*not a positive number"):
        pcells.load_sizes(root)


def test_techparams_not_a_table(tmp_path):
    path = tmp_path / rules.TECH_JSON
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"techParams": [0.16]}))
    with pytest.raises(rules.RulesError, match="techParams is not a table"):
        rules.load(tmp_path)


def test_register_without_rules_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pcells, "_library", None)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(rules.RulesError, match="no such file"):
        pcells.register()
    assert pcells._library is None


# DRAWN SHAPES

def test_stack_draws_to_rules():
    values = rules.load()
    sizes = pcells.load_sizes()
    pitch, width, extent = sizes.pitch, 500, 600
    spec = {"slots": [[True, extent, [300]], [True, extent, []]], "gates": [width]}
    layout, cell = placed("stack", {"kind": "n", "spec": json.dumps(spec), "pitch": pitch})

    half = values["Cnt_a"] // 2
    assert boxes(layout, cell, "Cont") == [(-half, 300 - half, half, 300 + half)]

    slot = values["Cnt_a"] // 2 + values["Cnt_c"]
    gate = pitch - slot
    assert db.Region(cell.begin_shapes_rec(pcells.layer(layout, template.load(), "Activ"))).merged().count() == 1
    activ = boxes(layout, cell, "Activ")
    assert (-slot, 0, slot, extent) in activ
    assert (2 * pitch - slot, 0, 2 * pitch + slot, extent) in activ
    assert (pitch - gate, 0, pitch + gate, width) in activ

    length = template.load().dbu(template.load().devices.gate_length_um)
    endcap = values["Gat_c"]
    assert boxes(layout, cell, "GatPoly") == [(pitch - length // 2, -endcap, pitch + length // 2, width + endcap)]


def test_polycontact_draws_to_rules():
    values = rules.load()
    layout, cell = placed("polycontact", {})
    pad = values["Cnt_a"] // 2 + values["Cnt_d"]
    half = values["Cnt_a"] // 2
    landing_x, landing_y = values["M1_a"] // 2, values["Cnt_a"] // 2 + values["M1_c1"]
    assert boxes(layout, cell, "GatPoly") == [(-pad, -pad, pad, pad)]
    assert boxes(layout, cell, "Cont") == [(-half, -half, half, half)]
    assert boxes(layout, cell, "Metal1") == [(-landing_x, -landing_y, landing_x, landing_y)]


def test_rails_tie_contacts_are_rule_size():
    values = rules.load()
    layout, cell = placed("rails", {"sites": 2})
    sides = {(right - left, top - bottom) for left, bottom, right, top in boxes(layout, cell, "Cont")}
    assert sides == {(values["Cnt_a"], values["Cnt_a"])}
