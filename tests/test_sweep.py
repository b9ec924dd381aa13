import json
import math
from pathlib import Path

import pytest

from thstudy import cdl
from thstudy.layout import plan as plans
from thstudy.sweep import choice, points, report
from thstudy.sweep.points import Point, PointError

ROOT = Path(__file__).resolve().parent.parent
MINIMUMS = {"sg13_lv_pmos": (0.15, 0.13), "sg13_hv_pmos": (0.30, 0.40)}
WIDEST = 1.12


def committed(cell="th23m_1"):
    return (ROOT / "cells" / cell / f"{cell}.cdl").read_text()


def written(point, cell="th23m_1"):
    text = points.schematic(committed(cell), point, "SLEEP", "X", f"cells/{cell}/{cell}.cdl", MINIMUMS, WIDEST)
    return points.cdl_from_text(text, point.name, "point")


def devices(subckt):
    return {d.name: d for d in subckt.devices}


# SCHEMATIC

def test_kit_minimums_are_read_from_the_kit():
    assert points.kit_minimums() == {"sg13_lv_pmos": (0.15, 0.13), "sg13_hv_pmos": (0.30, 0.40)}


def test_kit_minimums_of_a_wrong_kit_fail(tmp_path):
    with pytest.raises(PointError, match="no such technology file"):
        points.kit_minimums(tmp_path / "nokit")


def test_only_the_header_changes():
    base = devices(points.cdl_from_text(committed(), "th23m_1", "committed"))
    point = written(Point("th23m_1", "width", 0.8))
    changed = devices(point)
    assert point.name == "th23m_1_w0p80"
    assert changed.pop("MP6").w_um == pytest.approx(0.8)
    assert base.pop("MP6").w_um == pytest.approx(0.5)
    assert changed == base


@pytest.mark.parametrize("knob, value, message", [
    ("width", 0.145, "under the least 0.150 um of sg13_lv_pmos"),
    ("length", 0.125, "under the least 0.130 um of sg13_lv_pmos"),
    ("oxide", 0.395, "under the least 0.400 um of sg13_hv_pmos"),
    ("depth", 0.5, "unknown knob 'depth'"),
    ("width", 0.1234, "not on the 0.005 um grid"),
    ("stack", 3, "only 2"),
])
def test_points_the_script_cannot_write_are_refused(knob, value, message):
    with pytest.raises(PointError, match=message):
        written(Point("th23m_1", knob, value))


def test_least_sizes_are_accepted():
    assert devices(written(Point("th23m_1", "width", 0.15)))["MP6"].w_um == pytest.approx(0.15)
    assert devices(written(Point("th23m_1", "length", 0.13)))["MP6"].l_um == pytest.approx(0.13)


def test_a_wide_header_is_two_fingers_in_parallel():
    found = devices(written(Point("th23m_1", "width", 1.6)))
    assert "MP6" not in found
    for name in ("MP6A", "MP6B"):
        assert (found[name].drain, found[name].gate, found[name].source) == ("xb", "SLEEP", "ns")
        assert found[name].w_um == pytest.approx(0.8)


def test_two_headers_in_series():
    found = devices(written(Point("th23m_1", "stack", 2)))
    assert (found["MP6A"].drain, found["MP6A"].source) == ("xb", "nsh")
    assert (found["MP6B"].drain, found["MP6B"].source) == ("nsh", "ns")


def test_the_thick_header_is_two_hv_fingers_in_the_band():
    found = devices(written(Point("th23m_1", "oxide", 0.4)))
    assert "MP6" not in found
    for name in ("MP6A", "MP6B"):
        assert (found[name].model, found[name].w_um, found[name].l_um) == \
            ("sg13_hv_pmos", pytest.approx(0.4), pytest.approx(0.4))


def test_a_cell_with_two_headers_is_refused():
    text = committed().replace("MP6 xb SLEEP ns VDD sg13_lv_pmos w=0.50u l=0.13u",
                               "MP6 xb SLEEP ns VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                               "MP9 xb SLEEP ns VDD sg13_lv_pmos w=0.80u l=0.13u")
    with pytest.raises(PointError, match="found MP6, MP9"):
        points.schematic(text, Point("th23m_1", "width", 0.5), "SLEEP", "X", "case", MINIMUMS, WIDEST)


def test_a_garbled_cdl_fails():
    with pytest.raises(PointError, match="cannot read"):
        points.schematic(committed().replace("MN0 xb A n1", "QN0 xb A n1"), Point("th23m_1", "width", 0.5),
                         "SLEEP", "X", "case", MINIMUMS, WIDEST)


# OUTPUT STAGE

def test_names_read_back_as_their_points():
    for point in (Point("th23m_1", None), Point("th23m_1", "width", 0.32), Point("th23m_1", "oxide", 0.4, 0.8, True),
                  Point("th22m_1", "stack", 2, 0.5, True), Point("th23m_1", None, None, 0.5)):
        assert points.parse(point.name) == point
    for name in ("th23m_1_w0p5", "th23m_1_late_o0p50", "nokit_1 x"):
        with pytest.raises(PointError, match="not the name of a sweep point"):
            points.parse(name)


def test_a_wider_pull_up_changes_only_the_output_pull_up():
    base = devices(points.cdl_from_text(committed(), "th23m_1", "committed"))
    changed = devices(written(Point("th23m_1", "width", 0.5, 0.8)))
    for name in ("MP7", "MP8"):
        assert changed.pop(name).w_um == pytest.approx(0.8)
        assert base.pop(name).w_um == pytest.approx(0.32)
    assert changed.pop("MP6").w_um == pytest.approx(0.5)
    base.pop("MP6")
    assert changed == base


@pytest.mark.parametrize("width, message", [(0.31, "under the least contacted 0.32 um"),
                                            (1.13, "wider than a PMOS diffusion"),
                                            (0.5012, "not on the 0.005 um grid")])
def test_pull_ups_the_row_cannot_draw_are_refused(width, message):
    with pytest.raises(PointError, match=message):
        written(Point("th23m_1", "width", 0.5, width))


@pytest.mark.parametrize("cell, added", [("th23m_1", 8), ("th22m_1", 8)])
def test_the_late_woken_stage_is_a_nor_of_xb_sleep_and_its_delayed_copy(cell, added):
    point = Point(cell, "width", 0.5, 0.8, True)
    found = written(point, cell)
    base = points.cdl_from_text(committed(cell), cell, "committed")
    assert len(found.devices) == len(base.devices) + added
    on_x = {d.gate for d in found.devices if "X" in (d.drain, d.source)}
    assert on_x == {"xb", "SLEEP", "sd"}
    element = points.delay_element(found, "SLEEP", "X")
    assert (element["delayed"], element["inverted"]) == ("sd", "sn")
    assert len(element["devices"]) == 6
    pull = {d.gate: d for d in found.devices if d.kind == "p" and {d.drain, d.source} & {"X", "nv", "nd"}}
    assert set(pull) == {"xb", "SLEEP", "sd"}
    assert "X" in (pull["xb"].drain, pull["xb"].source)
    assert "VDD" in (pull["sd"].drain, pull["sd"].source)
    assert all(d.w_um == pytest.approx(0.8) for d in pull.values())


def test_a_late_point_without_its_delay_element_is_refused():
    found = written(Point("th23m_1", "width", 0.5, 0.8, True))
    element = set(points.delay_element(found, "SLEEP", "X")["devices"])
    text = "\n".join(line for line in points.schematic(committed(), Point("th23m_1", "width", 0.5, 0.8, True),
                                                        "SLEEP", "X", "case", MINIMUMS, WIDEST).splitlines()
                      if not line.split() or line.split()[0] not in element)
    stripped = points.cdl_from_text(text, "th23m_1_w0p50_o0p80_late", "case")
    with pytest.raises(PointError, match="sd on the output stage is not SLEEP through two inverters"):
        points.delay_element(stripped, "SLEEP", "X")
    with pytest.raises(PointError, match="one delayed SLEEP expected"):
        points.delay_element(points.cdl_from_text(committed(), "th23m_1", "case"), "SLEEP", "X")


@pytest.mark.parametrize("cell", ["th23m_1"])
@pytest.mark.parametrize("knob, value", [("width", 0.8), ("stack", 2), ("oxide", 0.4)])
def test_late_plans_place_every_device(tmp_path, cell, knob, value):
    point = Point(cell, knob, value, 0.8, True)
    (tmp_path / f"{point.name}.cdl").write_text(points.schematic(committed(cell), point, "SLEEP", "X", "case",
                                                                 MINIMUMS, WIDEST))
    base = points.cdl_from_text(committed(cell), cell, "case")
    old = points.header(base, "SLEEP", "X")
    plan = points.derived_plan((ROOT / "cells" / cell / f"{cell}.plan.toml").read_text(), point, old,
                               points.replacement(point, old, WIDEST))
    plan = points.late_plan(plan, point, points.output_stage(base, "SLEEP", "X"), points.late_names(base),
                            "SLEEP", "X")
    assert "metal2 = true" in plan
    (tmp_path / f"{point.name}.plan.toml").write_text(plan)
    assert plans.load(tmp_path / f"{point.name}.plan.toml").cell == point.name


def test_the_redrawn_th22m_1_plan_has_no_output_stage_at_its_left_end():
    base = points.cdl_from_text(committed("th22m_1"), "th22m_1", "case")
    text = (ROOT / "cells" / "th22m_1" / "th22m_1.plan.toml").read_text()
    with pytest.raises(PointError, match="does not start with the output stage"):
        points.late_plan(text, Point("th22m_1", None, None, 0.8, True), points.output_stage(base, "SLEEP", "X"),
                         points.late_names(base), "SLEEP", "X")


def test_a_plan_that_does_not_start_with_the_output_stage_is_refused():
    base = points.cdl_from_text(committed(), "th23m_1", "case")
    text = (ROOT / "cells" / "th23m_1" / "th23m_1.plan.toml").read_text().replace(
        'pmos = "X MP8 nv MP7 VDD', 'pmos = "nv MP8 X MP7 VDD')
    with pytest.raises(PointError, match="does not start with the output stage"):
        points.late_plan(text, Point("th23m_1", None, None, 0.8, True), points.output_stage(base, "SLEEP", "X"),
                         points.late_names(base), "SLEEP", "X")


# PLAN

@pytest.mark.parametrize("cell", ["th22m_1", "th23m_1"])
@pytest.mark.parametrize("knob, value", [("width", 0.5), ("width", 1.2), ("length", 0.5), ("stack", 2),
                                         ("oxide", 0.4)])
def test_derived_plans_place_every_device(tmp_path, cell, knob, value):
    point = Point(cell, knob, value)
    text = points.schematic(committed(cell), point, "SLEEP", "X", "case", MINIMUMS, WIDEST)
    (tmp_path / f"{point.name}.cdl").write_text(text)
    old = points.header(points.cdl_from_text(committed(cell), cell, "case"), "SLEEP", "X")
    new = points.replacement(point, old, WIDEST)
    plan = points.derived_plan((ROOT / "cells" / cell / f"{cell}.plan.toml").read_text(), point, old, new)
    (tmp_path / f"{point.name}.plan.toml").write_text(plan)
    if knob == "length":
        assert f"{old.name} ~ {old.name}" in plan
    loaded = plans.load(tmp_path / f"{point.name}.plan.toml")
    assert loaded.cell == point.name


# CHOICE

def record(rise=500.0, fall=300.0, energy=50.0, asleep=400.0, peak=0.2, slow_peak=None, drawn=True,
           entry=0.05, slow_entry=None, chain=0.2, slow_chain=None, flips=0, model="sg13_lv_pmos"):
    corner = {"rise_ps": rise, "fall_ps": fall, "total_fj": energy, "asleep_pa": asleep, "wake_peak": peak,
              "entry_peak": entry, "chain_peak": chain, "chain_flips": flips}
    slow = dict(corner, wake_peak=peak if slow_peak is None else slow_peak,
                entry_peak=entry if slow_entry is None else slow_entry,
                chain_peak=chain if slow_chain is None else slow_chain)
    return {"drawn": drawn, "drc": "pass", "lvs": "pass", "header_model": model,
            "corners": {choice.TYPICAL: corner, choice.SLOW: slow}}


@pytest.mark.parametrize("order", ["fast_first", "fast_last"])
def test_least_product_is_chosen_in_either_order(order):
    pair = [("fast", record(rise=400.0)), ("slow", record(rise=600.0, asleep=100.0))]
    records = dict(pair if order == "fast_first" else reversed(pair))
    picked = choice.choose(records)
    assert picked.chosen == "fast"
    assert picked.least_standby == "slow"


def test_product_by_hand():
    assert choice.product({"p": record(rise=500.0, fall=300.0, energy=50.0)}, "p") == pytest.approx(40.0)


@pytest.mark.parametrize("order", ["first", "last"])
def test_products_within_one_percent_go_to_the_least_leakage(order):
    pair = [("a", record(rise=500.0, asleep=300.0)), ("b", record(rise=504.0, asleep=200.0))]
    records = dict(pair if order == "first" else reversed(pair))
    assert choice.choose(records).chosen == "b"


def test_products_just_past_one_percent_are_not_equal():
    records = {"a": record(rise=500.0, asleep=300.0), "b": record(rise=509.0, asleep=200.0)}
    assert choice.choose(records).chosen == "a"


def test_wake_peak_at_the_limit():
    records = {"under": record(peak=0.299, rise=900.0), "over": record(peak=0.2, slow_peak=0.301)}
    picked = choice.choose(records)
    assert picked.chosen == "under"
    assert "0.301 VDD at slow_1p08V_125C" in picked.left_out["over"]


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_entry_peak_at_the_limit(corner):
    over = record(entry=0.301) if corner == "typ" else record(slow_entry=0.301)
    records = {"under": record(entry=0.299, slow_entry=0.299, rise=900.0), "over": over}
    picked = choice.choose(records)
    assert picked.chosen == "under"
    assert "entry peak 0.301 VDD" in picked.left_out["over"]


def test_chain_peak_and_receiver_flips_leave_a_point_out():
    records = {"kept": record(rise=900.0, chain=0.299), "high": record(slow_chain=0.301),
               "flipped": record(flips=1)}
    picked = choice.choose(records)
    assert picked.chosen == "kept"
    assert "chain peak 0.301 VDD at slow_1p08V_125C" in picked.left_out["high"]
    assert "1 receiver flips at typ_1p20V_25C" in picked.left_out["flipped"]


def test_a_thick_oxide_header_is_refused():
    records = {"thin": record(), "thick": record(rise=100.0, model="sg13_hv_pmos")}
    with pytest.raises(choice.ChoiceError, match="thick: a sg13_hv_pmos header is a study point"):
        choice.choose(records)


def test_a_point_without_a_header_model_is_refused():
    records = {"thin": record()}
    del records["thin"]["header_model"]
    with pytest.raises(choice.ChoiceError, match="no header model"):
        choice.choose(records)


@pytest.mark.parametrize("garble", [None, "n/a", math.nan, -1.0, True])
def test_a_missing_or_garbled_figure_stops_the_choice(garble):
    records = {"good": record(), "bad": record()}
    if garble is None:
        del records["bad"]["corners"][choice.SLOW]["asleep_pa"]
    else:
        records["bad"]["corners"][choice.TYPICAL]["total_fj"] = garble
    with pytest.raises(choice.ChoiceError, match="bad"):
        choice.choose(records)


def test_failed_and_schematic_points_take_no_part():
    failed = dict(record(rise=100.0), drc="fail: M1.b")
    records = {"kept": record(), "failed": failed, "schematic": record(rise=100.0, drawn=False)}
    picked = choice.choose(records)
    assert picked.chosen == "kept"
    assert set(picked.left_out) == {"failed", "schematic"}


def test_no_point_taking_part_fails():
    with pytest.raises(choice.ChoiceError, match="no point passed"):
        choice.choose({"over": record(peak=0.5)})


# SIGNOFF'S REPORT

def write_report(tmp_path, drc_items, lvs_items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"drc": {"items": drc_items}, "lvs": {"items": lvs_items}}}))
    return path


def test_verdicts_of_each_point(tmp_path):
    path = write_report(tmp_path, [{"name": "a", "status": "pass"}, {"name": "b", "status": "fail", "text": "M1.b 2"}],
                        [{"name": "a", "status": "pass"}, {"name": "a/port_order", "status": "pass"},
                         {"name": "b", "status": "pass"}])
    found = report.verdicts(path, ["a", "b"])
    assert found["a"] == {"drc": "pass", "lvs": "pass"}
    assert found["b"]["drc"] == "fail: M1.b 2"


def test_a_point_missing_from_the_report_fails(tmp_path):
    path = write_report(tmp_path, [{"name": "a", "status": "pass"}], [{"name": "a", "status": "pass"}])
    with pytest.raises(report.ReportError, match="no item for b"):
        report.verdicts(path, ["a", "b"])


def test_a_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no signoff report"):
        report.verdicts(tmp_path / "report.json", ["a"])
    (tmp_path / "report.json").write_text("{ not json")
    with pytest.raises(report.ReportError, match="cannot read"):
        report.verdicts(tmp_path / "report.json", ["a"])


# HAND CHECK: THE HEADER'S LENGTH

def sweep_table():
    return {row["point"]: row for row in report.read_csv(ROOT / "docs" / "sweep" / "header.csv")}


def lone_table():
    rows = [line.split(",") for line in (ROOT / "docs" / "sweep" / "keeper.csv").read_text().splitlines()
            if line.startswith("lone sg13_lv_pmos")]
    return {(row[0].split(" L ")[1].split()[0], row[1]): float(row[3]) for row in rows}


@pytest.mark.parametrize("corner, short", [(choice.TYPICAL, "typ"), (choice.SLOW, "slow")])
def test_sleeping_leakage_drop_of_a_longer_header_against_a_lone_pmos(tmp_path, corner, short):
    """A one-device DC run of an off sg13_lv_pmos, W 1 um, at L 0.13 and 0.5 um.

    In NULL asleep the header alone holds VDD across it, so lengthening it from 0.13 to 0.5 um
    should cut the cell's VDD current by 0.8 um times the lone device's drop, and nothing else.
    At the typical corner that is 0.8 x (42.04 - 4.67) = 29.9 pA against 108.66 - 77.35 = 31.3 pA
    in the sweep, and at the slow corner 0.8 x (390.19 - 221.07) = 135.3 pA against 135.0 pA.
    """
    from thstudy.characterise import corners
    from thstudy.sweep import keeper

    lone = keeper.lone_off_pa(corners.CORNERS[corner], tmp_path)
    committed = lone_table()
    for length in (0.13, 0.5):
        assert lone[length] == pytest.approx(committed[f"{length:g}", corner], rel=0.005)

    table = sweep_table()
    drop = float(table["th23m_1"][f"asleep_pa_{short}"]) - float(table["th23m_1_l0p50"][f"asleep_pa_{short}"])
    expected = 0.8 * (lone[0.13] - lone[0.5])
    assert drop == pytest.approx(expected, rel=0.1)


# SLOWEST SIDE STATE

@pytest.mark.parametrize("delays", [(1.2e-10, 3.4e-10), (3.4e-10, 1.2e-10)])
def test_the_slowest_side_is_kept(delays):
    from thstudy.sweep import measure
    runs = [[{"delay_s": delay}] for delay in delays]
    assert measure.slowest_ps(runs, "case") == pytest.approx(340.0)


def test_a_side_without_a_delay_fails():
    from thstudy.sweep import measure
    with pytest.raises(measure.MeasureError, match="2 side states, 1 delays"):
        measure.slowest_ps([[{"delay_s": 1e-10}], []], "case")
