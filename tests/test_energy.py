from pathlib import Path

import numpy as np
import pytest

from thstudy import cdl
from thstudy.benches import energy, netlist, setting
from thstudy.characterise import corners, liberty, logic, measure, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "energy"
TYPICAL = corners.CORNERS["typ_1p20V_25C"]
STEP = energy.STEP_NS * 1e-9


def function(cell):
    return logic.load(ROOT / "cells" / cell)


def pulse(time, start, width, amps, edge=0.1e-9):
    """A trapezoid of the given flat width with linear edges, its charge amps * (width + edge)."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - edge - width) / edge, 0, 1)
    return amps * (rise - fall)


def schematic(folder, cell, wiring_ff=None):
    """The CDL as a SPICE netlist, with the extracted wiring on SLEEP where it is given."""
    text = cdl.spice(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    if wiring_ff is not None:
        text = text.replace(f".ends {cell}", f"Cwire SLEEP VSS {wiring_ff}f\n.ends {cell}")
    path = folder / f"{cell}.spice"
    path.write_text(text)
    return path


# CYCLE

def test_static_cycle_rises_then_falls_in_port_order():
    steps = energy.cycle(function("th23_1"))
    assert [step.label for step in steps] == ["A rises", "B rises", "C rises", "A falls", "B falls", "C falls"]
    assert [step.output for step in steps] == [0, 1, 1, 1, 1, 0]


def test_sleep_gated_cycle_takes_null_asleep():
    steps = energy.cycle(function("th22m_1"))
    assert [step.label for step in steps] == ["SLEEP falls", "A rises", "B rises", "SLEEP rises", "A falls", "B falls"]
    assert [step.output for step in steps] == [0, 0, 1, 0, 0, 0]


def test_sources_start_in_null():
    th = function("th22m_1")
    steps = energy.cycle(th)
    text = energy.source("SLEEP", 1, energy.edges(steps, 2))
    assert text.startswith("VSLEEP SLEEP 0 PWL(0 {1*vdd} 1e-09 {1*vdd} ")
    assert text.count("{0*vdd}") == 4 and text.endswith("{1*vdd})")


# CHARGE AND ENERGY

def test_constant_supply_current_gives_its_energy():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -1e-6)
    # 1 uA for 5 ns at 1.2 V
    assert energy.supply_energy(time, current, 2e-9, 7e-9, 1.2) * 1e15 == pytest.approx(6.0, rel=1e-9, abs=0)


def test_pulsed_supply_current_gives_its_energy():
    time = np.linspace(0, 10e-9, 10001)
    current = -pulse(time, 3e-9, 1e-9, 2e-6)
    # 2 uA for 1 ns plus one 0.1 ns edge: 2.2 fC, 2.64 fJ at 1.2 V
    assert energy.drawn_charge(time, current, (2e-9, 7e-9)) * 1e15 == pytest.approx(2.2, rel=1e-6, abs=0)
    assert energy.supply_energy(time, current, 2e-9, 7e-9, 1.2) * 1e15 == pytest.approx(2.64, rel=1e-6, abs=0)


def test_data_input_window_runs_from_its_rise_to_its_fall():
    steps = energy.cycle(function("th22_1"))
    assert energy.rise_window(steps, "A", 10e-9) == pytest.approx((10e-9, 10e-9 + 2 * STEP), rel=1e-12, abs=0)
    steps = energy.cycle(function("th22m_1"))
    assert energy.rise_window(steps, "A", 10e-9) == pytest.approx((10e-9 + STEP, 10e-9 + 4 * STEP), rel=1e-12, abs=0)


def test_sleep_window_runs_from_its_rise_to_the_end_of_the_cycle():
    steps = energy.cycle(function("th22m_1"))
    assert energy.rise_window(steps, "SLEEP", 10e-9) == pytest.approx((10e-9 + 3 * STEP, 10e-9 + 6 * STEP),
                                                                         rel=1e-12, abs=0)


def test_pin_that_never_rises_has_no_window():
    steps = [energy.Step("A", 0, 0), energy.Step("B", 1, 0)]
    with pytest.raises(energy.BenchError, match="A rises 0 times"):
        energy.rise_window(steps, "A", 0.0)


@pytest.mark.parametrize("cell, pin", [("th22m_1", "A"), ("th22m_1", "SLEEP"), ("th22_1", "B")])
def test_charge_returned_on_the_fall_does_not_count(cell, pin):
    """The source gives 3 fC on its rise and takes 2 fC back on its fall, rise first (A, B) or fall first (SLEEP)."""
    steps = energy.cycle(function(cell))
    start = 5e-9
    time = np.linspace(0, start + energy.cycle_s(steps), 20001)
    current = np.zeros_like(time)
    for k, step in enumerate(steps):
        if step.pin == pin:
            drawn = 3e-15 if step.level else -2e-15
            current -= pulse(time, start + k * STEP, 0.4e-9, drawn / 0.5e-9)
    window = energy.rise_window(steps, pin, start)
    assert energy.drawn_charge(time, current, window) * 1e15 == pytest.approx(3.0, rel=1e-4, abs=0)
    whole = (start, start + energy.cycle_s(steps))
    assert energy.drawn_charge(time, current, whole) * 1e15 == pytest.approx(1.0, rel=1e-4, abs=0)


def synthetic_wave(th, cycles, supply_amps):
    """Each cycle draws its own constant supply current; every input draws 2 fC on its rise."""
    steps = energy.cycle(th)
    time = np.linspace(0, energy.cycle_start_s(steps, cycles), 40001)
    wave = {"time": time, f"v({th.output})": np.zeros_like(time), "i(vvdd)": np.zeros_like(time)}
    for c, amps in enumerate(supply_amps):
        inside = (time >= energy.cycle_start_s(steps, c)) & (time < energy.cycle_start_s(steps, c + 1))
        wave["i(vvdd)"][inside] = -amps
    for pin in th.pins:
        wave[f"i(v{pin})"] = np.zeros_like(time)
    for edge in energy.edges(steps, cycles):
        if edge.level:
            wave[f"i(v{edge.pin})"] -= pulse(time, edge.time, 0.4e-9, 2e-15 / 0.5e-9)
    return steps, wave


@pytest.mark.parametrize("amps", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_last_cycle_is_measured(amps):
    th = function("th22m_1")
    steps, wave = synthetic_wave(th, 2, amps)
    found = energy.figures(th, steps, wave, 1.2, cycles=2)
    cycle_ns = energy.cycle_s(steps) * 1e9
    assert found.supply_fj == pytest.approx(1.2 * amps[1] * cycle_ns * 1e6, rel=1e-3, abs=0)
    assert found.earlier_supply_fj == pytest.approx(1.2 * amps[0] * cycle_ns * 1e6, rel=1e-3, abs=0)
    assert found.inputs_fj == pytest.approx({"A": 2.4, "B": 2.4}, rel=1e-4, abs=0)
    assert found.sleep_fj == pytest.approx(2.4, rel=1e-4, abs=0)
    assert found.total_fj == pytest.approx(found.supply_fj + 7.2, rel=1e-4, abs=0)


@pytest.mark.parametrize("earlier, last, periodic", [
    (30.0, 30.27, True), (30.27, 30.0, True), (30.0, 30.33, False), (30.33, 30.0, False), (0.0, 30.0, False)])
def test_cycle_must_repeat_within_one_percent(earlier, last, periodic):
    found = energy.Figures(last, {"A": 1.0}, None, earlier)
    if periodic:
        energy.check_periodic(found)
    else:
        with pytest.raises(energy.BenchError, match="between the last two cycles"):
            energy.check_periodic(found)


def test_one_cycle_is_not_enough():
    th = function("th22_1")
    steps, wave = synthetic_wave(th, 1, (1e-6,))
    with pytest.raises(energy.BenchError, match="at least two cycles"):
        energy.figures(th, steps, wave, 1.2, cycles=1)


# WAVEFORM FILES AND RUNS

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        energy.read_wave(tmp_path / "wave.txt", function("th22_1"))


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError, match="cannot read"):
        energy.read_wave(CASES / "garbled_wave.txt", function("th22_1"))


def test_waveform_of_another_cell_fails():
    with pytest.raises(measure.MeasureError, match="columns"):
        energy.read_wave(CASES / "garbled_wave.txt", function("th22m_1"))


def test_failing_ngspice_run_fails(tmp_path):
    th = function("th22_1")
    where = setting.Setting(TYPICAL, CASES / "broken_header.spice", schematic(tmp_path, "th22_1"), tmp_path)
    with pytest.raises(run.SimulationError, match="ngspice"):
        energy.simulate(th, where, energy.cycle(th))


def test_missing_netlist_fails(tmp_path):
    th = function("th22_1")
    where = setting.standalone(TYPICAL, tmp_path / "absent.spice", tmp_path / "run")
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        energy.simulate(th, where, energy.cycle(th))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("CORNER", "HEADER", "NETLIST", "DIR", "VDD", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert energy.main(["th22_1"]) == 1
    assert "run under signoff" in capsys.readouterr().err


# OUTPUT CHECK

def ideal_output(th, cycles, vdd, ramp=0.2e-9, delay=0.1e-9):
    """X moving from rail to rail after each edge that should move it."""
    steps = energy.cycle(th)
    time = np.arange(0, energy.cycle_start_s(steps, cycles) + 0.5e-12, 1e-12)
    volts = np.zeros_like(time)
    level = 0
    for edge, step in zip(energy.edges(steps, cycles), steps * cycles):
        if step.output != level:
            share = np.clip((time - edge.time - delay) / ramp, 0, 1)
            volts = np.where(time > edge.time, level * vdd + (step.output - level) * vdd * share, volts)
            level = step.output
    return steps, time, volts


@pytest.mark.parametrize("cell", ["th22_1", "th23m_1"])
def test_clean_output_passes(cell):
    steps, time, volts = ideal_output(function(cell), 2, 1.2)
    energy.check_output(time, volts, steps, 1.2, cycles=2)


def test_output_that_never_rises_fails():
    steps, time, _ = ideal_output(function("th22_1"), 2, 1.2)
    with pytest.raises(energy.BenchError, match="X ends at 0.000 V after B rises"):
        energy.check_output(time, np.zeros_like(time), steps, 1.2, cycles=2)


def test_output_that_rises_early_fails():
    th = function("th22m_1")
    steps, time, volts = ideal_output(th, 2, 1.2)
    # high from A's rise in the second cycle, one step before B completes the set
    start = energy.cycle_start_s(steps, 1) + STEP
    volts = np.where((time > start + 0.3e-9) & (time < start + STEP + 0.3e-9), 1.2, volts)
    with pytest.raises(energy.BenchError, match="X ends at 1.200 V after A rises"):
        energy.check_output(time, volts, steps, 1.2, cycles=2)


@pytest.mark.parametrize("over, fails", [(1e-4, True), (-1e-4, False)])
def test_glitch_just_past_the_hold_limit(over, fails):
    steps, time, volts = ideal_output(function("th22_1"), 2, 1.2)
    # X pulses while it should hold low after A rises in the second cycle
    start = energy.cycle_start_s(steps, 1)
    height = energy.MOVED * 1.2 + over
    volts = volts + pulse(time, start + 0.5e-9, 0.2e-9, height)
    if fails:
        with pytest.raises(energy.BenchError, match="X moves by .* after A rises"):
            energy.check_output(time, volts, steps, 1.2, cycles=2)
    else:
        energy.check_output(time, volts, steps, 1.2, cycles=2)


@pytest.mark.parametrize("over, fails", [(1e-4, True), (-1e-4, False)])
def test_rise_just_short_of_the_rail(over, fails):
    steps, time, volts = ideal_output(function("th22_1"), 2, 1.2)
    short = energy.RAIL * 1.2 + over
    volts = np.where(volts > 1.2 - short, 1.2 - short, volts)
    if fails:
        with pytest.raises(energy.BenchError, match="X ends at .* after B rises"):
            energy.check_output(time, volts, steps, 1.2, cycles=2)
    else:
        energy.check_output(time, volts, steps, 1.2, cycles=2)


def test_output_that_ends_early_fails():
    steps, time, volts = ideal_output(function("th22_1"), 2, 1.2)
    with pytest.raises(energy.BenchError, match="ends at"):
        energy.check_output(time[:-2000], volts[:-2000], steps, 1.2, cycles=2)


# HAND CHECK

EPSILON_0 = 8.8542e-12
EPSILON_OX = 3.9                                         # epsroxo
TOX = {"n": 2.2404e-9, "p": 1.9704e-9}                   # toxo, and toxovo, at mos_tt
LAP = {"n": 2.9423e-8, "p": 2.5254e-8}
DLQ = {"n": -1.3721e-8 - 2e-8, "p": -9.5922e-8 - 3e-8}   # pre_layout=0
LOV = {"n": 2.9423e-8 - 9e-9, "p": 2.5254e-8 - 8.85e-9}  # pre_layout=0
WOT = {"n": -1e-8, "p": 1.5e-8}
DWQ = {"n": -1e-8, "p": 1.5e-8}
CFRW = {"n": 2e-16, "p": 1e-16}
LVARO, LVARL = {"n": 0.0, "p": 9.695e-8}, {"n": 0.0, "p": -0.03438}
WIRING_FF = 1.1043   # the six Cw on SLEEP in build/extracted/th23m_1.spice


def gate_capacitance(device: cdl.Device) -> float:
    kind, w, length = device.kind, device.w_um * 1e-6, device.l_um * 1e-6
    oxide = EPSILON_0 * EPSILON_OX / TOX[kind]
    lvar = LVARO[kind] * (1 + LVARL[kind] * 1e-6 / length)
    channel_width = w - 2 * WOT[kind] + DWQ[kind]
    channel_length = length + lvar - 2 * LAP[kind] + DLQ[kind]
    overlap = 2 * channel_width * LOV[kind] * oxide
    fringe = 2 * CFRW[kind] * (w + DWQ[kind]) / 1e-6
    return oxide * channel_width * channel_length + overlap + fringe


def test_sleep_charge_against_its_capacitance(tmp_path):
    """SLEEP of th23m_1 at the typical corner, on the schematic with pre_layout=0 and the extracted wiring.

    The gate capacitance of the four devices on SLEEP (MP6 0.5 um, MP8 0.32 um, MN5 0.3 um, MN7 0.74 um,
    all 0.13 um long) is taken from the PSP cards sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp in
    $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib, with the mos_tt factors of
    1.0 in cornerMOSlv.lib. The oxide is toxo (and toxovo) = 2.2404 nm for the NMOS and 1.9704 nm for
    the PMOS with epsroxo = 3.9, so Cox = 15.41 and 17.53 fF/um2. PSP charges the channel over
    LEcv = L + LVAR - 2 LAP + DLQ by WEcv = W - 2 WOT + DWQ (PSP103_module.include in the kit's
    verilog-a folder): 0.0374 um for the NMOS and 0.0249 um for the PMOS, far below the drawn 0.13 um.
    Each side adds the overlap WEcv x lov x Cox (lov 20.4 and 16.4 nm) and the fringe cfrw x W
    (0.2 and 0.1 fF/um).

    | Part | fF |
    |---|---|
    | NMOS channel, overlap, fringe | 0.612, 0.667, 0.408 |
    | PMOS channel, overlap, fringe | 0.344, 0.454, 0.170 |
    | Gates | 2.656 |
    | Wiring (sum of the Cw on SLEEP, grounded here) | 1.104 |
    | C | 3.760 |

    C x VDD is 4.51 fC and C x VDD^2 is 5.41 fJ. The run drew 4.08 fC (4.90 fJ), a ratio of 0.90.
    The band 0.7 to 1.4 fails at half or twice the charge. With the drawn 0.13 um as channel
    length the gates would count 5.62 fF and the ratio would be 0.51.
    """
    cell = "th23m_1"
    subckt = cdl.read(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    on_sleep = [device for device in subckt.devices if device.gate == "SLEEP"]
    assert sorted(device.name for device in on_sleep) == ["MN5", "MN7", "MP6", "MP8"]
    capacitance = WIRING_FF * 1e-15 + sum(gate_capacitance(device) for device in on_sleep)
    assert capacitance * 1e15 == pytest.approx(3.760, abs=0.001)

    th = function(cell)
    where = setting.standalone(TYPICAL, schematic(tmp_path, cell, WIRING_FF), tmp_path / "run")
    found = energy.measure_cell(th, where)
    charge = found.sleep_fj * 1e-15 / TYPICAL.vdd
    ratio = charge / (capacitance * TYPICAL.vdd)
    assert 0.7 <= ratio <= 1.4, f"SLEEP drew {charge * 1e15:.3f} fC against {capacitance * TYPICAL.vdd * 1e15:.3f} fC"
    assert found.sleep_fj == pytest.approx(charge * TYPICAL.vdd * 1e15, rel=1e-12, abs=0)


# SLEEP ENERGY OF THE LIBERTY

JUNCTIONS = {   # cjorbot (fF/um2), cjorsti and cjorgat (fF/um), vbirbot (V), pbot, from the PSP cards
    "n": (0.97636, 0.025279, 0.030, 0.70829, 0.31309),
    "p": (0.86306, 0.031915, 0.027474, 0.7686, 0.3618),
}
# diffusions on xb in build/extracted/th23m_1.spice: kind, area (um2), perimeter (um), gate width (um)
XB_DIFFUSIONS = [("n", 0.1053, 0.93, 0.54), ("n", 0.1053, 0.93, 0.54), ("n", 0.1035, 1.29, 0.30),
                 ("p", 0.1725, 1.69, 0.50)]
XB_WIRING_FF = 1.70987     # the ten Cw on xb in the same netlist
XB_SLEEP_FF = 0.27833      # Cw30, counted twice because SLEEP falls while xb rises


def junction_capacitance(kind: str, area: float, perimeter: float, width: float, volts: float) -> float:
    """Charge over swing of a reverse-biased junction taken from 0 to volts, in fF."""
    bottom, sti, gate, built_in, grading = JUNCTIONS[kind]
    zero_bias = area * bottom + (perimeter - width) * sti + width * gate
    charge = built_in / (1 - grading) * ((1 + volts / built_in) ** (1 - grading) - 1)
    return zero_bias * charge / volts


def test_sleep_internal_power_against_the_charge_of_xb():
    """SLEEP of th23m_1 in the committed typical Liberty, in NULL (!A&!B&!C) at 0.0966 ns.

    Asleep, MN5 holds xb at 0 V while MP5 keeps the header's source ns at VDD, so waking costs the
    supply the charge of xb (the other header node does not move in NULL):

    | Part | fF |
    |---|---|
    | wiring on xb, SLEEP to xb counted twice | 1.710 + 0.278 |
    | gates of MP7 and MN6, as in the SLEEP charge check | 0.375 + 1.197 |
    | junctions of MN0, MN2, MN5 and MP6 on xb, 0 to 1.2 V | 0.495 |
    | C | 4.055 |

    C x VDD^2 is 5.84 fJ. The Liberty gives 0.50 fJ on the rise and 7.76 fJ on the fall, 8.25 fJ in all,
    a ratio of 1.41. In a run of the same edge on the cell drawn with the 0.80 um header, with the
    header's drain and the output stage's source split out, the header carried 4.81 fC into xb against
    C x VDD = 4.76 fC, the output stage 0.60 fC (recharging nv and the wake glitch) and other paths
    1.28 fC; that run was not repeated on the 0.50 um header. The band 0.9 to 2.0 fails at half or
    twice the Liberty figure, and at the 1.0 fJ that an ideal SLEEP source integrates to.
    """
    cell = "th23m_1"
    subckt = cdl.read(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    on_xb = [device for device in subckt.devices if device.gate == "xb"]
    assert sorted(device.name for device in on_xb) == ["MN6", "MP7"]
    vdd = TYPICAL.vdd
    gates = sum(gate_capacitance(device) for device in on_xb) * 1e15
    junctions = sum(junction_capacitance(*diffusion, vdd) for diffusion in XB_DIFFUSIONS)
    capacitance = XB_WIRING_FF + XB_SLEEP_FF + gates + junctions
    assert capacitance == pytest.approx(4.055, abs=0.002)

    lib = liberty.read(ROOT / "views" / "lib" / "central_typ_1p20V_25C.lib")
    sleep = lib.get_group("cell", cell).get_group("pin", "SLEEP")
    null = next(group for group in sleep.get_groups("internal_power") if group.get("when").value == "!A&!B&!C")
    at = list(corners.SLEWS_NS).index(0.0966)
    total_fj = sum(null.get_group(f"{edge}_power").get_array("values")[0][at] for edge in ("rise", "fall")) * 1e3
    ratio = total_fj / (capacitance * vdd ** 2)
    assert 0.9 <= ratio <= 2.0, f"Liberty {total_fj:.3f} fJ against C x VDD^2 = {capacitance * vdd ** 2:.3f} fJ"
