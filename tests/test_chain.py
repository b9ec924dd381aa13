from pathlib import Path

import numpy as np
import pytest

from thstudy import cdl
from thstudy.benches import chain, setting, wake
from thstudy.benches.setting import BenchError
from thstudy.characterise import corners, logic, measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "chain"
VDD = 1.2
PORTS = {"th23m_1": ("X", "A", "B", "C", "SLEEP", "VDD", "VSS"), "th22m_1": ("X", "A", "B", "SLEEP", "VDD", "VSS"),
         "th22_1": ("X", "A", "B", "VDD", "VSS")}


# the central chain, both first gates th23m_1 with C high
GATES = chain.chain_gates(chain.from_arguments(["th23m_1:C=1"]))


def ps(value_ns):
    return round(value_ns * 1e3, 6)


# SKEW LIST

def test_skews_cover_both_signs_and_zero():
    swept = chain.skews(0.2)
    assert [ps(skew) for skew in swept] == [-200, -160, -120, -80, -40, 0, 40, 80, 120, 160, 200]
    assert sum(skew < 0 for skew in swept) >= 5 and sum(skew > 0 for skew in swept) >= 5


@pytest.mark.parametrize("largest", [0.0, -0.1, float("nan")])
def test_no_sweep_without_a_skew(largest):
    with pytest.raises(BenchError):
        chain.skews(largest)


def test_timing_keeps_every_edge_after_the_preamble_and_a_tail_after_the_last():
    plan = chain.timing(0.2)
    assert len(plan.skews_ns) == 11
    earliest = min(plan.first_edge_ns(skew) for skew in plan.skews_ns)
    assert earliest == pytest.approx(chain.REQUEST_NS + chain.QUIET_NS, abs=1e-4)
    latest = plan.edge_ns + 2 * max(plan.skews_ns) + plan.ramp_ns
    assert plan.stop_ns - latest == pytest.approx(chain.TAIL_NS, abs=1e-4)
    assert plan.ramp_ns == pytest.approx(0.0966 / 0.6, abs=1e-9)


# KIT BUFFER

@pytest.mark.parametrize("case, rise, fall", [("rise_larger", 149.228, 142.136), ("fall_larger", 142.136, 149.228)])
def test_buffer_delay_is_the_larger_edge(case, rise, fall):
    delay = chain.buffer_delay(CASES / f"{case}.lib")
    assert (ps(delay.rise_ns), ps(delay.fall_ns)) == (rise, fall)
    assert ps(delay.largest_ns) == 149.228


@pytest.mark.parametrize("case", ["missing", "garbled", "off_grid", "no_fall", "short_row"])
def test_unusable_liberty_fails(case):
    with pytest.raises(BenchError):
        chain.buffer_delay(CASES / f"{case}.lib")


def test_kit_buffer_delays():
    """Hand check of the kit Liberty, sg13g2_buf_1 A to X at 0.0966 ns and 0.0234 pF.

    typ_1p20V_25C: cell_rise 0.149228 ns, cell_fall 0.142136 ns, so D is 149.228 ps.
    slow_1p08V_125C: cell_rise 0.217906 ns, cell_fall 0.208118 ns, so D is 217.906 ps.
    """
    typ = chain.buffer_delay(corners.kit_liberty("typ_1p20V_25C"))
    slow = chain.buffer_delay(corners.kit_liberty("slow_1p08V_125C"))
    assert (ps(typ.rise_ns), ps(typ.fall_ns), ps(typ.largest_ns)) == (149.228, 142.136, 149.228)
    assert (ps(slow.rise_ns), ps(slow.fall_ns), ps(slow.largest_ns)) == (217.906, 208.118, 217.906)


# WORST PEAK AND FLIPS

@pytest.mark.parametrize("order", [1, -1])
def test_worst_gate_in_either_order(order):
    gates = dict(list({"A1": 0.12, "A2": 0.31}.items())[::order])
    assert chain.worst({0.0: gates}) == (0.0, "A2", 0.31)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_skew_in_either_order(order):
    peaks = dict(list({-0.1: {"B3": 0.2}, 0.1: {"B3": 0.25}}.items())[::order])
    assert chain.worst(peaks) == (0.1, "B3", 0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sleep_slew_in_either_order(order):
    peaks = dict(list({(0.0966, 0.0): {"A1": 0.18}, (0.3294, 0.0): {"A1": 0.19}}.items())[::order])
    assert chain.worst(peaks) == ((0.3294, 0.0), "A1", 0.19)


def test_sleep_slews_are_the_middle_of_the_grid():
    assert chain.SLEEP_SLEWS_NS == (0.0966, 0.3294, 1.263)
    assert chain.timing(0.2, 0.3294).ramp_ns == pytest.approx(0.3294 / 0.6, abs=1e-9)
    assert chain.timing(0.2, 1.263).stop_ns > chain.timing(0.2, 0.3294).stop_ns


def test_no_peak_fails():
    with pytest.raises(BenchError):
        chain.worst({})


def test_receiver_flip_is_half_vdd():
    highs = {0.0: {"register_a": 0.499, "completion": 0.501}, 0.05: {"register_a": 0.499, "completion": 0.499}}
    assert chain.flips(highs) == [(0.0, "completion", 0.501)]


# WAVEFORMS

def wave(shape):
    """10 ns at 1 ps, every column of the bench given by shape(name, time)."""
    time = np.linspace(0, 10e-9, 10001)
    return time, {name: shape(name, time) for name in chain.vectors(GATES)}


def quiet(name, time):
    return np.zeros_like(time)


def test_peaks_from_the_first_edge():
    time, columns = wave(quiet)
    columns["v(xa2)"] = np.where((time > 4e-9) & (time < 4.2e-9), 0.36, 0.0)
    columns["v(xb1)"] = np.where(time < 2e-9, 0.9, 0.0)
    peaks = chain.chain_peaks(time, columns, GATES, VDD, 3e-9)
    assert peaks["A2"] == pytest.approx(0.3, abs=1e-12)
    assert peaks["B1"] == 0.0


def test_a_falling_node_read_as_x_peaks_at_vdd():
    time, columns = wave(quiet)
    columns["v(xa3)"] = np.interp(time, [0, 3e-9, 3.2e-9, 10e-9], [VDD, VDD, 0, 0])
    peaks = chain.chain_peaks(time, columns, GATES, VDD, 3e-9)
    assert peaks["A3"] == pytest.approx(1.0, abs=1e-12)


def test_receiver_highs_cover_the_whole_run():
    time, columns = wave(quiet)
    columns["v(rc)"] = np.where((time > 0.5e-9) & (time < 0.6e-9), 0.6012, 0.0)
    highs = chain.receiver_highs(time, columns, chain.receivers(), VDD)
    assert highs["completion"] == pytest.approx(0.501, abs=1e-12)
    assert chain.flips({0.0: highs}) == [(0.0, "completion", highs["completion"])]


def test_a_receiver_high_before_the_wake_fails():
    time, columns = wave(quiet)
    columns["v(ra)"] = np.full_like(time, 0.2)
    with pytest.raises(BenchError):
        chain.check_start_low(time, columns, chain.vectors(GATES), VDD, 1e-9, 3e-9)
    columns["v(ra)"] = np.full_like(time, 0.1)
    chain.check_start_low(time, columns, chain.vectors(GATES), VDD, 1e-9, 3e-9)


def test_a_chain_gate_high_before_the_wake_fails():
    time, columns = wave(quiet)
    columns["v(xb2)"] = np.where(time < 2.5e-9, VDD, 0.0)
    with pytest.raises(BenchError):
        chain.check_start_low(time, columns, chain.vectors(GATES), VDD, 1e-9, 3e-9)


def test_a_waveform_that_ends_early_fails():
    time, _ = wave(quiet)
    chain.check_length(time, 10e-9)
    with pytest.raises(BenchError):
        chain.check_length(time, 10.1e-9)


def test_a_node_still_moving_at_the_end_fails():
    time, columns = wave(quiet)
    chain.check_settled(time, columns, chain.vectors(GATES), VDD)
    columns["v(rb)"] = np.interp(time, [0, 9.5e-9, 10e-9], [0, 0, 0.1])
    with pytest.raises(BenchError):
        chain.check_settled(time, columns, chain.vectors(GATES), VDD)


def write_wave(path, time, columns, stop=None):
    names = ["time"] + chain.vectors(GATES)
    rows = np.column_stack([time] + [columns[name] for name in chain.vectors(GATES)])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.7e}" for value in row) for row in rows))


def test_read_skew_from_a_file(tmp_path):
    plan = chain.Plan((0.0,), 3.0, 0.161, 10.0)
    time, columns = wave(quiet)
    columns["v(xa1)"] = np.interp(time, [0, 3.1e-9, 3.3e-9, 3.6e-9, 10e-9], [0, 0, 0.24, 0, 0])
    columns["v(rb)"] = np.interp(time, [0, 0.5e-9, 0.6e-9, 0.8e-9, 10e-9], [0, 0, 0.06, 0, 0])
    columns["v(rc)"] = np.interp(time, [0, 3.5e-9, 3.6e-9, 3.8e-9, 10e-9], [0, 0, 0.03, 0, 0])
    write_wave(tmp_path / "skew0.txt", time, columns)
    peaks, highs, woken = chain.read_skew(tmp_path / "skew0.txt", VDD, plan, 0.0, GATES)
    assert peaks["A1"] == pytest.approx(0.2, abs=1e-9)
    assert highs == pytest.approx({"register_a": 0.0, "register_b": 0.05, "completion": 0.025}, abs=1e-9)
    assert woken == pytest.approx({"register_a": 0.0, "register_b": 0.0, "completion": 0.025}, abs=1e-9)


def test_garbled_or_short_wave_file_fails(tmp_path):
    plan = chain.Plan((0.0,), 3.0, 0.161, 10.0)
    time, columns = wave(quiet)
    write_wave(tmp_path / "short.txt", time[:5000], {name: value[:5000] for name, value in columns.items()})
    with pytest.raises(BenchError):
        chain.read_skew(tmp_path / "short.txt", VDD, plan, 0.0, GATES)
    (tmp_path / "garbled.txt").write_text("time v(xa1)\n0 0\n1e-9 0\n2e-9 0\n")
    with pytest.raises(measure.MeasureError):
        chain.read_skew(tmp_path / "garbled.txt", VDD, plan, 0.0, GATES)


# DECK

def test_deck_wakes_each_stage_one_skew_later():
    plan = chain.timing(0.15)
    bench = setting.Setting(corners.CORNERS["typ_1p20V_25C"], Path("header.spice"), Path("cells.spice"), Path("."))
    deck = chain.spice_deck(bench, PORTS, plan, GATES)
    edge = f"{plan.edge_ns * 1e-9:.9g}"
    for chain_name in "ab":
        for number in (1, 2, 3):
            assert f"Vs{chain_name}{number} s{chain_name}{number} 0 PWL(0 {{vdd}} {{{edge}+{number - 1}*skew}}" in deck
    assert "XA2 xa2 xa1 high sa2 VDD VSS th22m_1" in deck
    assert "XB3 xb3 xb2 low high sb3 VDD VSS th23m_1" in deck
    assert "Xregister_a ra xa3 request VDD VSS th22_1" in deck
    assert "Xcompletion rc xa3 xb3 VDD VSS th22_1" in deck
    assert deck.count("alterparam skew=") == 11 and deck.count("wrdata skew") == 11
    assert " m=" not in deck


def test_deck_runs_to_exactly_the_stop_the_check_expects():
    # a stop written short of the plan's fails the length check of every skew
    plan = chain.timing(0.217906)
    bench = setting.Setting(corners.CORNERS["slow_1p08V_125C"], Path("header.spice"), Path("cells.spice"), Path("."))
    stops = {line.split()[2] for line in chain.spice_deck(bench, PORTS, plan, GATES).splitlines() if line.startswith("tran ")}
    assert len(stops) == 1
    written = float(stops.pop().rstrip("n"))
    assert written == pytest.approx(plan.stop_ns, abs=0)


def test_ports_are_connected_by_name():
    gate = GATES[1]
    assert chain.instance(gate, ("VSS", "VDD", "SLEEP", "B", "A", "X")) == "XA2 VSS VDD sa2 high xa1 xa2 th22m_1"
    with pytest.raises(BenchError):
        chain.instance(gate, ("X", "A", "B", "VDD", "VSS"))


# FIRST GATES

def typical_bench():
    return setting.Setting(corners.CORNERS["typ_1p20V_25C"], Path("header.spice"), Path("cells.spice"), Path("."))


def instances(deck):
    return [line for line in deck.splitlines() if line.startswith("X")]


def test_default_chain_is_the_committed_one():
    committed = []
    for name in "ab":
        committed += [
            chain.Gate(f"{name.upper()}1", "th23m_1", {"X": f"x{name}1", "A": "low", "B": "low", "C": "high",
                                                       "SLEEP": f"s{name}1"}),
            chain.Gate(f"{name.upper()}2", "th22m_1", {"X": f"x{name}2", "A": f"x{name}1", "B": "high",
                                                       "SLEEP": f"s{name}2"}),
            chain.Gate(f"{name.upper()}3", "th23m_1", {"X": f"x{name}3", "A": f"x{name}2", "B": "low", "C": "high",
                                                       "SLEEP": f"s{name}3"}),
        ]
    assert GATES == committed
    deck = chain.spice_deck(typical_bench(), PORTS, chain.timing(0.15), GATES)
    assert instances(deck)[:6] == [
        "XA1 xa1 low low high sa1 VDD VSS th23m_1", "XA2 xa2 xa1 high sa2 VDD VSS th22m_1",
        "XA3 xa3 xa2 low high sa3 VDD VSS th23m_1", "XB1 xb1 low low high sb1 VDD VSS th23m_1",
        "XB2 xb2 xb1 high sb2 VDD VSS th22m_1", "XB3 xb3 xb2 low high sb3 VDD VSS th23m_1"]


def test_default_first_gate_waits_for_its_screen():
    a, b = chain.from_arguments([])
    assert a is b and a.cell == "th23m_1" and a.state is None
    with pytest.raises(BenchError, match="screen it"):
        chain.chain_gates((a, b))


# SCREEN

def readings(peaks):
    return {wake.Point(state, 0.3294): wake.Reading(peak, 0.0) for state, peak in peaks.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_screen_takes_the_state_with_the_highest_lone_peak(order):
    function = logic.load(ROOT / "cells" / "th22m_1")
    found = list(readings({(0, 0): 0.15, (1, 0): 0.181, (0, 1): 0.155}).items())[::order]
    first = chain.strongest(chain.first_gate("th22m_1", function), dict(found))
    assert (first.state, first.peak, first.screened) == ((1, 0), 0.181, 3)


def test_screen_missing_a_false_state_fails():
    function = logic.load(ROOT / "cells" / "th22m_1")
    with pytest.raises(BenchError, match="states missing A=0 B=1"):
        chain.strongest(chain.first_gate("th22m_1", function), readings({(0, 0): 0.1, (1, 0): 0.2}))


def test_a_given_state_is_not_screened(monkeypatch):
    monkeypatch.setattr(chain.wake, "run_load", lambda *args: pytest.fail("a given state was screened"))
    first = chain.from_argument("th22m_1:B=1")
    assert chain.screen(typical_bench(), first, Path(".")) is first


def test_screen_runs_every_false_state_at_the_chain_slews(monkeypatch, tmp_path):
    # th44m_1 peaked highest with A, B and C high in its own wake bench, not with B, C and D high,
    # the state with the most inputs high and the latest in port order
    seen = {}

    def run_load(folder, function, bench, load_pf, runs):
        seen.update(cell=function.cell, load=load_pf, slews={point.slew_ns for point in runs})
        return {point: wake.Reading(0.25 if point.state == (1, 1, 1, 0) else 0.2, 0.0) for point in runs}

    monkeypatch.setattr(chain.wake, "run_load", run_load)
    first = chain.screen(typical_bench(), chain.from_argument("th44m_1"), tmp_path)
    assert first.state == (1, 1, 1, 0) and first.screened == 15
    assert seen == {"cell": "th44m_1", "load": corners.LOADS_PF[0], "slews": set(chain.SLEEP_SLEWS_NS)}


def test_a_given_first_gate_and_state_are_in_the_deck():
    firsts = chain.from_arguments(["th22m_1:A=1"])
    deck = chain.spice_deck(typical_bench(), PORTS, chain.timing(0.15), chain.chain_gates(firsts))
    assert "XA1 xa1 high low sa1 VDD VSS th22m_1" in deck
    assert "XB1 xb1 high low sb1 VDD VSS th22m_1" in deck
    assert "XA2 xa2 xa1 high sa2 VDD VSS th22m_1" in deck
    assert "Vsa1 sa1 0 PWL(0 {vdd}" in deck


def test_a_full_state_leaves_no_input_low_by_default():
    assert chain.from_argument("th23m_1:A=0,B=0,C=1").state == (0, 0, 1)
    assert chain.from_argument("th23m_1:B=1").state == (0, 1, 0)
    assert chain.from_argument("th23m_1:A=0").state == (0, 0, 0)


@pytest.mark.parametrize("argument", [
    "th23m_1:A=1,C=1",       # set function true
    "th22m_1:A=1,B=1",
    "th23m_1:D=1",           # no such input
    "th23m_1:SLEEP=1",
    "th23m_1:C=1,C=0",       # named twice
    "th23m_1:C=2",
    "th23m_1:",
    "th99m_1",               # no such cell
    "th22_1",                # static, no sleep pin
])
def test_unusable_first_gate_is_refused(argument):
    with pytest.raises(BenchError):
        chain.from_argument(argument)


def test_more_than_two_first_gates_are_refused():
    with pytest.raises(BenchError):
        chain.from_arguments(["th23m_1", "th22m_1", "th23m_1"])


def test_a_true_state_is_refused_from_python():
    function = logic.load(ROOT / "cells" / "th23m_1")
    with pytest.raises(BenchError):
        chain.first_gate("th23m_1", function, (1, 1, 0))
    with pytest.raises(BenchError):
        chain.first_gate("th23m_1", function, (0, 1))
    with pytest.raises(BenchError):
        chain.pair(("th23m_1",))


def test_the_two_chains_can_start_with_different_functions():
    a, b = chain.from_arguments(["th23m_1:B=1", "th22m_1:B=1"])
    gates = chain.chain_gates((a, b))
    assert (gates[0].cell, gates[3].cell) == ("th23m_1", "th22m_1")
    deck = chain.spice_deck(typical_bench(), PORTS, chain.timing(0.15), gates)
    assert "XA1 xa1 low high low sa1 VDD VSS th23m_1" in deck
    assert "XB1 xb1 low high sb1 VDD VSS th22m_1" in deck
    assert [gate.cell for gate in gates[1:3] + gates[4:]] == ["th22m_1", "th23m_1"] * 2


def test_one_first_gate_serves_both_chains():
    a, b = chain.from_arguments(["th22m_1"])
    assert a == b and a.cell == "th22m_1"


def test_a_sweep_point_takes_the_function_of_its_base_cell():
    # a point of the header sweep is no folder of cells/, so its name comes with the base cell's function
    point = "th23m_1_w0p50_o0p80_late"
    function = logic.load(ROOT / "cells" / "th23m_1")
    gates = chain.chain_gates(chain.pair((point, function, (0, 0, 1)), ("th22m_1", logic.load(ROOT / "cells" / "th22m_1"), (0, 1))))
    ports = dict(PORTS, **{point: PORTS["th23m_1"]})
    deck = chain.spice_deck(typical_bench(), ports, chain.timing(0.15), gates)
    assert f"XA1 xa1 low low high sa1 VDD VSS {point}" in deck
    assert "XB1 xb1 low high sb1 VDD VSS th22m_1" in deck
    assert "XA3 xa3 xa2 low high sa3 VDD VSS th23m_1" in deck


def test_figures_are_the_worst_peak_and_the_flip_count():
    peaks = {(0.3294, -0.03): {"A1": 0.194, "B2": 0.1}, (0.0966, 0.0): {"A1": 0.18}}
    highs = {(0.3294, -0.03): {"register_a": 0.6, "completion": 0.0}, (0.0966, 0.0): {"register_b": 0.51}}
    result = chain.Result(chain.Delay(0.149, 0.142), {}, peaks, highs, highs, GATES)
    assert chain.figures(result) == {"peak_fraction": 0.194, "receiver_flips": 2}


# HAND CHECK

def test_typical_chain_at_zero_skew(tmp_path):
    """Hand check: the cells from their CDL at typ_1p20V_25C, SLEEP falling at every gate at once.

    The schematics gave peaks over VDD of A1 0.2912, A2 0.1179 and A3 0.1063, the same in chain
    B to 0.0004, and 0.0063 VDD at most on any receiver, from the request edge in the preamble. The
    cells drawn with the 0.80 um header gave 0.2374, 0.0986 and 0.0827 on their schematics and
    0.1712, 0.0707 and 0.0558 extracted at the same point. Gate 3 drives two th22_1 inputs, so
    its glitch is the smallest.
    """
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(cdl.spice(ROOT / "cells" / cell / f"{cell}.cdl", cell)
                             for cell in ("th23m_1", "th22m_1", "th22_1")))
    bench = setting.standalone(corners.CORNERS["typ_1p20V_25C"], cells, tmp_path / "run")
    plan = chain.timing(0.149228)
    plan = chain.Plan((0.0,), plan.edge_ns, plan.ramp_ns, plan.stop_ns)
    peaks, highs, _ = chain.simulate(bench, plan, GATES)
    assert peaks[0.0]["A1"] == pytest.approx(0.2912, abs=0.01)
    assert peaks[0.0]["A2"] == pytest.approx(0.1179, abs=0.01)
    assert peaks[0.0]["A3"] == pytest.approx(0.1063, abs=0.01)
    assert peaks[0.0]["B1"] == pytest.approx(peaks[0.0]["A1"], abs=0.002)
    assert max(highs[0.0].values()) < 0.02
