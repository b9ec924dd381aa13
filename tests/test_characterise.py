import shutil
import tempfile
import tomllib
from pathlib import Path

import numpy as np
import pytest

from thstudy.characterise import arcs, characterise, corners, liberty, logic, measure, run, verilog

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("th22_1", "th23_1", "th22m_1", "th23m_1")
TYPICAL = corners.CORNERS["typ_1p20V_25C"]


# CROSSINGS AND SLEWS

def ramps():
    """Input 0 to 1.2 V over 1..2 ns; output 1.2 to 0 V over 1.5..3.5 ns."""
    time = np.linspace(0, 5e-9, 5001)
    driver = np.clip((time - 1e-9) / 1e-9, 0, 1) * 1.2
    output = (1 - np.clip((time - 1.5e-9) / 2e-9, 0, 1)) * 1.2
    return time, driver, output


def test_delay_and_slew_on_known_ramps():
    time, driver, output = ramps()
    # 50% of the input at 1.5 ns, of the output at 2.5 ns; 80% to 20% of a 2 ns swing takes 1.2 ns
    assert measure.delay(time, driver, output, 1.2, True, False, 0.0) * 1e9 == pytest.approx(1.0, rel=1e-6)
    assert measure.slew(time, output, 1.2, False, 0.0) * 1e9 == pytest.approx(1.2, rel=1e-6)
    assert measure.slew(time, driver, 1.2, True, 0.0) * 1e9 == pytest.approx(0.6, rel=1e-6)


def test_delay_of_the_wrong_output_sense_fails():
    time, driver, output = ramps()
    with pytest.raises(measure.MeasureError):
        measure.delay(time, driver, output, 1.2, True, True, 0.0)


def test_crossing_before_the_window_is_not_taken():
    time, driver, _ = ramps()
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, driver, 0.6, True, after=2.5e-9)


def test_integral_of_a_constant_current():
    time = np.linspace(0, 10e-9, 11)
    assert measure.integral(time, np.full(11, 2e-6), 1.5e-9, 4.5e-9) * 1e15 == pytest.approx(6.0, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.integral(time, np.full(11, 2e-6), 1e-9, 11e-9)


# WAVEFORM FILES

def write_wrdata(path, rows, header="time v(a) v(x)"):
    path.write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    return path


def test_wrdata_is_read(tmp_path):
    rows = [("0", "0", "1.2"), ("1e-9", "0.6", "0.6"), ("2e-9", "1.2", "0")]
    data = measure.read_wrdata(write_wrdata(tmp_path / "p.txt", rows), ["v(a)", "v(x)"])
    assert list(data["v(x)"]) == [1.2, 0.6, 0.0]


@pytest.mark.parametrize("rows, header", [
    ([("0", "0", "1.2"), ("1e-9", "0.6", "0.6"), ("2e-9", "1.2")], "time v(a) v(x)"),        # truncated
    ([("0", "0", "1.2"), ("1e-9", "nan", "0.6"), ("2e-9", "1.2", "0")], "time v(a) v(x)"),    # not finite
    ([("0", "0", "1.2"), ("1e-9", "0.6v", "0.6"), ("2e-9", "1.2", "0")], "time v(a) v(x)"),   # garbled
    ([("0", "0", "1.2"), ("1e-9", "0.6", "0.6"), ("2e-9", "1.2", "0")], "time v(x) v(a)"),    # other columns
    ([("0", "0", "1.2"), ("2e-9", "0.6", "0.6"), ("1e-9", "1.2", "0")], "time v(a) v(x)"),    # time backwards
    ([("0", "0", "1.2")], "time v(a) v(x)"),                                                    # too short
])
def test_bad_wrdata_fails(tmp_path, rows, header):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(write_wrdata(tmp_path / "p.txt", rows, header), ["v(a)", "v(x)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])


# SLOWEST SIDE STATE

def test_slowest_side_state_in_both_orders():
    slow, fast = [1.2, 2.4, 3.1, 5.0], [1.1, 2.3, 3.0, 4.9]
    assert characterise.slowest([slow, fast]) == 0
    assert characterise.slowest([fast, slow]) == 1


def test_slowest_side_state_by_most_points_then_sum():
    first = [1.0, 2.0, 3.0, 9.0]       # slowest at one point only
    second = [1.1, 2.1, 3.1, 4.0]      # slowest at three
    assert characterise.slowest([first, second]) == 1
    assert characterise.slowest([second, first]) == 0
    tied_low, tied_high = [2.0, 1.0, 3.0, 1.0], [1.0, 2.0, 1.0, 3.5]
    assert characterise.slowest([tied_low, tied_high]) == 1
    assert characterise.slowest([tied_high, tied_low]) == 0


# NGSPICE RUNS

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run.SimulationError, match="not on PATH"):
        run.ngspice(tmp_path, "* empty\n.end\n")


def test_ngspice_error_fails(tmp_path):
    deck = "* unknown model\nX1 a 0 nosuchcell\nV1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(run.SimulationError):
        run.ngspice(tmp_path, deck)


@pytest.mark.parametrize("log", ["supply_current = 1e-10\nsupply_current = 2e-10\n",
                                 "supply_current = 1.0e-10pA\n", "other = 1\n"])
def test_printed_figure_must_be_one_number(log):
    with pytest.raises(run.SimulationError):
        run.printed(log, "supply_current")


def test_runs_live_outside_the_project(monkeypatch):
    monkeypatch.delenv("THSTUDY_RUNS", raising=False)
    assert ROOT not in run.runs_root().resolve().parents


def test_each_checkout_has_its_own_runs(monkeypatch, tmp_path):
    monkeypatch.delenv("THSTUDY_RUNS", raising=False)
    first, second = run.runs_root(tmp_path / "a-b" / "c"), run.runs_root(tmp_path / "a" / "b-c")
    assert first != second
    assert first.parent == second.parent == Path(tempfile.gettempdir())
    assert run.runs_root(tmp_path / "a-b" / "c") == first
    monkeypatch.setenv("THSTUDY_RUNS", str(tmp_path / "own"))
    assert run.runs_root() == tmp_path / "own"


def test_a_run_removes_only_its_own_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("THSTUDY_RUNS", str(tmp_path / "runs"))
    monkeypatch.delenv("THSTUDY_KEEP_RUNS", raising=False)
    mine, other = run.fresh_folder("th22_1", "typ", "A_rise"), run.fresh_folder("th22_1", "typ", "B_rise")
    (other / "deck.sp").write_text("* another run\n")
    run.done(mine)
    assert not mine.exists() and (other / "deck.sp").is_file()
    run.prune()
    assert other.is_dir()
    run.done(other)
    run.prune()
    assert not (tmp_path / "runs").exists()


def test_a_kept_run_stays(monkeypatch, tmp_path):
    monkeypatch.setenv("THSTUDY_RUNS", str(tmp_path / "runs"))
    monkeypatch.setenv("THSTUDY_KEEP_RUNS", "1")
    folder = run.fresh_folder("th22_1", "typ", "A_rise")
    (folder / "deck.sp").write_text("* a kept run\n")
    run.done(folder)
    run.prune()
    assert (folder / "deck.sp").is_file()


# CELL FUNCTIONS AND ARCS

@pytest.mark.parametrize("text", ["A&", "A&&B", "(A|B", "A|B)", "A + B", "a&b"])
def test_garbled_set_function_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse(text)


def cell_with_set(tmp_path, cell, text):
    """A copy of a committed cell's CDL beside a logic file with the given set function."""
    folder = tmp_path / cell
    folder.mkdir()
    shutil.copy(ROOT / "cells" / cell / f"{cell}.cdl", folder)
    (folder / f"{cell}.logic.toml").write_text(f'set = "{text}"\n')
    return folder


def test_set_function_must_name_every_input(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.load(cell_with_set(tmp_path, "th22_1", "A"))


@pytest.mark.parametrize("text", ["(A&B)|(C&D)|(A&B)", "(A&B)|(C&D)|(B&A)"])
def test_set_function_with_a_repeated_term_fails(tmp_path, text):
    with pytest.raises(logic.LogicError, match="repeats the product term"):
        logic.load(cell_with_set(tmp_path, "thxor0_1", text))


def test_set_function_with_an_unused_input_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="the inputs are"):
        logic.load(cell_with_set(tmp_path, "thxor0_1", "(A&B)|(A&C)"))


def test_every_committed_set_function_has_distinct_terms():
    for folder in sorted((ROOT / "cells").iterdir()):
        assert logic.load(folder).cell == folder.name


def test_cell_function_without_its_subcircuit_fails(tmp_path):
    folder = tmp_path / "th22_1"
    folder.mkdir()
    (folder / "th22_1.cdl").write_text(".SUBCKT other X A B VDD VSS\n.ENDS\n")
    (folder / "th22_1.logic.toml").write_text('set = "A&B"\n')
    with pytest.raises(logic.LogicError):
        logic.load(folder)


def test_static_gate_holds_between_thresholds():
    function = logic.load(ROOT / "cells" / "th23_1")
    assert function.settled({"A": 1, "B": 0, "C": 0}, 0) == 0
    assert function.settled({"A": 1, "B": 0, "C": 0}, 1) == 1
    assert function.settled({"A": 1, "B": 0, "C": 1}, 0) == 1
    assert function.settled({"A": 0, "B": 0, "C": 0}, 1) == 0


def test_arcs_of_the_sleep_gated_th23():
    function = logic.load(ROOT / "cells" / "th23m_1")
    found = {arc.name: arc for arc in arcs.arcs(function)}
    assert sorted(found) == sorted(f"{pin}_{edge}" for pin in "A B C SLEEP".split() for edge in ("rise", "fall"))
    assert found["SLEEP_rise"].output_edge == "fall"
    assert found["SLEEP_fall"].output_edge == "rise"
    assert len(found["SLEEP_fall"].sides) == 4
    assert len(found["A_rise"].sides) == 2
    for arc in found.values():
        for side in arc.sides:
            arcs.check(function, arc, side)


def test_static_fall_is_timed_when_the_last_input_clears():
    function = logic.load(ROOT / "cells" / "th23_1")
    arc = next(arc for arc in arcs.arcs(function) if arc.name == "B_fall")
    assert arc.sides == ((("A", 0), ("C", 0)),)
    assert arcs.preamble(function, arc, arc.sides[0])[-2:] == [("A", 0), ("C", 0)]


def test_sleep_gated_arcs_start_from_the_levels_before_the_edge():
    function = logic.load(ROOT / "cells" / "th24compm_1")
    fall = next(arc for arc in arcs.arcs(function) if arc.name == "A_fall")
    side = (("B", 0), ("C", 1), ("D", 0), ("SLEEP", 0))
    assert arcs.held(function, fall, side) == {"A": 1, "B": 0, "C": 1, "D": 0, "SLEEP": 0}
    wake = next(arc for arc in arcs.arcs(function) if arc.name == "SLEEP_fall")
    assert arcs.held(function, wake, (("A", 1), ("B", 0), ("C", 0), ("D", 1)))["SLEEP"] == 1
    with pytest.raises(ValueError, match="stores X"):
        arcs.held(logic.load(ROOT / "cells" / "th23_1"), fall, ())
    with pytest.raises(ValueError, match="sets the measured pin"):
        arcs.check(function, fall, (("A", 0), ("C", 1), ("SLEEP", 0)))


def test_a_run_starts_held_when_sleep_gated_and_by_its_preamble_when_static():
    gated = logic.load(ROOT / "cells" / "th23m_1")
    fall = next(arc for arc in arcs.arcs(gated) if arc.name == "A_fall")
    assert arcs.start(gated, fall, fall.sides[0]) == ([], arcs.held(gated, fall, fall.sides[0]))
    static = logic.load(ROOT / "cells" / "th23_1")
    fall = next(arc for arc in arcs.arcs(static) if arc.name == "A_fall")
    steps, levels = arcs.start(static, fall, fall.sides[0])
    assert steps == arcs.preamble(static, fall, fall.sides[0])
    assert levels == {"A": 0, "B": 0, "C": 0}


def test_deck_from_held_levels_has_no_preamble():
    function = logic.load(ROOT / "cells" / "th22m_1")
    arc = next(arc for arc in arcs.arcs(function) if arc.name == "A_fall")
    start = arcs.held(function, arc, arc.sides[0])
    deck = run.arc_deck("held", Path("/n.spice"), function.cell, function.ports, function.pins, function.output,
                        TYPICAL, [], arc.pin, arc.edge, [run.Point(0.0186, 0.001)], start)
    assert "VA A 0 PWL(0 {1*vdd} {1*gap} {1*vdd} {1*gap+ramp} {0*vdd})" in deck
    assert "VB B 0 PWL(0 {1*vdd})" in deck
    assert "VSLEEP SLEEP 0 PWL(0 0)" in deck
    assert run.schedule(run.Point(0.0186, 0.001), 0).edge == pytest.approx(run.schedule(run.Point(0.0186, 0.001), 0).gap)


# LIBERTY

def fake_result(function, corner="typ_1p20V_25C"):
    """Distinct figures for each arc, so that a table taken from the wrong arc shows."""
    found = []
    for number, arc in enumerate(arcs.arcs(function), 1):
        points = [{"slew_ns": slew, "load_pf": load, "delay_s": number * 1e-9, "output_slew_s": number * 1e-10,
                   "energy_j": number * 1e-15, "charge_c": (number if arc.edge == "rise" else -number) * 1e-15}
                  for slew in corners.SLEWS_NS for load in corners.LOADS_PF]
        found.append({"pin": arc.pin, "edge": arc.edge, "output_edge": arc.output_edge,
                      "side": dict(arc.sides[0]), "candidates": [], "points": points})
    leakage = [{"when": when, "power_w": (index + 1) * 1e-10}
               for index, (when, _, _) in enumerate(characterise.leakage_states(function))]
    result = {"cell": function.cell, "corner": corner, "vdd": 1.2, "temp": 25.0,
              "slews_ns": list(corners.SLEWS_NS), "loads_pf": list(corners.LOADS_PF),
              "arcs": found, "leakage": leakage}
    if function.sleep:
        result["sleep_energy"] = [
            {"when": characterise.level_label(levels), "levels": levels,
             "rise": [{"slew_ns": slew, "energy_j": (index + 1) * 1e-15} for slew in corners.SLEWS_NS],
             "fall": [{"slew_ns": slew, "energy_j": (index + 1) * 1e-14} for slew in corners.SLEWS_NS]}
            for index, levels in enumerate(characterise.quiet_states(function))]
    return result


def arc_number(function, pin, edge):
    return [arc.name for arc in arcs.arcs(function)].index(f"{pin}_{edge}") + 1


def test_liberty_tables_come_from_their_own_arcs():
    function = logic.load(ROOT / "cells" / "th22m_1")
    group = liberty.cell_group(function, fake_result(function), 18.144, 0.1)
    output = group.get_group("pin", "X")
    assert output.get("function").value == "!SLEEP & (A&B)"
    for timing in output.get_groups("timing"):
        pin = timing.get("related_pin").value
        rise = timing.get_group("cell_rise").get_array("values")[0, 0]
        fall = timing.get_group("cell_fall").get_array("values")[0, 0]
        if pin == "SLEEP":
            assert timing.get("timing_sense") == "negative_unate"
            assert (rise, fall) == (arc_number(function, "SLEEP", "fall"), arc_number(function, "SLEEP", "rise"))
        else:
            assert timing.get("timing_sense") == "positive_unate"
            assert (rise, fall) == (arc_number(function, pin, "rise"), arc_number(function, pin, "fall"))
    pin_b = group.get_group("pin", "B")
    at_b = arc_number(function, "B", "rise"), arc_number(function, "B", "fall")
    assert float(pin_b.get("rise_capacitance")) == pytest.approx(at_b[0] * 1e-3 / 1.2, rel=1e-5)
    assert float(pin_b.get("fall_capacitance")) == pytest.approx(at_b[1] * 1e-3 / 1.2, rel=1e-5)


def test_static_liberty_has_a_statetable():
    function = logic.load(ROOT / "cells" / "th22_1")
    group = liberty.cell_group(function, fake_result(function), 18.144, 0.1)
    table = group.get_group("statetable")
    assert table.get("table").value == "L L : - : L, L H : - : N, H L : - : N, H H : - : H"
    assert group.get_group("pin", "X").get("state_function").value == "IX"


def test_liberty_refuses_two_arcs_that_move_x_the_same_way():
    function = logic.load(ROOT / "cells" / "th22_1")
    result = fake_result(function)
    for arc in result["arcs"]:
        if arc["pin"] == "A":
            arc["output_edge"] = "rise"
    with pytest.raises(liberty.LibertyError):
        liberty.cell_group(function, result, 18.144, 0.1)


def test_liberty_needs_three_leakage_states():
    function = logic.load(ROOT / "cells" / "th22_1")
    result = fake_result(function)
    result["leakage"] = result["leakage"][:2]
    with pytest.raises(liberty.LibertyError):
        liberty.cell_group(function, result, 18.144, 0.1)


def test_liberty_refuses_results_of_another_grid():
    function = logic.load(ROOT / "cells" / "th22_1")
    result = fake_result(function)
    result["slews_ns"] = result["slews_ns"][:-1]
    with pytest.raises(liberty.LibertyError):
        liberty.library("thstudy", "typ_1p20V_25C", [(function, result, 18.144, 0.1)])


def test_liberty_of_an_unknown_kit_corner_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.kit_header("nokit")


def test_library_reads_back_with_the_kit_units(tmp_path):
    function = logic.load(ROOT / "cells" / "th23_1")
    lib = liberty.library("thstudy", "typ_1p20V_25C", [(function, fake_result(function), 27.2160, 0.1)])
    out = tmp_path / "lib.lib"
    liberty.write(lib, out, "a test")
    back = liberty.read(out)
    assert out.read_text().startswith("/* Generated by a test. */")
    assert back.get("time_unit").value == "1ns"
    assert float(back.get("nom_voltage")) == 1.2
    assert float(back.get_group("cell", "th23_1").get("area")) == pytest.approx(27.216)


def test_sleep_pin_carries_its_energy_in_each_quiet_state():
    function = logic.load(ROOT / "cells" / "th23m_1")
    group = liberty.cell_group(function, fake_result(function), 29.03, 0.1)
    powers = group.get_group("pin", "SLEEP").get_groups("internal_power")
    assert [power.get("when").value for power in powers] == ["!A&!B&!C", "!A&!B&C", "!A&B&!C", "A&!B&!C"]
    fourth = powers[3]
    assert list(fourth.get_group("rise_power").get_array("values")[0]) == pytest.approx([4e-3] * 5)
    assert list(fourth.get_group("fall_power").get_array("values")[0]) == pytest.approx([4e-2] * 5)
    assert group.get("cell_footprint").value == "th23m"
    assert float(group.get_group("pin", "X").get("max_capacitance")) == 0.1


def test_sleep_energy_missing_fails():
    function = logic.load(ROOT / "cells" / "th22m_1")
    result = fake_result(function)
    del result["sleep_energy"]
    with pytest.raises(liberty.LibertyError, match="no SLEEP energy"):
        liberty.cell_group(function, result, 18.144, 0.1)
    result = fake_result(function)
    result["sleep_energy"][0]["fall"] = result["sleep_energy"][0]["fall"][:-1]
    with pytest.raises(liberty.LibertyError, match="no SLEEP fall energy"):
        liberty.cell_group(function, result, 18.144, 0.1)


# MAX CAPACITANCE

def with_transitions(result, by_load_ns, pin="A", edge="rise"):
    """Output transitions of one arc set to a curve over the loads, the same at every input slew."""
    for arc in result["arcs"]:
        if (arc["pin"], arc["edge"]) == (pin, edge):
            for point in arc["points"]:
                point["output_slew_s"] = by_load_ns[corners.LOADS_PF.index(point["load_pf"])] * 1e-9
    return result


CURVE = [0.05, 0.4, 1.0, 2.5, 4.0]      # ns over 0.001, 0.0234, 0.0648, 0.18 and 0.3 pF


def test_max_capacitance_just_under_and_over_a_grid_point():
    function = logic.load(ROOT / "cells" / "th22_1")
    result = with_transitions(fake_result(function), CURVE)
    under = liberty.max_capacitance([result], limit_ns=2.5 - 1e-6)
    over = liberty.max_capacitance([result], limit_ns=2.5 + 1e-6)
    assert 0.0648 < under < 0.18
    assert under == pytest.approx(0.18, abs=1e-6)
    assert 0.18 < over < 0.3
    assert over == pytest.approx(0.18, abs=1e-6)
    assert liberty.max_capacitance([result], limit_ns=1.75) == pytest.approx(0.0648 + 0.5 * (0.18 - 0.0648))


def test_max_capacitance_takes_the_least_of_two_corners_in_either_order():
    function = logic.load(ROOT / "cells" / "th22_1")
    fast = with_transitions(fake_result(function), CURVE)
    slow = with_transitions(fake_result(function, "slow_1p08V_125C"), [value * 2 for value in CURVE])
    assert liberty.max_capacitance([fast, slow]) == liberty.max_capacitance([slow, fast])
    assert liberty.max_capacitance([fast, slow]) == pytest.approx(liberty.max_capacitance([slow]))
    assert liberty.max_capacitance([slow]) < liberty.max_capacitance([fast])


def test_max_capacitance_takes_the_slowest_arc_in_either_order():
    function = logic.load(ROOT / "cells" / "th22_1")
    result = fake_result(function)
    with_transitions(result, CURVE, "A", "rise")
    with_transitions(result, [value * 2 for value in CURVE], "B", "fall")
    first = liberty.max_capacitance([result], limit_ns=2.5)
    result["arcs"].reverse()
    assert liberty.max_capacitance([result], limit_ns=2.5) == first
    assert first == pytest.approx(0.0648 + (2.5 - 2.0) / (5.0 - 2.0) * (0.18 - 0.0648))


def test_max_capacitance_is_the_grid_end_when_never_reached_and_fails_past_the_first_load():
    function = logic.load(ROOT / "cells" / "th22_1")
    result = with_transitions(fake_result(function), CURVE)
    assert liberty.max_capacitance([result], limit_ns=10) == corners.LOADS_PF[-1]
    with pytest.raises(liberty.LibertyError, match="lightest load"):
        liberty.max_capacitance([result], limit_ns=0.01)
    with pytest.raises(liberty.LibertyError):
        liberty.max_capacitance([])


def test_max_capacitance_of_th23m_1_against_a_linear_read_of_the_slow_grid():
    """The committed slow Liberty of th23m_1. Over every arc and input slew, X's slowest transition is
    1.3590 ns at 0.0234 pF and 2.9614 ns at 0.0648 pF, both on the SLEEP arc at 2.5074 ns input slew.
    The limit of 2.5074 ns falls between them, at 0.0234 + (2.5074 - 1.3590) / (2.9614 - 1.3590)
    x (0.0648 - 0.0234) = 0.0234 + 0.71668 x 0.0414 = 0.05307 pF. The static cells never reach the
    limit on the grid (1.896 ns for th22_1 and 1.919 ns for th23_1 at 0.3 pF), so they keep 0.3 pF."""
    lib = liberty.read(ROOT / "views" / "lib" / "central_slow_1p08V_125C.lib")
    output = lib.get_group("cell", "th23m_1").get_group("pin", "X")
    curves = [timing.get_group(name).get_array("values").max(axis=0)
              for timing in output.get_groups("timing") for name in ("rise_transition", "fall_transition")]
    slowest = np.max(curves, axis=0)
    assert slowest[1] == pytest.approx(1.3590, abs=1e-4)
    assert slowest[2] == pytest.approx(2.9614, abs=1e-4)
    read = 0.0234 + (2.5074 - 1.3590) / (2.9614 - 1.3590) * (0.0648 - 0.0234)
    assert read == pytest.approx(0.05307, abs=1e-5)
    assert float(output.get("max_capacitance")) == pytest.approx(read, abs=1e-5)
    for cell in ("th22_1", "th23_1"):
        assert float(lib.get_group("cell", cell).get_group("pin", "X").get("max_capacitance")) == 0.3


@pytest.mark.parametrize("corner", sorted(corners.CORNERS))
def test_each_configuration_reads_a_liberty_of_its_own_cells(corner):
    """signoff fails a configuration whose Liberty holds a cell that its cells list does not."""
    config = tomllib.loads((ROOT / "signoff" / "central.toml").read_text())
    central = config["library"]["cells"]
    libs = [entry["lib"] for entry in config["corner"] if entry["name"] == corner]
    assert libs == [[f"views/lib/central_{corner}.lib"]]
    lib = liberty.read(ROOT / libs[0][0])
    assert sorted(group.args[0] for group in lib.get_groups("cell")) == sorted(central)
    every = liberty.read(ROOT / "views" / "lib" / f"thstudy_{corner}.lib")
    assert set(central) <= {group.args[0] for group in every.get_groups("cell")}


def test_missing_and_garbled_liberty_inputs_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such Liberty"):
        liberty.read(tmp_path / "nokit.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (y) { area : 1 ; \n")
    with pytest.raises(liberty.LibertyError, match="does not parse"):
        liberty.read(garbled)
    with pytest.raises(liberty.LibertyError, match="no characterisation results"):
        liberty.results(tmp_path, "nokit")
    (tmp_path / "th22_1.json").write_text("{ not json")
    with pytest.raises(liberty.LibertyError, match="does not parse"):
        liberty.results(tmp_path, "th22_1")


# VERILOG

def test_specify_entry_just_past_the_table_fails():
    function = logic.load(ROOT / "cells" / "th22_1")
    timing = liberty.cell_group(function, fake_result(function), 18.144, 0.1).get_group("pin", "X").get_groups("timing")[0]
    table = timing.get_group("cell_rise")
    assert verilog.entry(table, corners.SLEWS_NS[-1], corners.LOADS_PF[-1]) == arc_number(function, "A", "rise")
    with pytest.raises(verilog.VerilogError):
        verilog.entry(table, corners.SLEWS_NS[-1] * 1.0001, corners.LOADS_PF[-1])
    with pytest.raises(verilog.VerilogError):
        verilog.entry(table, corners.SLEWS_NS[0], corners.LOADS_PF[-1] * 1.0001)


def test_specify_delays_are_the_liberty_entries():
    function = logic.load(ROOT / "cells" / "th22m_1")
    lib = liberty.library("thstudy", "typ_1p20V_25C", [(function, fake_result(function), 18.144, 0.1)])
    delays = verilog.delays(lib, function)
    assert delays["SLEEP"] == (arc_number(function, "SLEEP", "fall"), arc_number(function, "SLEEP", "rise"))
    text = verilog.module(function, delays, "a test", "typ_1p20V_25C")
    rise, fall = delays["SLEEP"]
    assert f"(SLEEP -=> X) = ({rise:.3f}, {fall:.3f});" in text
    assert f"(A +=> X) = ({delays['A'][0]:.3f}, {delays['A'][1]:.3f});" in text


# SECOND SIMULATIONS AND HAND CHECKS

def schematic_job(tmp_path, cell):
    """The cell's CDL as a SPICE netlist, so that the check needs no extraction."""
    text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    lines = ["X" + line if line.startswith("M") else line for line in text.splitlines()
             if not line.startswith("*.PININFO")]
    netlist = tmp_path / f"{cell}.spice"
    netlist.write_text("\n".join(lines) + "\n")
    return characterise.Job(logic.load(ROOT / "cells" / cell), TYPICAL, netlist)


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setenv("THSTUDY_RUNS", str(tmp_path / "runs"))
    return tmp_path


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_against_constant_current(runs, edge):
    """The ramp's charge over swing against the time that 1 uA takes to move pin A across the swing,
    in the side state of the arc. X is set at the start, because the gate holds between thresholds and
    an operating point could settle either way."""
    job = schematic_job(runs, "th22_1")
    arc = next(arc for arc in arcs.arcs(job.function) if arc.name == f"A_{edge}")
    point = run.Point(corners.SLEWS_NS[1], corners.LOADS_PF[0])
    ramp = characterise.measure_arc(job, arc, arc.sides[0], [point], "ramp")[0]
    by_ramp = abs(ramp["charge_c"]) / TYPICAL.vdd

    vdd = TYPICAL.vdd
    side = dict(arc.sides[0])["B"] * vdd
    start, stop, current, sense = (0, vdd, "1u", "rise") if edge == "rise" else (vdd, 0, "-1u", "fall")
    folder = run.fresh_folder(f"current_{edge}")
    deck = "\n".join(run.header(f"th22_1 pin A moved by {current}A", job.netlist, TYPICAL, "reltol=1e-4") + [
        f".param vdd={vdd}", run.instance(job.function.ports, "th22_1"),
        "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", f"VB B 0 {side}", f"IA 0 A {current}", f"Cload X 0 {point.load_pf}p",
        f".ic v(A)={start} v(X)={start}", ".control", "tran 1p 20n",
        f"meas tran full when v(a)={stop} {sense}=1", "quit", ".endc", ".end", ""])
    log = run.ngspice(folder, deck)
    full = float(next(line.split("=")[1].split()[0] for line in log.splitlines() if line.startswith("full")))
    by_current = 1e-6 * full / vdd
    assert by_ramp * 1e15 == pytest.approx(by_current * 1e15, rel=0.05, abs=0)


def test_switching_energy_leaves_the_load_to_the_rising_edge(runs):
    """At 0.3 pF the load's CV2 is 432 fJ at 1.2 V, far above a gate's own energy; taking it from the
    wrong edge, or only half of it, moves the figures past these bounds."""
    job = schematic_job(runs, "th22_1")
    point = run.Point(corners.SLEWS_NS[0], corners.LOADS_PF[-1])
    load_energy = point.load_pf * 1e-12 * TYPICAL.vdd ** 2
    figures = {}
    for arc in arcs.arcs(job.function):
        if arc.pin == "A":
            figures[arc.output_edge] = characterise.measure_arc(job, arc, arc.sides[0], [point], "energy")[0]
    assert 0 < figures["rise"]["energy_j"] < 0.1 * load_energy
    assert 0 < figures["fall"]["energy_j"] < 0.1 * load_energy


def test_sleep_energy_is_taken_on_the_wake_edge(runs):
    """Asleep, MN2 of th22m_1 holds xb low, so the supply pays for xb on the fall of SLEEP and next to
    nothing on its rise. A swapped edge or sense shows as a rise above the fall."""
    job = schematic_job(runs, "th22m_1")
    null = {"A": 0, "B": 0}
    rise = characterise.measure_sleep(job, null, "rise")
    fall = characterise.measure_sleep(job, null, "fall")
    assert [point["slew_ns"] for point in fall] == list(corners.SLEWS_NS)
    assert all(point["energy_j"] > 1e-15 for point in fall)
    assert all(abs(up["energy_j"]) < 0.5 * down["energy_j"] for up, down in zip(rise, fall))
    assert all(point["peak_v"] < 0.5 * TYPICAL.vdd for point in fall)


def test_sleep_energy_refuses_a_state_in_which_x_moves(runs):
    job = schematic_job(runs, "th22m_1")
    with pytest.raises(measure.MeasureError, match="X reaches"):
        characterise.measure_sleep(job, {"A": 1, "B": 1}, "fall")


def test_quiet_states_are_those_whose_set_function_is_false():
    function = logic.load(ROOT / "cells" / "th23m_1")
    states = characterise.quiet_states(function)
    assert [characterise.level_label(state) for state in states] == ["!A&!B&!C", "!A&!B&C", "!A&B&!C", "A&!B&!C"]


# TAILS OF SLOW OUTPUTS

def test_a_longer_point_has_a_longer_tail():
    point = run.Point(0.0966, 0.0234)
    assert run.Point(0.0966, 0.0234, longer=2).tail_s == pytest.approx(2 * point.tail_s)
    assert run.schedule(run.Point(0.0966, 0.0234, longer=2), 3).stop > run.schedule(point, 3).stop


def test_an_unsettled_arc_runs_again_with_longer_tails(monkeypatch):
    calls = []

    def measure_points(job, arc, side, points, label):
        calls.append([point.longer for point in points])
        if points[0].longer < 4:
            raise characterise.Unsettled("X has not settled")
        return ["measured"]

    monkeypatch.setattr(characterise, "measure_points", measure_points)
    points = [run.Point(0.0186, 0.001), run.Point(2.5074, 0.3)]
    assert characterise.measure_arc(None, None, (), points, "grid") == ["measured"]
    assert calls == [[1, 1], [2, 2], [4, 4]]


def test_an_arc_that_never_settles_fails(monkeypatch):
    def measure_points(job, arc, side, points, label):
        raise characterise.Unsettled("X has not settled")

    monkeypatch.setattr(characterise, "measure_points", measure_points)
    with pytest.raises(measure.MeasureError, match="not settled"):
        characterise.measure_arc(None, None, (), [run.Point(0.0186, 0.001)], "grid")
