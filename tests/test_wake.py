from pathlib import Path

import numpy as np
import pytest

from thstudy import cdl
from thstudy.benches import setting, wake
from thstudy.characterise import corners, logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wake"
VDD = 1.2
LIMIT = 0.3              # the spec rows on peak_fraction
POINT = wake.Point((0, 0), 0.0966)


def function(cell):
    return logic.load(ROOT / "cells" / cell)


def waveform(bump_at_ns, bump_volts, point=POINT, edge=wake.WAKE):
    """X low all through a run, with one triangular bump of 0.2 ns at the given time."""
    bump = np.array([bump_at_ns - 0.1, bump_at_ns, bump_at_ns + 0.1]) * 1e-9
    ramp = np.array([wake.HOLD_NS, wake.HOLD_NS + point.ramp_ns]) * 1e-9
    time = np.union1d(np.linspace(0.0, point.stop_ns, 2001) * 1e-9, np.concatenate([bump, ramp]))
    volts = np.interp(time, bump, [0, bump_volts, 0])
    sleep = np.interp(time, ramp, [VDD, 0.0] if edge == wake.WAKE else [0.0, VDD])
    return time, volts, sleep


# STATES

def test_states_are_those_whose_set_function_is_false():
    assert wake.false_states(function("th22m_1")) == [(0, 0), (0, 1), (1, 0)]
    assert wake.false_states(function("th23m_1")) == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0)]
    assert len(wake.points(function("th23m_1"))) == 4 * len(corners.SLEWS_NS)


def test_four_input_false_states_against_the_hand_count():
    """Hand count of the states whose set function is false.

    TH24comp, (A + B)(C + D): the set function holds when one of A and B and one of C and D is
    high, 3 x 3 = 9 of the 16 states, so 7 are false: NULL, A, B, AB, C, D and CD.
    THxor0, AB + CD: AB holds in 4 states and CD in 4, ABCD in both, so 7 hold and 9 are false:
    NULL, the 4 single inputs, and AC, AD, BC and BD.
    """
    th24compm = wake.false_states(function("th24compm_1"))
    assert len(th24compm) == 16 - 3 * 3
    assert set(th24compm) == {(0, 0, 0, 0), (1, 0, 0, 0), (0, 1, 0, 0), (1, 1, 0, 0), (0, 0, 1, 0), (0, 0, 0, 1),
                              (0, 0, 1, 1)}
    thxor0m = wake.false_states(function("thxor0m_1"))
    assert len(thxor0m) == 16 - (4 + 4 - 1)
    assert (1, 0, 0, 1) in thxor0m and (1, 0, 1, 0) in thxor0m and (1, 1, 0, 0) not in thxor0m
    assert wake.entry_states(function("thxor0m_1")) == thxor0m


def test_static_cell_has_no_wake_states():
    with pytest.raises(setting.BenchError, match="no sleep pin"):
        wake.false_states(function("th22_1"))


def test_full_ramp_is_the_slew_over_the_middle_share():
    point = wake.Point((0, 0), 0.3)
    assert point.ramp_ns == pytest.approx(0.5, abs=1e-12)
    assert point.stop_ns == pytest.approx(wake.HOLD_NS + 0.5 + wake.TAIL_NS, abs=1e-12)


def test_deck_sets_every_point_and_writes_its_own_file():
    th23m = function("th23m_1")
    runs = [wake.Point((0, 1, 0), 0.0186), wake.Point((1, 0, 0), 2.5074)]
    text = wake.deck(th23m, th23m.ports, Path("/h.spice"), Path("/n.spice"), 0.0022, runs)
    assert "Cload X 0 0.0022p" in text
    assert "VSLEEP SLEEP 0 PWL(0 {vdd} {hold} {vdd} {hold+ramp} 0)" in text
    assert text.count("reset") == 2 and "wrdata point0.txt" in text and "wrdata point1.txt" in text
    second = text[text.index("wrdata point0.txt"):]
    assert "alterparam level_A=1" in second and "alterparam level_B=0" in second
    assert f"alterparam ramp={2.5074 / 0.6:.6g}n" in second
    assert f"tran {wake.MAX_STEP_NS}n {runs[1].stop_ns:.6g}n" in second


# PEAK AND ITS SENSE

def test_wrong_sense_node_gives_a_peak_of_vdd():
    time, _, sleep = waveform(3.0, 0.0)
    assert wake.peak_fraction(time, sleep, VDD, POINT) == pytest.approx(1.0, abs=1e-9)
    assert wake.peak_fraction(time, sleep, VDD, POINT) > LIMIT
    falling = np.interp(time, [0.0, time[-1]], [VDD, 0.0])
    assert wake.peak_fraction(time, falling, VDD, POINT) > LIMIT
    with pytest.raises(setting.BenchError, match="not low"):
        wake.reading(time, sleep, sleep, VDD, POINT)


@pytest.mark.parametrize("fraction, within", [(0.299, True), (0.301, False)])
def test_bump_just_either_side_of_the_limit(fraction, within):
    time, volts, sleep = waveform(wake.HOLD_NS + 0.5, fraction * VDD)
    value = wake.reading(time, volts, sleep, VDD, POINT)
    assert value.peak == pytest.approx(fraction, abs=1e-9)
    assert (value.peak <= LIMIT) == within
    assert value.before == pytest.approx(0.0, abs=1e-9)


def test_bump_asleep_counts_apart_from_the_peak():
    time, volts, sleep = waveform(1.0, 0.5 * VDD)
    value = wake.reading(time, volts, sleep, VDD, POINT)
    assert value.before == pytest.approx(0.5, abs=1e-9)
    assert value.peak == pytest.approx(0.0, abs=1e-9)


def test_waveform_that_ends_early_fails():
    time, volts, sleep = waveform(3.0, 0.1)
    cut = time < (POINT.stop_ns - 0.5) * 1e-9
    with pytest.raises(setting.BenchError, match="ends at"):
        wake.reading(time[cut], volts[cut], sleep[cut], VDD, POINT)


def test_x_that_does_not_settle_low_fails():
    time, volts, sleep = waveform(3.0, 0.1)
    volts = volts + np.where(time > 4e-9, 0.05 * VDD, 0.0)
    with pytest.raises(setting.BenchError, match="not settled"):
        wake.reading(time, volts, sleep, VDD, POINT)


def test_sleep_that_does_not_fall_fails():
    time, volts, _ = waveform(3.0, 0.1)
    with pytest.raises(setting.BenchError, match="not from VDD to 0"):
        wake.reading(time, volts, np.full(time.shape, VDD), VDD, POINT)


# WORST CASES

def readings(peaks):
    return {wake.Point(state, slew): wake.Reading(peak, 0.0) for (state, slew), peak in peaks}


@pytest.mark.parametrize("low, high", [(0.10, 0.20), (0.20, 0.10)])
def test_worst_takes_the_larger_in_either_order(low, high):
    th22m = function("th22m_1")
    table = readings([(((0, 0), 0.0186), low), (((0, 1), 0.0186), 0.05), (((1, 0), 0.0186), high)])
    value, point = wake.worst(th22m, table)
    assert value == pytest.approx(max(low, high), abs=0)
    assert point.state == ((0, 0) if low > high else (1, 0))


@pytest.mark.parametrize("first, second", [(0.07, 0.09), (0.09, 0.07)])
def test_worst_by_state_takes_the_larger_slew_in_either_order(first, second):
    table = readings([(((1, 0), 0.0966), first), (((1, 0), 0.3294), second)])
    value, slew = wake.worst_by_state(table)[(1, 0)]
    assert value == pytest.approx(0.09, abs=0)
    assert slew == (0.0966 if first > second else 0.3294)


def test_state_list_one_short_fails():
    th23m = function("th23m_1")
    table = readings([((state, 0.0966), 0.1) for state in wake.false_states(th23m)[:-1]])
    with pytest.raises(setting.BenchError, match="states missing A=1 B=0 C=0"):
        wake.worst(th23m, table)


def test_state_whose_set_function_is_true_fails():
    th22m = function("th22m_1")
    table = readings([((state, 0.0966), 0.1) for state in wake.false_states(th22m) + [(1, 1)]])
    with pytest.raises(setting.BenchError, match="not due A=1 B=1"):
        wake.worst(th22m, table)


# SLEEP ENTRY

def test_entry_states_are_those_with_x_low_awake():
    for cell in ("th22m_1", "th23m_1"):
        th = function(cell)
        assert wake.entry_states(th) == wake.false_states(th)
        for state in wake.entry_states(th):
            assert not th.set_true(dict(zip(th.inputs, state)))
    assert len(wake.entry_points(function("th23m_1"))) == 4 * len(corners.SLEWS_NS)


def test_entry_deck_raises_sleep():
    th23m = function("th23m_1")
    runs = [wake.Point((0, 0, 1), 0.0186), wake.Point((0, 1, 0), 1.263)]
    text = wake.deck(th23m, th23m.ports, Path("/h.spice"), Path("/n.spice"), 0.0022, runs, wake.ENTRY)
    assert text.startswith("* sleep-entry bench of th23m_1")
    assert "VSLEEP SLEEP 0 PWL(0 0 {hold} 0 {hold+ramp} {vdd})" in text
    assert "PWL(0 {vdd}" not in text
    assert text.count("reset") == 2 and "wrdata point1.txt v(X) v(SLEEP)" in text
    second = text[text.index("wrdata point0.txt"):]
    assert "alterparam level_B=1" in second and "alterparam level_C=0" in second
    assert f"alterparam ramp={1.263 / 0.6:.6g}n" in second


def test_unknown_sleep_edge_fails():
    th22m = function("th22m_1")
    with pytest.raises(setting.BenchError, match="no SLEEP edge 'both'"):
        wake.deck(th22m, th22m.ports, Path("/h.spice"), Path("/n.spice"), 0.0022, [POINT], "both")
    time, volts, sleep = waveform(3.0, 0.1)
    with pytest.raises(setting.BenchError, match="no SLEEP edge 'both'"):
        wake.reading(time, volts, sleep, VDD, POINT, "both")


@pytest.mark.parametrize("fraction, within", [(0.299, True), (0.301, False)])
def test_entry_bump_just_either_side_of_the_limit(fraction, within):
    time, volts, sleep = waveform(wake.HOLD_NS + 0.2, fraction * VDD, edge=wake.ENTRY)
    value = wake.reading(time, volts, sleep, VDD, POINT, wake.ENTRY)
    assert value.peak == pytest.approx(fraction, abs=1e-9)
    assert (value.peak <= LIMIT) == within
    assert value.before == pytest.approx(0.0, abs=1e-9)


def test_entry_bump_before_the_edge_is_not_the_peak():
    time, volts, sleep = waveform(wake.HOLD_NS - 0.5, 0.5 * VDD, edge=wake.ENTRY)
    value = wake.reading(time, volts, sleep, VDD, POINT, wake.ENTRY)
    assert value.before == pytest.approx(0.5, abs=1e-9)
    assert value.peak == pytest.approx(0.0, abs=1e-9)


def test_entry_with_x_high_at_the_start_fails():
    time, volts, sleep = waveform(3.0, 0.0, edge=wake.ENTRY)
    volts = np.where(time < 1e-9, VDD, volts)
    with pytest.raises(setting.BenchError, match="X starts at 1.2 V, not low"):
        wake.reading(time, volts, sleep, VDD, POINT, wake.ENTRY)


def test_entry_with_x_that_never_settles_fails():
    time, _, sleep = waveform(3.0, 0.0, edge=wake.ENTRY)
    volts = np.interp(time, [0.0, time[-1]], [0.0, 0.15 * VDD])
    with pytest.raises(setting.BenchError, match="not settled low"):
        wake.reading(time, volts, sleep, VDD, POINT, wake.ENTRY)


def test_entry_read_from_a_falling_sleep_fails():
    time, volts, sleep = waveform(3.0, 0.1)
    with pytest.raises(setting.BenchError, match="not from 0 to VDD"):
        wake.reading(time, volts, sleep, VDD, POINT, wake.ENTRY)
    time, volts, sleep = waveform(3.0, 0.1, edge=wake.ENTRY)
    with pytest.raises(setting.BenchError, match="not from VDD to 0"):
        wake.reading(time, volts, sleep, VDD, POINT)


@pytest.mark.parametrize("low, high", [(0.04, 0.12), (0.12, 0.04)])
def test_worst_entry_takes_the_larger_in_either_order(low, high):
    th23m = function("th23m_1")
    states = wake.entry_states(th23m)
    table = readings([((states[0], 0.3294), low), ((states[1], 0.0186), 0.01), ((states[2], 0.0186), 0.02),
                      ((states[3], 2.5074), high)])
    value, point = wake.worst_entry(th23m, table)
    assert value == pytest.approx(max(low, high), abs=0)
    assert point == (wake.Point(states[0], 0.3294) if low > high else wake.Point(states[3], 2.5074))


def test_entry_state_list_one_short_fails():
    th22m = function("th22m_1")
    table = readings([((state, 0.0966), 0.1) for state in wake.entry_states(th22m) if state != (0, 1)])
    with pytest.raises(setting.BenchError, match="th22m_1 sleep entry: states missing A=0 B=1"):
        wake.worst_entry(th22m, table)


# LIGHTEST LOAD

@pytest.mark.parametrize("name", ["light_last.lib", "light_first.lib"])
def test_lightest_load_is_the_least_input_in_either_order(name):
    assert wake.lightest_load_pf(CASES / name) * 1e3 == pytest.approx(2.0, abs=1e-9)
    assert wake.pin_capacitance_pf(CASES / name, "th22_1", "A") * 1e3 == pytest.approx(4.0, abs=1e-9)


def test_liberty_without_an_input_pin_fails():
    with pytest.raises(setting.BenchError, match="no input pin"):
        wake.lightest_load_pf(CASES / "no_input.lib")


def test_input_without_capacitance_fails():
    with pytest.raises(setting.BenchError, match="th22_1/A has capacitance"):
        wake.lightest_load_pf(CASES / "no_capacitance.lib")


def test_missing_and_garbled_liberty_fail():
    with pytest.raises(setting.BenchError, match="no such Liberty"):
        wake.lightest_load_pf(CASES / "absent.lib")
    with pytest.raises(setting.BenchError, match="cannot parse"):
        wake.lightest_load_pf(CASES / "garbled.lib")


def test_receiver_that_is_not_in_the_liberty_fails():
    with pytest.raises(setting.BenchError, match="0 input pins th22_1/C"):
        wake.pin_capacitance_pf(CASES / "light_last.lib", "th22_1", "C")


# ROUTED WIRE

def test_median_of_an_odd_count_leaves_kit_drivers_out():
    """Own nets of 1, 3 and 2 fF; the nets driven by sg13g2_buf_1 (9 and 7 fF) would make it 3 fF."""
    median, count = wake.median_wire_pf(CASES / "block.spef", CASES / "block.v")
    assert (median * 1e3, count) == (pytest.approx(2.0, abs=1e-9), 3)


def test_median_of_an_even_count():
    """Own nets of 1, 3, 2 and 6 fF; with the kit's nets it would be 4.5 fF."""
    median, count = wake.median_wire_pf(CASES / "block_even.spef", None)
    assert (median * 1e3, count) == (pytest.approx(2.5, abs=1e-9), 4)


def test_capacitance_unit_of_the_spef_is_applied():
    median, _ = wake.median_wire_pf(CASES / "block_ff.spef", CASES / "block.v")
    assert median * 1e3 == pytest.approx(2.0, abs=1e-9)


def test_spef_names_are_mapped():
    nets = {net.name: net for net in wake.spef_nets(CASES / "block.spef")}
    assert nets["maj_t"].drivers == (("maj_gate", "X", "th23m_1"),)
    assert nets["maj_t"].total_pf * 1e3 == pytest.approx(2.0, abs=1e-9)
    assert wake.instance_cells(CASES / "block.v")["maj_gate"] == "th23m_1"


def test_driver_cell_that_disagrees_with_the_netlist_fails():
    with pytest.raises(setting.BenchError, match="and1_gate is th22_1 in the netlist and th22m_1 in the SPEF"):
        wake.median_wire_pf(CASES / "block.spef", CASES / "block_swapped.v")


def test_missing_and_garbled_spef_fail():
    with pytest.raises(setting.BenchError, match="no such SPEF"):
        wake.spef_nets(CASES / "absent.spef")
    with pytest.raises(setting.BenchError, match="cannot read"):
        wake.spef_nets(CASES / "garbled.spef")
    with pytest.raises(setting.BenchError, match="has no \\*END"):
        wake.spef_nets(CASES / "truncated.spef")
    with pytest.raises(setting.BenchError, match="no \\*SPEF"):
        wake.spef_nets(CASES / "block.v")


def test_spef_without_own_drivers_fails():
    nets = wake.spef_nets(CASES / "block.spef")
    with pytest.raises(setting.BenchError, match="no net is driven"):
        wake.own_wires_pf(nets, None, library=("th12_1",))


# HAND CHECK

def test_hand_check_th22m_1_slow(tmp_path):
    """th22m_1 from its CDL, slow corner, 0.3294 ns slew, 2.197 fF on X.

    The schematic gave 0.1526 VDD with A high and 0.1149 VDD with B high, and 1.5e-7 VDD asleep. The
    extracted cell in the bench gave 0.1712 and 0.1482 VDD in the same states and slew, and the cell
    drawn with the 0.80 um header 0.1153 and 0.0889 VDD on its schematic. The bounds hold each within
    0.015 VDD and keep the order of the two states.
    """
    th22m = function("th22m_1")
    cells = tmp_path / "th22m_1.spice"
    cells.write_text(cdl.spice(ROOT / "cells" / "th22m_1" / "th22m_1.cdl", "th22m_1"))
    bench = setting.standalone(corners.CORNERS["slow_1p08V_125C"], cells, tmp_path)
    runs = [wake.Point((1, 0), 0.3294), wake.Point((0, 1), 0.3294)]
    table = wake.run_load(tmp_path / "run", th22m, bench, 0.00219672, runs)
    assert table[runs[0]].peak == pytest.approx(0.1526, abs=0.015)
    assert table[runs[1]].peak == pytest.approx(0.1149, abs=0.015)
    assert table[runs[0]].peak > table[runs[1]].peak
    assert table[runs[0]].before < 0.01


def test_hand_check_th22m_1_slow_entry(tmp_path):
    """th22m_1 from its CDL, slow corner, A high, 2.197 fF on X, SLEEP rising.

    The schematic gave 0.0227 VDD at 0.0186 ns slew and 0.0006 VDD at 2.5074 ns, against 0.0315 VDD
    at the fastest slew for the extracted cell in the bench (0.0230, 0.0005 and 0.0400 VDD for the
    cell drawn with the 0.80 um header). The bump is SLEEP coupling onto X through
    the gates of the output stage, so it shrinks as the edge slows.
    """
    th22m = function("th22m_1")
    cells = tmp_path / "th22m_1.spice"
    cells.write_text(cdl.spice(ROOT / "cells" / "th22m_1" / "th22m_1.cdl", "th22m_1"))
    bench = setting.standalone(corners.CORNERS["slow_1p08V_125C"], cells, tmp_path)
    runs = [wake.Point((1, 0), 0.0186), wake.Point((1, 0), 2.5074)]
    table = wake.run_entry(tmp_path / "run", th22m, bench, 0.00219672, runs)
    assert table[runs[0]].peak == pytest.approx(0.0230, abs=0.005)
    assert table[runs[1]].peak < 0.005
    assert table[runs[0]].before < 0.01


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("CORNER", "HEADER", "NETLIST", "DIR", "VDD", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert wake.main(["th22m_1"]) == 1
    assert "run under signoff" in capsys.readouterr().err


def signoff_environment(monkeypatch, tmp_path):
    corner = corners.CORNERS["typ_1p20V_25C"]
    bench = setting.standalone(corner, tmp_path / "cells.spice", tmp_path / "run")
    for name, value in (("CORNER", corner.name), ("HEADER", bench.header), ("NETLIST", bench.netlist),
                        ("DIR", bench.folder), ("VDD", corner.vdd), ("TEMP", corner.temp)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.chdir(ROOT)


def test_bench_without_the_block_spef_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(wake, "BLOCK", tmp_path / "block")
    assert wake.main(["th22m_1"]) == 1
    assert "6_final.spef: run make central-block" in capsys.readouterr().err


def test_bench_with_a_garbled_block_spef_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    block = tmp_path / "block"
    block.mkdir()
    (block / "6_final.spef").write_text((CASES / "garbled.spef").read_text())
    (block / "6_final.v").write_text((CASES / "block.v").read_text())
    monkeypatch.setattr(wake, "BLOCK", block)
    assert wake.main(["th22m_1"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_block_file_is_only_the_block_copy(monkeypatch, tmp_path):
    for folder in ("block", "results"):
        (tmp_path / folder).mkdir()
    (tmp_path / "results" / "6_final.spef").write_text("")
    monkeypatch.setattr(wake, "BLOCK", tmp_path / "block")
    with pytest.raises(setting.BenchError, match="run make central-block"):
        wake.block_file("6_final.spef")
    (tmp_path / "block" / "6_final.spef").write_text("")
    assert wake.block_file("6_final.spef") == tmp_path / "block" / "6_final.spef"
