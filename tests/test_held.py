from pathlib import Path

import numpy as np
import pytest

from thstudy.benches import held, netlist, setting
from thstudy.benches.setting import BenchError
from thstudy.characterise import arcs, characterise, corners, liberty, logic, measure, run

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = corners.CORNERS["typ_1p20V_25C"]
VDD = 1.2


def function(cell):
    return logic.load(ROOT / "cells" / cell)


def arc_of(found, name):
    return next(arc for arc in arcs.arcs(found) if arc.name == name)


# RUNS

def test_static_cell_is_refused():
    with pytest.raises(BenchError, match="no sleep pin"):
        held.runs(function("th23_1"))


def test_levels_before_and_after_an_input_fall():
    th24compm = function("th24compm_1")
    arc = arc_of(th24compm, "A_fall")
    side = (("B", 0), ("C", 1), ("D", 0), ("SLEEP", 0))
    before, after = held.levels(th24compm, arc, side)
    assert before == {"A": 1, "B": 0, "C": 1, "D": 0, "SLEEP": 0}
    assert after == {"A": 0, "B": 0, "C": 1, "D": 0, "SLEEP": 0}


def test_levels_of_a_static_cell_fail():
    th23 = function("th23_1")
    with pytest.raises(BenchError, match="stores X"):
        held.levels(th23, arc_of(th23, "A_fall"), (("B", 0), ("C", 0)))


def test_levels_before_a_sleep_fall():
    th24compm = function("th24compm_1")
    arc = arc_of(th24compm, "SLEEP_fall")
    before, after = held.levels(th24compm, arc, (("A", 1), ("B", 0), ("C", 0), ("D", 1)))
    assert before["SLEEP"] == 1 and after["SLEEP"] == 0 and after["D"] == 1


def test_every_arc_and_side_of_th24compm_at_two_slews():
    """Hand count: each input completes (A + B)(C + D) from 3 side states (for A: C, D or both high
    with B low), and the SLEEP arcs start from the 9 states in which the set function holds."""
    found = held.runs(function("th24compm_1"))
    assert len(found) == (8 * 3 + 2 * 9) * 2
    assert {planned.slew_ns for planned in found} == {0.0186, 0.0966}
    assert len({(planned.arc, planned.slew_ns) for planned in found}) == 20


def test_deck_sets_every_pin_before_and_after_each_edge():
    th22m = function("th22m_1")
    planned = [held.Run(arc_of(th22m, "A_fall"), (("B", 1), ("SLEEP", 0)), 0.0186)]
    text = held.deck(th22m, th22m.ports, Path("/h.spice"), Path("/n.spice"), 0.001, planned)
    assert "VA A 0 PWL(0 {from_A*vdd} {hold} {from_A*vdd} {hold+ramp} {to_A*vdd})" in text
    for line in ("alterparam from_A=1", "alterparam to_A=0", "alterparam from_B=1", "alterparam to_B=1",
                 "alterparam from_SLEEP=0", "alterparam to_SLEEP=0", "wrdata point0.txt v(A) v(X)"):
        assert line in text
    assert "uic" not in text
    assert f"tran {held.MAX_STEP_NS}n {planned[0].stop_ns:.6g}n" in text


# ONE RUN

def edge_waves(delay_ns, start_volts, end_volts, planned):
    """Pin falls over its ramp at the hold; X crosses half VDD delay_ns after the pin does."""
    time = np.linspace(0, planned.stop_ns, 4001) * 1e-9
    hold, ramp = held.HOLD_NS * 1e-9, planned.ramp_ns * 1e-9
    driver = np.interp(time, [hold, hold + ramp], [VDD, 0.0])
    middle = hold + ramp / 2 + delay_ns * 1e-9
    output = np.interp(time, [middle - 0.02e-9, middle + 0.02e-9], [start_volts, end_volts])
    return time, driver, output


@pytest.fixture
def fall():
    return held.Run(arc_of(function("th22m_1"), "A_fall"), (("B", 1), ("SLEEP", 0)), 0.0966)


def test_delay_of_a_known_edge(fall):
    time, driver, output = edge_waves(0.15, VDD, 0.0, fall)
    assert held.delay_s(time, driver, output, VDD, fall) * 1e12 == pytest.approx(150.0, abs=0.5)


def test_x_that_does_not_start_at_its_rail_fails(fall):
    time, driver, output = edge_waves(0.15, 0.8 * VDD, 0.0, fall)
    with pytest.raises(BenchError, match="starts at"):
        held.delay_s(time, driver, output, VDD, fall)


def test_x_that_has_not_settled_fails(fall):
    time, driver, output = edge_waves(0.15, VDD, 0.03 * VDD, fall)
    with pytest.raises(BenchError, match="has not settled"):
        held.delay_s(time, driver, output, VDD, fall)


def test_a_short_waveform_fails(fall):
    time, driver, output = edge_waves(0.15, VDD, 0.0, fall)
    keep = time < 0.9 * fall.stop_ns * 1e-9
    with pytest.raises(BenchError, match="ends at"):
        held.delay_s(time[keep], driver[keep], output[keep], VDD, fall)


# COMPARISON

def gap(held_ps, table_ps):
    th22m = function("th22m_1")
    return held.Gap(arc_of(th22m, "A_fall"), 0.0186, (), held_ps * 1e-12, table_ps * 1e-12)


@pytest.mark.parametrize("held_ps, table_ps, inside", [
    (209.8, 200.0, True), (210.2, 200.0, False),          # 5% of 200 ps is 10 ps
    (190.2, 200.0, True), (189.8, 200.0, False),
    (21.9, 20.0, True), (22.1, 20.0, False),              # 2 ps is looser than 5% of 20 ps
    (18.1, 20.0, True), (17.9, 20.0, False),
])
def test_limit_is_five_percent_or_two_picoseconds(held_ps, table_ps, inside):
    assert (gap(held_ps, table_ps).share_of_limit <= 1) == inside


def test_percent_is_signed_from_the_table():
    assert gap(169.4, 158.9).percent == pytest.approx(6.608, abs=1e-3)
    assert gap(158.9, 169.4).percent < 0


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_in_either_order(order, fall):
    one = held.Run(fall.arc, (("B", 1), ("SLEEP", 0)), 0.0186)
    other = held.Run(fall.arc, (("B", 0), ("SLEEP", 0)), 0.0186)
    delays = dict(list({one: 150e-12, other: 170e-12}.items())[::order])
    assert held.slowest(delays) == {(fall.arc, 0.0186): (other.side, 170e-12)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gap_in_either_order(order):
    small, large = gap(201.0, 200.0), gap(215.0, 200.0)
    assert held.worst([small, large][::order]) is large


def test_no_gap_fails():
    with pytest.raises(BenchError, match="no table"):
        held.worst([])
    with pytest.raises(BenchError, match="no table"):
        held.gaps({}, {})


def test_a_run_without_its_table_fails(fall):
    with pytest.raises(BenchError, match="no table for A_fall"):
        held.gaps({fall: 150e-12}, {("A", "rise", 0.0966): 140e-12})


# LIBERTY

def fake_result(found):
    """Distinct delays for each arc, so that a table taken from the wrong arc shows."""
    arcs_out = []
    for number, arc in enumerate(arcs.arcs(found), 1):
        points = [{"slew_ns": slew, "load_pf": load, "delay_s": (number + slew) * 1e-10,
                   "output_slew_s": 1e-10, "energy_j": 1e-15, "charge_c": 1e-15 if arc.edge == "rise" else -1e-15}
                  for slew in corners.SLEWS_NS for load in corners.LOADS_PF]
        arcs_out.append({"pin": arc.pin, "edge": arc.edge, "output_edge": arc.output_edge,
                         "side": dict(arc.sides[0]), "candidates": [], "points": points})
    leakage = [{"when": when, "power_w": 1e-10} for when, _, _ in characterise.leakage_states(found)]
    sleep_energy = [{"when": characterise.level_label(state), "levels": state,
                     "rise": [{"slew_ns": slew, "energy_j": 1e-15} for slew in corners.SLEWS_NS],
                     "fall": [{"slew_ns": slew, "energy_j": 1e-15} for slew in corners.SLEWS_NS]}
                    for state in characterise.quiet_states(found)]
    return {"cell": found.cell, "corner": TYPICAL.name, "vdd": VDD, "temp": 25.0,
            "slews_ns": list(corners.SLEWS_NS), "loads_pf": list(corners.LOADS_PF),
            "arcs": arcs_out, "leakage": leakage, "sleep_energy": sleep_energy}


@pytest.fixture
def written(tmp_path):
    th22m = function("th22m_1")
    lib = liberty.library("thstudy", TYPICAL.name, [(th22m, fake_result(th22m), 16.33, 0.05)])
    path = tmp_path / "thstudy_typ.lib"
    liberty.write(lib, path, "a test")
    return th22m, path


def test_each_table_is_read_from_its_own_arc(written):
    th22m, path = written
    tables = held.table_delays_s(path, th22m)
    assert len(tables) == 6 * 2
    for number, arc in enumerate(arcs.arcs(th22m), 1):
        for slew in held.SLEWS_NS:
            assert tables[arc.pin, arc.output_edge, slew] == pytest.approx((number + slew) * 1e-10, rel=1e-5)


def test_missing_and_garbled_liberty_fail(tmp_path, written):
    th22m, path = written
    with pytest.raises(BenchError, match="no such Liberty"):
        held.table_delays_s(tmp_path / "nokit.lib", th22m)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (th22m_1) { area : 1 ; \n")
    with pytest.raises(BenchError, match="does not parse"):
        held.table_delays_s(garbled, th22m)
    with pytest.raises(BenchError, match="0 cells th24compm_1"):
        held.table_delays_s(path, function("th24compm_1"))


def test_a_point_off_the_grid_fails(written):
    th22m, path = written
    with pytest.raises(BenchError, match="no point of the table"):
        held.table_delays_s(path, th22m, slews_ns=(0.02,))


def test_missing_netlist_fails(tmp_path, fall):
    bench = setting.standalone(TYPICAL, tmp_path / "nokit.spice", tmp_path / "bench")
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        held.simulate(function("th22m_1"), bench, [fall])


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("CORNER", "HEADER", "NETLIST", "DIR", "VDD", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert held.main(["th24compm_1"]) == 1
    assert "run under signoff" in capsys.readouterr().err


# AGAINST THE CHARACTERISER

def test_held_fall_against_the_characteriser_and_its_preamble(tmp_path, monkeypatch):
    """th24compm_1, A falling with C high, on its schematic at the typical corner.

    The characteriser and this bench each start from the operating point of the levels before the
    edge, in decks of their own, and must agree. The preamble, which holds DATA for one phase before
    A falls, leaves the header's source higher, so its fall is faster (146.7 against 160.4 ps).
    """
    monkeypatch.setenv("THSTUDY_RUNS", str(tmp_path / "runs"))
    th24compm = function("th24compm_1")
    text = (ROOT / "cells" / "th24compm_1" / "th24compm_1.cdl").read_text()
    lines = ["X" + line if line.startswith("M") else line for line in text.splitlines()
             if not line.startswith("*.PININFO")]
    netlist = tmp_path / "th24compm_1.spice"
    netlist.write_text("\n".join(lines) + "\n")
    arc = arc_of(th24compm, "A_fall")
    side = (("B", 0), ("C", 1), ("D", 0), ("SLEEP", 0))
    point = run.Point(corners.SLEWS_NS[0], corners.LOADS_PF[0])

    job = characterise.Job(th24compm, TYPICAL, netlist)
    characterised = characterise.measure_arc(job, arc, side, [point], "held")[0]["delay_s"]

    bench = setting.standalone(TYPICAL, netlist, tmp_path / "bench")
    planned = held.Run(arc, side, point.slew_ns)
    by_bench = held.simulate(th24compm, bench, [planned])[planned]
    assert by_bench == pytest.approx(characterised, rel=0.005)

    steps = arcs.preamble(th24compm, arc, side)
    folder = run.fresh_folder("preamble")
    run.ngspice(folder, run.arc_deck("th24compm_1 A fall after the preamble", netlist, th24compm.cell,
                                     th24compm.ports, th24compm.pins, th24compm.output, TYPICAL, steps,
                                     arc.pin, arc.edge, [point]))
    plan = run.schedule(point, len(steps))
    wave = measure.read_wrdata(folder / "point0.txt", ["v(A)", "v(X)", "i(vvdd)", "i(vA)"])
    after_preamble = measure.delay(wave["time"], wave["v(A)"], wave["v(X)"], VDD, False, False, plan.edge)
    assert characterised > 1.05 * after_preamble
