import dataclasses
from pathlib import Path

import numpy as np
import pytest

from test_energy import gate_capacitance, junction_capacitance
from thstudy import cdl
from thstudy.benches import setting
from thstudy.benches.setting import BenchError
from thstudy.characterise import corners, logic
from thstudy.sweep import delay, points
from thstudy.sweep.points import Point

ROOT = Path(__file__).resolve().parent.parent
MINIMUMS = {"sg13_lv_pmos": (0.15, 0.13), "sg13_hv_pmos": (0.30, 0.40)}
POINT = Point("th23m_1", "width", 0.5, 0.8, True)
Z1_UM = 0.34             # z1 of sg13_lv_nmos and sg13_lv_pmos: a schematic device's diffusion is W x z1
LOAD_PF = 0.00229        # the lightest input of the library, pin B of th22m_1


def late_cell(folder: Path) -> tuple[cdl.Subckt, Path]:
    text = points.schematic((ROOT / "cells" / "th23m_1" / "th23m_1.cdl").read_text(), POINT, "SLEEP", "X",
                            "cells/th23m_1/th23m_1.cdl", MINIMUMS, 1.12)
    source = folder / f"{POINT.name}.cdl"
    source.write_text(text)
    netlist = folder / f"{POINT.name}.spice"
    netlist.write_text(cdl.spice(source, POINT.name))
    return cdl.read(source, POINT.name), netlist


def node_capacitance_ff(subckt: cdl.Subckt, net: str, vdd: float) -> float:
    """Gates on the net and the junctions of the diffusions on it, as a schematic device draws them."""
    gates = sum(gate_capacitance(device) for device in subckt.devices if device.gate == net) * 1e15
    junctions = sum(junction_capacitance(device.kind, device.w_um * Z1_UM, 2 * (device.w_um + Z1_UM), device.w_um,
                                         vdd)
                    for device in subckt.devices if net in (device.drain, device.source))
    return gates + junctions


# HAND CHECK

@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_delay_element_against_its_charge_over_its_drive(tmp_path, corner):
    """The late-woken stage's in-cell delay on a wake, schematic of th23m_1_w0p50_o0p80_late.

    Each inverter's output moves its node's charge C x VDD with the on current of the stack that
    pulls it: the two 0.32 um PMOS that lift sn, and the two 0.30 um NMOS that drop sd, each stack
    with half VDD across it (delay.stack_current). C is the gates on the node (as in the SLEEP
    charge check of test_energy) and the junctions of its two diffusions, W x z1 each, 0 to VDD:

    | Corner | C sn, sd (fF) | I PMOS, NMOS stack (uA) | C x VDD / I, sn, sd (ps) | Run, sn, sd (ps) | Run over estimate |
    |---|---|---|---|---|---|
    | typ | 1.578, 1.670 | 28.92, 54.63 | 65.5, 36.7 | 79.9, 52.2 | 1.30 |
    | slow | 1.581, 1.673 | 16.12, 28.62 | 105.9, 63.1 | 103.6, 87.3 | 1.13 |

    A step would move each node halfway in half that time. The input of each stage ramps instead
    (SLEEP at 0.0966 ns, then sn itself), so the stack reaches its full current late, and the run
    lands near the full-swing figure. The band 0.75 to 1.75 on the whole delay fails at half or twice
    the estimate.
    """
    at = corners.CORNERS[corner]
    subckt, netlist = late_cell(tmp_path)
    function = dataclasses.replace(logic.load(ROOT / "cells" / "th23m_1"), cell=POINT.name)
    found = delay.measure_delays(function, setting.standalone(at, netlist, tmp_path / "run"), ("sn", "sd"),
                                 LOAD_PF)

    lift = delay.stack_current(at, "p", 0.32, 2, tmp_path / "p")
    drop = delay.stack_current(at, "n", 0.30, 2, tmp_path / "n")
    inverted = node_capacitance_ff(subckt, "sn", at.vdd) * 1e-15 * at.vdd / lift * 1e12
    delayed = node_capacitance_ff(subckt, "sd", at.vdd) * 1e-15 * at.vdd / drop * 1e12
    ratio = found.delayed_ps / (inverted + delayed)
    assert 0.75 <= ratio <= 1.75, (f"run {found.inverted_ps:.1f} and {found.delayed_ps:.1f} ps against "
                                   f"{inverted:.1f} and {inverted + delayed:.1f} ps")
    assert found.inverted_ps < found.delayed_ps


def test_the_stack_of_two_carries_about_half_the_current_of_one(tmp_path):
    at = corners.CORNERS["typ_1p20V_25C"]
    for kind, width in (("p", 0.32), ("n", 0.30)):
        one = delay.stack_current(at, kind, width, 1, tmp_path / f"{kind}1")
        two = delay.stack_current(at, kind, width, 2, tmp_path / f"{kind}2")
        assert 0.4 < two / one < 0.65


# CROSSINGS

def test_crossings_in_both_directions():
    time = np.linspace(0, 4e-9, 401)
    sleep = np.interp(time, [1e-9, 1.2e-9], [1.2, 0.0])
    inverted = np.interp(time, [1.1e-9, 1.3e-9], [0.0, 1.2])
    delayed = np.interp(time, [1.2e-9, 1.6e-9], [1.2, 0.0])
    found = delay.delays(time, sleep, inverted, delayed, 1.2)
    assert found.inverted_ps == pytest.approx(100.0, abs=0.5)
    assert found.delayed_ps == pytest.approx(300.0, abs=0.5)


def test_a_node_that_never_moves_fails():
    time = np.linspace(0, 4e-9, 401)
    sleep = np.interp(time, [1e-9, 1.2e-9], [1.2, 0.0])
    with pytest.raises(BenchError, match="no rising crossing"):
        delay.delays(time, sleep, np.zeros_like(time), np.zeros_like(time), 1.2)


def test_an_unreadable_stack_current_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(delay.run, "ngspice", lambda folder, deck, name: (folder / "current.txt").write_text("x\n"))
    with pytest.raises(BenchError, match="cannot read the stack current"):
        delay.stack_current(corners.CORNERS["typ_1p20V_25C"], "p", 0.32, 2, tmp_path)
