import itertools
import random
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from thstudy import cdl
from thstudy.benches import netlist, sequence
from thstudy.characterise import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sequence"
WALKS = ROOT / "tests" / "cases" / "walk"
CELLS = ("th22_1", "th23_1", "th22m_1", "th23m_1")
LENGTHS = {"th22_1": 21, "th23_1": 271, "th22m_1": 77, "th23m_1": 847}


def function(cell):
    return logic.load(ROOT / "cells" / cell)


def walk_function(cell):
    return logic.load(WALKS / "cells" / cell)


# SEQUENCE

@pytest.mark.parametrize("cell", CELLS)
def test_sequence_lengths_are_those_of_the_spec_rows(cell):
    assert len(sequence.wavefronts(function(cell))) == LENGTHS[cell]


@pytest.mark.parametrize("cell", CELLS)
def test_every_step_changes_one_pin(cell):
    steps = sequence.wavefronts(function(cell))
    for before, after in zip(steps, steps[1:]):
        changed = [name for name in after.levels if after.levels[name] != before.levels[name]]
        assert len(changed) == 1, after.label


def test_static_cell_sees_every_order_of_arrival_and_departure():
    steps = sequence.wavefronts(function("th23_1"))
    labels = [step.label for step in steps[1:]]
    cycles = [labels[i:i + 6] for i in range(len(labels) - 5)]
    for arrival in itertools.permutations("ABC"):
        for departure in itertools.permutations("ABC"):
            wanted = [f"{name} rises" for name in arrival] + [f"{name} falls" for name in departure]
            assert wanted in cycles


def test_sleep_gated_cell_changes_inputs_asleep_and_awake():
    labels = {step.label for step in sequence.wavefronts(function("th22m_1"))}
    assert {"A rises asleep", "A rises awake", "B falls asleep", "B falls awake", "wake on DATA",
            "wake on NULL"} <= labels


def test_injection_pushes_against_the_expected_level():
    th22 = function("th22_1")
    steps = sequence.wavefronts(th22)
    levels = sequence.storage_levels(th22, steps)
    # start, A rises, A falls, B rises, B falls, then A and B rise: xb falls once both are high
    assert levels[:7] == [1, 1, 1, 1, 1, 1, 0]
    pulse = sequence.injection([1, 0], 10.0)
    amps = 10e-15 / ((sequence.INJECT_NS + sequence.EDGE_NS) * 1e-9)
    assert f" {-amps:.6g}" in pulse and f" {amps:.6g}" in pulse
    assert pulse.index(f"{-amps:.6g}") < pulse.index(f" {amps:.6g}")


def test_sleep_gated_storage_is_low_asleep():
    th22m = function("th22m_1")
    steps = sequence.wavefronts(th22m)
    levels = sequence.storage_levels(th22m, steps)
    for step, level in zip(steps, levels):
        if step.levels["SLEEP"]:
            assert level == 0
        else:
            assert level == 1 - (step.levels["A"] & step.levels["B"])


@pytest.mark.parametrize("cell", CELLS)
def test_full_sequence_takes_every_reachable_step(cell):
    th = function(cell)
    sequence.check_complete(th, sequence.wavefronts(th))


# COVERING WALK

WALK_LENGTHS = {"th44_1": 169, "th44m_1": 193, "thand0_1": 105, "thxor0_1": 113, "th24comp_1": 97}


@pytest.mark.parametrize("cell", WALK_LENGTHS)
def test_four_input_walk_is_complete_and_repeatable(cell):
    th = walk_function(cell)
    steps = sequence.wavefronts(th)
    sequence.check_complete(th, steps)
    assert len(steps) == WALK_LENGTHS[cell]
    assert steps == sequence.wavefronts(th)
    for before, after in zip(steps, steps[1:]):
        changed = [name for name in after.levels if after.levels[name] != before.levels[name]]
        assert len(changed) == 1, after.label


def test_static_th44_walk_against_the_hand_count():
    """Triples of TH44 (A&B&C&D, static), counted by enumerating the input states.

    X rises only at ABCD and falls only at NULL.
    - X low: the 15 input states other than ABCD. Each is reached inside a DATA wavefront, so
      every low input may rise and every high input may fall: 15 x 4 = 60 steps.
    - X high: the 15 input states other than NULL. Only a NULL wavefront reaches them (ABCD
      leaves nothing to rise), so only the high inputs may fall: 4x1 + 6x2 + 4x3 + 1x4 = 32.
    That is 30 pairs of input state and stored X and 60 + 32 = 92 triples.

    The walk is 168 changes after the start sample, 169 samples. No walk is shorter: a cycle
    falls from a three-high state once at most, each of the 12 such falls with X high needs a
    cycle through ABCD (8 changes) and each of the 12 with X low a cycle that peaks at that
    state (6 changes), and 12 x 8 + 12 x 6 = 168.
    """
    th = walk_function("th44_1")
    steps = sequence.wavefronts(th)
    pairs = {(levels, stored) for levels, stored, _, _ in sequence.reachable_triples(th)}
    assert len(pairs) == 15 + 15
    assert len(sequence.triples_taken(th, steps)) == 60 + 32
    assert len(sequence.reachable_triples(th)) == 92
    assert len(steps) - 1 == 12 * 8 + 12 * 6


def test_sleep_gated_th44_walk_against_the_hand_count():
    """Triples of TH44 with SLEEP (A&B&C&D, sleep-gated), counted by enumerating the input states.

    X is the set function awake and low asleep, so the level of SLEEP takes the place of stored
    X: 16 input states x 2 = 32 pairs. Every input state is reached inside a DATA wavefront at
    either level of SLEEP, so every low input may rise and every high input may fall, 4 steps
    from each pair (128), and SLEEP changes once from each pair (32). That is 160 triples.

    The walk is 192 changes after the start sample, 193 samples. No walk is shorter: the 24
    falls from three-high states (12 at each level of SLEEP) need a cycle each, the 8 falls
    from ABCD need 8 of them to pass ABCD (8 changes) and the other 16 take 6 changes at least,
    and the 32 changes of SLEEP come on top: 8 x 8 + 16 x 6 + 32 = 192.
    """
    th = walk_function("th44m_1")
    steps = sequence.wavefronts(th)
    taken = sequence.triples_taken(th, steps)
    sleep = th.pins.index("SLEEP")
    assert len({(levels, stored) for levels, stored, _, _ in taken}) == 16 * 2
    assert len(taken) == 128 + 32
    assert len([triple for triple in taken if triple[2] == "SLEEP"]) == 32
    assert {triple[0][sleep] for triple in taken if triple[2] != "SLEEP"} == {0, 1}
    assert len(steps) - 1 == 8 * 8 + 16 * 6 + 32


def test_static_thxor0_walk_against_the_hand_count():
    """Triples of THxor0 (A&B | C&D, static), counted by enumerating the input states.

    The set function holds in 7 input states (4 with AB, 4 with CD, one counted twice: ABCD)
    and fails in 9, NULL among them. X falls only at NULL, so:
    - X low: the 9 false states, each reached inside a DATA wavefront, 4 steps each: 36.
    - X high: the 15 states other than NULL. The 7 true states are reached inside a DATA
      wavefront, 4 steps each (28); the 8 false ones other than NULL (A, B, C, D, AC, AD, BC,
      BD) only inside a NULL wavefront, one fall for each high input: 4 + 4 x 2 = 12.
    That is 9 + 15 = 24 pairs of input state and stored X and 36 + 28 + 12 = 76 triples.

    The walk is 112 changes after the start sample, 113 samples. No walk is shorter: a cycle
    falls from one three-high and one two-high state at most. The 4 falls from ABCD need 4
    cycles through it (8 changes), the other 8 of the 12 falls from three-high states 8 cycles
    that peak there (6 changes), and the 8 falls from AC, AD, BC and BD with X low 8 cycles that
    peak at those states (4 changes), because a cycle that has passed a true state falls with X
    high: 4 x 8 + 8 x 6 + 8 x 4 = 112. The two pairs complete independently, so the walk has
    cycles that raise one pair to completion and leave the other pair low or half-raised.
    """
    th = walk_function("thxor0_1")
    steps = sequence.wavefronts(th)
    pairs = {(levels, stored) for levels, stored, _, _ in sequence.reachable_triples(th)}
    assert len(pairs) == 9 + 15
    assert len([pair for pair in pairs if pair[1] == 0]) == 9
    assert len(sequence.reachable_triples(th)) == 36 + 28 + 12
    assert len(sequence.triples_taken(th, steps)) == 76
    assert len(steps) - 1 == 4 * 8 + 8 * 6 + 8 * 4


def test_thxor0_walk_with_one_step_removed_fails(monkeypatch, capsys):
    """A step taken out of the middle leaves two pins changing at once; taken out at the end, the
    walk misses the triple that the step took first."""
    th = walk_function("thxor0_1")
    steps = sequence.wavefronts(th)
    for k in range(1, len(steps) - 1):
        with pytest.raises(sequence.BenchError, match=f"step {k} .* is no single legal change"):
            sequence.check_complete(th, steps[:k] + steps[k + 1:])
    # the last step alone is no loss: B falls from B with X high earlier, in the cycle B C D
    sequence.check_complete(th, steps[:-1])

    # the walk cut before the last step that takes a triple for the first time misses that one
    counts = [len(sequence.triples_taken(th, steps[:k])) for k in range(1, len(steps) + 1)]
    cut = max(k for k in range(1, len(steps)) if counts[k] > counts[k - 1])
    with pytest.raises(sequence.BenchError, match="misses 1 of 76 reachable steps"):
        sequence.check_complete(th, steps[:cut])

    monkeypatch.chdir(WALKS)
    monkeypatch.setattr(sequence.setting, "from_signoff", lambda: SimpleNamespace(folder=Path(".")))
    monkeypatch.setattr(sequence, "wavefronts", lambda th: steps[:cut])
    assert sequence.main(["thxor0_1"]) == 1
    assert "misses 1 of 76" in capsys.readouterr().err


def test_walk_without_its_last_step_is_incomplete(monkeypatch, capsys):
    th = walk_function("th24comp_1")
    steps = sequence.wavefronts(th)
    assert len(sequence.triples_taken(th, steps[:-1])) == 72 - 1, "the last step is taken earlier too"

    with pytest.raises(sequence.BenchError, match="misses 1 of 72 reachable steps"):
        sequence.check_complete(th, steps[:-1])

    monkeypatch.chdir(WALKS)
    monkeypatch.setattr(sequence.setting, "from_signoff", lambda: SimpleNamespace(folder=Path(".")))
    monkeypatch.setattr(sequence, "wavefronts", lambda th: steps[:-1])
    assert sequence.main(["th24comp_1"]) == 1
    assert "misses 1 of 72" in capsys.readouterr().err


def test_walk_with_a_middle_step_removed_fails():
    th = walk_function("th44_1")
    steps = sequence.wavefronts(th)
    with pytest.raises(sequence.BenchError, match="step 40 .* is no single legal change"):
        sequence.check_complete(th, steps[:40] + steps[41:])


def test_rise_inside_a_null_wavefront_fails():
    th = walk_function("th44_1")
    low = dict.fromkeys(th.inputs, 0)
    steps = [sequence.Step(dict(low, **levels), "") for levels in
             ({}, {"A": 1}, {"A": 1, "B": 1}, {"B": 1}, {"B": 1, "C": 1})]
    with pytest.raises(sequence.BenchError, match="step 4 .* is no single legal change"):
        sequence.triples_taken(th, steps)


def test_fifth_input_is_refused(monkeypatch, capsys):
    th = walk_function("th55_1")
    with pytest.raises(sequence.BenchError, match="th55_1 has 5 inputs"):
        sequence.wavefronts(th)

    monkeypatch.chdir(WALKS)
    monkeypatch.setattr(sequence.setting, "from_signoff", lambda: SimpleNamespace(folder=Path(".")))
    assert sequence.main(["th55_1"]) == 1
    assert "4 at most" in capsys.readouterr().err


def test_set_function_on_an_absent_input_is_refused(monkeypatch, capsys):
    with pytest.raises(logic.LogicError, match="names"):
        walk_function("th44stray_1")

    monkeypatch.chdir(WALKS)
    monkeypatch.setattr(sequence.setting, "from_signoff", lambda: SimpleNamespace(folder=Path(".")))
    assert sequence.main(["th44stray_1"]) == 1
    assert "the set function names" in capsys.readouterr().err

    th = walk_function("th44_1")
    stray = logic.Function(th.cell, th.inputs, th.output, th.ports, logic.parse("A&B&C&E"))
    with pytest.raises(sequence.BenchError, match="names E, which is no input"):
        sequence.wavefronts(stray)


# STORAGE NET

def test_storage_net_is_found_by_structure():
    _, cell = netlist.read_file(CASES / "inverter_pair.spice", "hold_1")
    assert netlist.storage_net(cell, "X", ("A",)) == "xb"
    assert cell.capacitors[0] == ("xb", "VSS", pytest.approx(1.5e-15, rel=1e-9, abs=0))
    assert cell.capacitors[1][2] == pytest.approx(0.4e-15, rel=1e-9, abs=0)


def test_missing_storage_net_fails():
    _, cell = netlist.read_file(CASES / "no_storage.spice", "buffer_1")
    with pytest.raises(netlist.NetlistError, match="found none"):
        netlist.storage_net(cell, "X", ("A",))


def test_ambiguous_storage_net_fails():
    _, cell = netlist.read_file(CASES / "two_storage.spice", "nand_1")
    with pytest.raises(netlist.NetlistError, match="found p, q"):
        netlist.storage_net(cell, "X", ("A", "B"))


@pytest.mark.parametrize("name", CELLS)
def test_committed_cells_store_on_xb(name):
    subckt = cdl.read(ROOT / "cells" / name / f"{name}.cdl", name)
    cell = netlist.Cell(name, subckt.ports, subckt.devices, (), {})
    assert netlist.storage_net(cell, "X", function(name).inputs) == "xb"


def late_woken(text=None):
    text = text or (CASES / "th23m_late.spice").read_text()
    return netlist.read(text, "th23m_1")


def test_late_woken_stage_stores_on_xb():
    cell = late_woken()
    stage = {t.gate for t in cell.transistors if "X" in (t.drain, t.source)} - set(cell.ports)
    assert stage == {"xb", "sd"}
    assert netlist.storage_net(cell, "X", function("th23m_1").inputs) == "xb"


@pytest.mark.parametrize("gate", ["s1", "nb", "sdn"])
def test_stage_gate_reached_only_through_sleep_is_not_taken(gate):
    """s1 is reached by SLEEP-gated devices, nb by SLEEP and sd, sdn by s1 alone."""
    text = (CASES / "th23m_late.spice").read_text().replace("XMN8 X sd VSS", f"XMN8 X {gate} VSS")
    cell = late_woken(text)
    assert gate in {t.gate for t in cell.transistors if "X" in (t.drain, t.source)}
    assert netlist.storage_net(cell, "X", function("th23m_1").inputs) == "xb"


def test_sleep_is_no_data_input():
    text = (CASES / "th23m_late.spice").read_text().replace("XMN8 X sd VSS", "XMN8 X s1 VSS")
    with pytest.raises(netlist.NetlistError, match="found s1, xb"):
        netlist.storage_net(late_woken(text), "X", function("th23m_1").pins)


def test_late_woken_delay_on_a_data_input_is_ambiguous():
    text = (CASES / "th23m_late.spice").read_text().replace(
        "XMN11 sdn s1 VSS", "XMN12 sd A VSS VSS sg13_lv_nmos w=0.30u l=0.13u\nXMN11 sdn s1 VSS")
    with pytest.raises(netlist.NetlistError, match="found sd, xb"):
        netlist.storage_net(late_woken(text), "X", function("th23m_1").inputs)


def test_late_woken_stage_without_storage_fails():
    text = (CASES / "th23m_late.spice").read_text()
    for name in ("XMN0", "XMN2"):
        text = "\n".join(line for line in text.splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(netlist.NetlistError, match="found none"):
        netlist.storage_net(late_woken(text), "X", ("A", "B", "C"))


def test_data_input_that_is_no_port_fails():
    cell = late_woken()
    with pytest.raises(netlist.NetlistError, match="data input D is no port"):
        netlist.storage_net(cell, "X", ("A", "D"))
    with pytest.raises(netlist.NetlistError, match="no data input"):
        netlist.storage_net(cell, "X", ())


def test_unread_netlist_line_fails():
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.read_file(CASES / "garbled.spice", "hold_1")


def test_transistor_without_width_fails():
    with pytest.raises(netlist.NetlistError, match="cannot read the value"):
        netlist.read_file(CASES / "no_width.spice", "hold_1")


def test_instance_parameters_are_kept_and_a_garbled_one_fails():
    text = (ROOT / "tests" / "cases" / "leakage" / "pair.spice").read_text()
    cell = netlist.read(text, "pair_1")
    assert cell.parameters["X1"][-3:] == ("w=1.12u", "l=0.13u", "pre_layout=0")
    with pytest.raises(netlist.NetlistError, match="cannot read the parameters of X0"):
        netlist.read_file(ROOT / "tests" / "cases" / "leakage" / "pair_garbled.spice", "pair_1")


def test_extracted_sizes_are_read():
    _, cell = netlist.read_file(CASES / "inverter_pair.spice", "hold_1")
    assert (cell.transistors[3].w_um, cell.transistors[3].l_um) == pytest.approx((1.12, 0.13), rel=1e-9, abs=0)
    assert cell.transistors[3].kind == "p" and cell.transistors[4].kind == "n"


def test_missing_netlist_and_cell_fail():
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        netlist.read_file(CASES / "absent.spice", "hold_1")
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.read_file(CASES / "inverter_pair.spice", "nokit_1")


def test_storage_net_becomes_the_last_port():
    text = (CASES / "inverter_pair.spice").read_text()
    changed = netlist.with_port(text, "hold_1", "xb")
    assert ".subckt hold_1 X A VDD VSS xb" in changed
    with pytest.raises(netlist.NetlistError, match="a port already"):
        netlist.with_port(text, "hold_1", "VDD")


# LEVELS AND COMPARISON

def test_levels_just_past_each_threshold():
    vdd = 1.2
    count = 4
    times = np.array(sequence.sample_times_ns(count)) * 1e-9
    volts = np.array([0.8 * vdd + 1e-3, 0.8 * vdd - 1e-3, 0.2 * vdd + 1e-3, 0.2 * vdd - 1e-3])
    time = np.concatenate([[0.0], times, [times[-1] + 1e-9]])
    wave = np.concatenate([[volts[0]], volts, [volts[-1]]])
    assert sequence.read_levels(time, wave, count, vdd) == ["1", "x", "x", "0"]


def test_waveform_that_ends_early_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(sequence.BenchError, match="ends at"):
        sequence.read_levels(time, np.zeros(3), 2, 1.2)


def test_compare_finds_differences_either_way():
    differ, compared = sequence.compare(["0", "1", "1", "0", "x"], ["0", "0", "1", "1", "x"], 5)
    assert differ == [1, 3, 4]
    assert compared == 5


def test_sample_list_one_short_fails():
    with pytest.raises(sequence.BenchError, match="logic run gave 4 samples"):
        sequence.compare(["0"] * 5, ["0"] * 4, 5)
    with pytest.raises(sequence.BenchError, match="analog run gave 4 samples"):
        sequence.compare(["0"] * 4, ["0"] * 5, 5)


def test_garbled_logic_output_fails():
    with pytest.raises(sequence.BenchError, match="cannot read"):
        sequence.parse_samples("sample 0 1\nsample 1 1\nVCD info: dumpfile\n")
    with pytest.raises(sequence.BenchError, match="where 1 was due"):
        sequence.parse_samples("sample 0 1\nsample 2 1\n")


# LOGIC RUN

def random_walk(th, start: dict, seed: int, length: int = 200) -> list:
    """Single-pin toggles in any order, SLEEP included, beyond the monotonic wavefronts."""
    generator = random.Random(seed)
    levels = dict(start)
    steps = []
    for _ in range(length):
        name = generator.choice(list(th.pins))
        levels[name] ^= 1
        steps.append(sequence.Step(dict(levels), f"{name} toggles"))
    return steps


@pytest.mark.parametrize("cell", CELLS)
def test_udp_follows_the_cell_function(cell, tmp_path):
    th = function(cell)
    steps = sequence.wavefronts(th)
    steps += random_walk(th, steps[-1].levels, seed=7)
    digital = sequence.run_icarus(tmp_path, th, ROOT / "views" / "verilog" / f"{cell}.v", steps)
    assert digital == [str(level) for level in sequence.expected_outputs(th, steps)]


def test_garbled_udp_fails(tmp_path):
    th = function("th22_1")
    with pytest.raises(sequence.BenchError, match="iverilog failed"):
        sequence.run_icarus(tmp_path, th, CASES / "th22_1_garbled.v", sequence.wavefronts(th))


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    th = function("th22_1")
    with pytest.raises(sequence.BenchError, match="iverilog is not on PATH"):
        sequence.run_icarus(tmp_path, th, ROOT / "views" / "verilog" / "th22_1.v", sequence.wavefronts(th))


def test_missing_verilog_fails(tmp_path):
    th = function("th22_1")
    with pytest.raises(sequence.BenchError, match="no such Verilog"):
        sequence.run_icarus(tmp_path, th, tmp_path / "nokit.v", sequence.wavefronts(th))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert sequence.main(["th22_1"]) == 1
    assert "run under signoff" in capsys.readouterr().err
