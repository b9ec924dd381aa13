import math
from pathlib import Path

import numpy as np
import pytest

from thstudy.benches import leakage
from thstudy.benches.leakage import Devices, State, Supply
from thstudy.benches.setting import BenchError, standalone
from thstudy.characterise import corners, logic, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "leakage"
TYPICAL = corners.CORNERS["typ_1p20V_25C"]


def close(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def results(static, asleep, awake):
    """Figures from (supply, device) pairs of VDD currents in pA."""
    supply = {
        "static_null": Supply(static[0], -40.0, None, 0.0),
        "sleep_asserted": Supply(asleep[0], -20.0, 25.0, 0.0),
        "sleep_released": Supply(awake[0], -20.0, -10.0, 0.0),
    }
    devices = {name: Devices(pair[1], 0.0, {}) for name, pair in
               zip(leakage.STATES, (static, asleep, awake))}
    return leakage.figures(supply, devices)


def printed_value(lines, name):
    found = [line for line in lines if line.startswith(f"{name} = ")]
    assert len(found) == 1
    return float(found[0].split(" = ")[1])


# GAPS

@pytest.mark.parametrize("a, b", [(100.0, 104.9), (104.9, 100.0)])
def test_gap_just_inside_five_percent(a, b):
    assert leakage.gap_pct(a, b) == close(4.9)


@pytest.mark.parametrize("a, b", [(100.0, 105.1), (105.1, 100.0)])
def test_gap_just_past_five_percent(a, b):
    assert leakage.gap_pct(a, b) == close(5.1)


def test_gap_is_over_the_smaller():
    assert leakage.gap_pct(100.0, 104.8) == close(4.8)
    assert leakage.gap_pct(20.0, 19.1) == close(0.9 / 19.1 * 100)
    assert round(leakage.gap_pct(20.0, 19.1), 1) == 4.7


@pytest.mark.parametrize("a, b", [(0.0, 100.0), (100.0, 0.0), (-100.0, 100.0), (100.0, -1.0),
                                  (None, 100.0), (100.0, None), (math.nan, 100.0), (100.0, math.inf)])
def test_gap_of_no_positive_figure_fails(a, b):
    with pytest.raises(BenchError, match="a positive number was expected"):
        leakage.gap_pct(a, b)


@pytest.mark.parametrize("first", ["supply", "device"])
def test_route_gap_past_the_limit_is_printed_past_it(first):
    static = (100.0, 105.1) if first == "supply" else (105.1, 100.0)
    lines = leakage.figure_lines(results(static, (20.0, 20.0), (40.0, 40.0)))
    assert printed_value(lines, "route_gap_pct_static_null") == close(5.1)
    assert printed_value(lines, "route_gap_pct_sleep_asserted") == close(0.0)


# RATIOS

def test_ratio_gap_takes_the_asleep_gap_when_larger():
    # route gaps of 4.8% and 4.7% both pass, yet the ratio is 5.00 by one route and 5.49 by the other
    figures = results((100.0, 104.8), (20.0, 19.1), (40.0, 41.92))
    assert figures["route_gap_pct_static_null"] == close(4.8)
    assert figures["ratio_asleep_supply"] == close(5.0)
    assert figures["ratio_asleep_device"] == close(104.8 / 19.1)
    assert figures["ratio_awake_supply"] == close(2.5)
    assert figures["ratio_awake_device"] == close(2.5)
    assert figures["ratio_gap_pct"] == close((104.8 / 19.1 - 5.0) / 5.0 * 100)
    assert figures["ratio_gap_pct"] > 9.0


def test_ratio_gap_takes_the_awake_gap_when_larger():
    figures = results((100.0, 104.8), (20.0, 20.96), (40.0, 38.2))
    assert figures["ratio_asleep_supply"] == close(figures["ratio_asleep_device"])
    assert figures["ratio_gap_pct"] == close((104.8 / 38.2 - 2.5) / 2.5 * 100)


def test_ratio_gap_is_the_same_in_either_route_order():
    forward = results((100.0, 104.8), (20.0, 19.1), (40.0, 40.0))
    backward = results((104.8, 100.0), (19.1, 20.0), (40.0, 40.0))
    assert forward["ratio_gap_pct"] == close(backward["ratio_gap_pct"])


def test_figures_carry_inputs_and_sleep_apart():
    figures = results((100.0, 100.0), (20.0, 20.0), (40.0, 40.0))
    assert figures["static_null_inputs_pa"] == close(-40.0)
    assert figures["sleep_asserted_sleep_pa"] == close(25.0)
    assert figures["sleep_released_sleep_pa"] == close(-10.0)
    assert "static_null_sleep_pa" not in figures


def test_state_missing_from_one_route_fails():
    supply = {name: Supply(100.0, 0.0, 1.0, 0.0) for name in leakage.STATES}
    devices = {name: Devices(100.0, 0.0, {}) for name in leakage.STATES[:2]}
    with pytest.raises(BenchError, match="sleep_released was not measured"):
        leakage.figures(supply, devices)


# STATES

def test_three_null_states_with_x_low():
    static, gated = (logic.load(ROOT / "cells" / cell) for cell in ("th23_1", "th23m_1"))
    states = leakage.null_states(static, gated)
    assert [state.name for state in states] == list(leakage.STATES)
    assert states[0].levels == {"A": 0, "B": 0, "C": 0}
    assert states[1].levels == {"A": 0, "B": 0, "C": 0, "SLEEP": 1}
    assert states[2].levels == {"A": 0, "B": 0, "C": 0, "SLEEP": 0}
    assert [state.expected for state in states] == [0, 0, 0]


def test_cells_in_the_wrong_roles_fail():
    static, gated = (logic.load(ROOT / "cells" / cell) for cell in ("th22_1", "th22m_1"))
    with pytest.raises(BenchError, match="a static cell was expected"):
        leakage.null_states(gated, gated)
    with pytest.raises(BenchError, match="a sleep-gated cell was expected"):
        leakage.null_states(static, static)


def test_state_list_one_short_fails(tmp_path):
    static, gated = (logic.load(ROOT / "cells" / cell) for cell in ("th22_1", "th22m_1"))
    states = leakage.null_states(static, gated)
    setting = standalone(TYPICAL, CASES / "inverter.spice", tmp_path)
    with pytest.raises(BenchError, match="expected exactly"):
        leakage.measure_states(setting, {}, states[:2])
    with pytest.raises(BenchError, match="expected exactly"):
        leakage.measure_states(setting, {}, [states[0], states[2], states[1]])


# NETLIST

def test_every_instance_parameter_is_kept():
    cell = leakage.read_cell(CASES / "pair.spice", "pair_1")
    assert cell.ports == ("X", "A", "VDD", "VSS")
    assert cell.transistors[1].nets == ("X", "A", "VDD", "VDD")
    assert cell.transistors[1].parameters == ("ad=0.3864p", "pd=2.93u", "as=0.2072p", "ps=1.51u", "w=1.12u",
                                              "l=0.13u", "pre_layout=0")
    assert leakage.node("VDD", cell) == "vdd"
    assert leakage.node("xb", cell) == "xdut.xb"


def test_garbled_instance_parameter_fails():
    with pytest.raises(BenchError, match="cannot read the parameters of X0"):
        leakage.read_cell(CASES / "pair_garbled.spice", "pair_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no such netlist"):
        leakage.read_cell(tmp_path / "absent.spice", "pair_1")


# NGSPICE OUTPUT

def test_printed_values_are_read_exactly_once():
    log = "v(xdut.ns) = 1.199999952730723e+00\ni(vvdd) = -7.55317809165990e-11\n"
    values = leakage.printed(log, ["v(xdut.ns)", "i(vvdd)"])
    assert values["v(xdut.ns)"] == 1.199999952730723
    assert values["i(vvdd)"] * 1e12 == close(-75.5317809165990)


def test_missing_printed_value_fails():
    with pytest.raises(BenchError, match="'v\\(xdut.xb\\)' printed 0 times"):
        leakage.printed("v(xdut.ns) = 1.2\n", ["v(xdut.ns)", "v(xdut.xb)"])


def test_garbled_printed_value_fails():
    with pytest.raises(BenchError, match="is no number"):
        leakage.printed("v(xdut.ns) = 1.19999995e+0x\n", ["v(xdut.ns)"])
    with pytest.raises(BenchError, match="not finite"):
        leakage.printed("i(vd_0) = nan\n", ["i(vd_0)"])
    with pytest.raises(BenchError, match="printed 2 times"):
        leakage.printed("i(vd_0) = 1e-12\ni(vd_0) = 2e-12\n", ["i(vd_0)"])


def inverter_state(level):
    return State("input_high" if level else "input_low", "inv_1", {"A": level}, ("A",), None, "X", 1 - level)


def write_supply(path, rows, columns=("time", "i(vvdd)", "i(va)", "v(x)")):
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def flat_rows(stop_us=leakage.STOP_US, drift=0.0):
    times = np.linspace(0, stop_us * 1e-6, 201)
    return [(t, -100e-12 * (1 + drift * t / (stop_us * 1e-6)), 5e-12, 1.2) for t in times]


def test_supply_waveform_is_averaged_over_the_window(tmp_path):
    write_supply(tmp_path / "supply.txt", flat_rows())
    supply = leakage.read_supply(tmp_path / "supply.txt", inverter_state(0), 1.2)
    assert supply.vdd_pa == close(100.0)
    assert supply.inputs_pa == close(-5.0)
    assert supply.sleep_pa is None


def test_missing_supply_waveform_fails(tmp_path):
    with pytest.raises(BenchError, match="no such waveform file"):
        leakage.read_supply(tmp_path / "supply.txt", inverter_state(0), 1.2)


def test_garbled_supply_waveform_fails(tmp_path):
    write_supply(tmp_path / "supply.txt", flat_rows())
    text = (tmp_path / "supply.txt").read_text().splitlines()
    text[50] = text[50].replace("e-10", "e-1O")
    (tmp_path / "supply.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(BenchError, match="cannot read"):
        leakage.read_supply(tmp_path / "supply.txt", inverter_state(0), 1.2)


def test_supply_waveform_with_other_columns_fails(tmp_path):
    write_supply(tmp_path / "supply.txt", flat_rows(), ("time", "i(vvdd)", "i(vb)", "v(x)"))
    with pytest.raises(BenchError, match="expected"):
        leakage.read_supply(tmp_path / "supply.txt", inverter_state(0), 1.2)


def test_supply_waveform_that_ends_early_fails(tmp_path):
    write_supply(tmp_path / "supply.txt", flat_rows(stop_us=3.0))
    with pytest.raises(BenchError, match="ends at 3 us"):
        leakage.read_supply(tmp_path / "supply.txt", inverter_state(0), 1.2)


def test_drifting_supply_current_fails(tmp_path):
    # a drift of 4.2% over the 4 us run moves the window's second half 1.05% from its first, past
    # the 1% bound, and one of 3.8% moves it 0.95%
    write_supply(tmp_path / "supply.txt", flat_rows(drift=0.042))
    with pytest.raises(BenchError, match="has not settled"):
        leakage.read_supply(tmp_path / "supply.txt", inverter_state(0), 1.2)
    write_supply(tmp_path / "supply.txt", flat_rows(drift=0.038))
    assert leakage.read_supply(tmp_path / "supply.txt", inverter_state(0), 1.2).vdd_pa > 100.0


def test_x_away_from_its_level_fails(tmp_path):
    write_supply(tmp_path / "supply.txt", flat_rows())
    with pytest.raises(BenchError, match="expected 0"):
        leakage.read_supply(tmp_path / "supply.txt", inverter_state(1), 1.2)


# NGSPICE RUNS

def test_ngspice_error_fails(tmp_path):
    setting = standalone(TYPICAL, CASES / "broken.spice", tmp_path / "run")
    cell = leakage.read_cell(CASES / "broken.spice", "inv_1")
    with pytest.raises(run.SimulationError, match="ngspice exited"):
        leakage.supply_route(setting, cell, inverter_state(0), leakage.own_folder(tmp_path, "supply"))
    with pytest.raises(run.SimulationError, match="ngspice exited"):
        leakage.device_route(setting, cell, inverter_state(0), leakage.own_folder(tmp_path, "devices"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    setting = standalone(TYPICAL, CASES / "inverter.spice", tmp_path / "run")
    cell = leakage.read_cell(CASES / "inverter.spice", "inv_1")
    with pytest.raises(run.SimulationError, match="not on PATH"):
        leakage.supply_route(setting, cell, inverter_state(0), leakage.own_folder(tmp_path, "supply"))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("CORNER", "HEADER", "NETLIST", "DIR", "VDD", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert leakage.main(["th22_1", "th22m_1"]) == 1
    assert "run under signoff" in capsys.readouterr().err


# HAND CHECK

def lone_devices(folder, vdd):
    """Terminal currents of lone devices at the typical corner, in pA drawn into each terminal."""
    cases = {
        "n_off": ("sg13_lv_nmos", 0.74, (vdd, 0, 0, 0)),
        "p_off": ("sg13_lv_pmos", 1.12, (0, vdd, vdd, vdd)),
        "p_on": ("sg13_lv_pmos", 1.12, (vdd, 0, vdd, vdd)),
        "n_off_10": ("sg13_lv_nmos", 10.0, (vdd, 0, 0, 0)),
        "p_off_10": ("sg13_lv_pmos", 10.0, (0, vdd, vdd, vdd)),
    }
    header = standalone(TYPICAL, folder / "none.spice", folder).header
    lines = ["* lone devices", f".include '{header}'", f".option {run.LEAKAGE_OPTIONS}"]
    names = []
    for case, (model, width, volts) in cases.items():
        nodes = [f"{terminal}_{case}" for terminal in leakage.TERMINALS]
        lines.append(f"X{case} {' '.join(nodes)} {model} w={width}u l=0.13u")
        lines += [f"V{node} {node} 0 {value}" for node, value in zip(nodes, volts)]
        names += [f"i(v{node})" for node in nodes]
    lines += [".control", "op", "option numdgt=15", f"print {' '.join(names)}", "quit", ".endc", ".end", ""]
    values = leakage.printed(run.ngspice(folder, "\n".join(lines), "lone"), names)
    return {case: {terminal: -values[f"i(v{terminal}_{case})"] * 1e12 for terminal in leakage.TERMINALS}
            for case in cases}


def test_inverter_leakage_by_hand(tmp_path):
    """Lone inverter (NMOS 0.74/0.13, PMOS 1.12/0.13) at typ_1p20V_25C, against lone devices.

    Input low, the NMOS is off with VDS = VDD and the PMOS is on, so the VDD current is the
    NMOS drain current plus the on PMOS's gate current (S, D and B at VDD, G at 0). Input high,
    it is the source and bulk current of the off PMOS (G at VDD, D at 0). The NMOS gate current
    flows from the input to VSS and is left out.

    Lone devices (pA): NMOS 0.74 off, drain 16.23; PMOS 1.12 off, source and bulk 45.08
    (drain -46.04, the rest comes through the gate); PMOS 1.12 on, gate current from VDD 17.65.
    Hand sums: 33.88 pA input low, of which the gate current is 52%, and 45.08 pA input high.
    The supply route gave 33.88 and 45.08 pA, the device route 33.86 and 45.08 pA. The
    tolerance is 10%, which a factor of 2, a series device counted twice or a missing gate
    share would break.

    Against the kit's Ioff at W x L = 10 x 0.13 um2, log10(Ioff/um) is -10.24 for the NMOS
    (kit -10 typical, -9 max) and -10.50 for the PMOS (kit -10.3 typical, -9.3 max).
    """
    vdd = TYPICAL.vdd
    lone = lone_devices(leakage.own_folder(tmp_path, "lone"), vdd)
    n_off = lone["n_off"]["d"]
    p_off = lone["p_off"]["s"] + lone["p_off"]["b"]
    p_gate = lone["p_on"]["d"] + lone["p_on"]["s"] + lone["p_on"]["b"]
    assert p_gate == pytest.approx(-lone["p_on"]["g"], rel=1e-3, abs=0)
    hand = {0: n_off + p_gate, 1: p_off}

    setting = standalone(TYPICAL, CASES / "inverter.spice", tmp_path / "run")
    cell = leakage.read_cell(CASES / "inverter.spice", "inv_1")
    for level in (0, 1):
        state = inverter_state(level)
        supply = leakage.supply_route(setting, cell, state, leakage.own_folder(tmp_path, state.name, "supply"))
        devices = leakage.device_route(setting, cell, state, leakage.own_folder(tmp_path, state.name, "devices"))
        print(f"{state.name}: hand {hand[level]:.4g} pA, supply route {supply.vdd_pa:.4g} pA, "
              f"device route {devices.vdd_pa:.4g} pA")
        assert supply.vdd_pa == pytest.approx(hand[level], rel=0.10, abs=0)
        assert devices.vdd_pa == pytest.approx(hand[level], rel=0.10, abs=0)

    for kind, case in (("NMOS", "n_off_10"), ("PMOS", "p_off_10")):
        drain = abs(lone[case]["d"]) * 1e-12
        print(f"{kind} 10/0.13 off: log10(Ioff/um) = {math.log10(drain / 10):.2f}")
    print(f"lone devices (pA): NMOS off drain {n_off:.4g}, PMOS off source and bulk {p_off:.4g}, "
          f"drain {lone['p_off']['d']:.4g}, PMOS on gate {p_gate:.4g}")
    # the gate share is visible, so a sum without it would fall outside the tolerance
    assert p_gate / hand[0] > 0.1
