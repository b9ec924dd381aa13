from pathlib import Path

import pytest

from thstudy import cdl
from thstudy.benches import netlist

ROOT = Path(__file__).resolve().parent.parent


def test_schematic_netlist_keeps_every_device_and_port():
    path = ROOT / "cells" / "th22m_1" / "th22m_1.cdl"
    text = cdl.spice(path, "th22m_1")
    read = netlist.read(text, "th22m_1")
    subckt = cdl.read(path, "th22m_1")
    assert read.ports == subckt.ports
    assert [(t.name, t.drain, t.gate, t.source, t.bulk, t.model, t.w_um, t.l_um) for t in read.transistors] == \
        [("X" + d.name, d.drain, d.gate, d.source, d.bulk, d.model, d.w_um, d.l_um) for d in subckt.devices]
    assert text.count("pre_layout=0") == len(subckt.devices)
    assert " m=" not in text


def test_schematic_netlist_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="no subcircuit nokit_1"):
        cdl.spice(ROOT / "cells" / "th22m_1" / "th22m_1.cdl", "nokit_1")
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(".SUBCKT th_1 X A VDD VSS\n*.PININFO X:O A:I VDD:B VSS:B\nR0 X A 1k\n.ENDS\n")
    with pytest.raises(cdl.CdlError, match="cannot read"):
        cdl.spice(garbled, "th_1")
