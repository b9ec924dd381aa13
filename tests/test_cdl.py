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


# PININFO

HEADER = ".SUBCKT th_1 X A VDD VSS\n"
DEVICE = "MN0 X A VSS VSS sg13_lv_nmos w=0.54u l=0.13u\n.ENDS\n"


@pytest.mark.parametrize("pininfo", [
    "*.PININFO X:O A:I VDD:B VSS:B\n",
    "*.PININFO X:O A:I\n*+ VDD:B VSS:B\n",
    "*.PININFO X:O A:I\n+ VDD:B\n+ VSS:B\n",
    "*.PININFO X:O\n*.PININFO A:I VDD:B VSS:B\n",
], ids=["one_line", "comment_continuation", "plus_continuation", "two_lines"])
def test_pininfo(tmp_path, pininfo):
    path = tmp_path / "th_1.cdl"
    path.write_text(HEADER + pininfo + DEVICE)
    subckt = cdl.read(path, "th_1")
    assert list(subckt.directions.items()) == [("X", "OUTPUT"), ("A", "INPUT"), ("VDD", "INOUT"), ("VSS", "INOUT")]
    assert [device.name for device in subckt.devices] == ["MN0"]


@pytest.mark.parametrize("pininfo, message", [
    ("", "has no \\*.PININFO line"),
    ("*.PININFO X:O A VDD:B VSS:B\n", "entry A of th_1 must end in :I, :O or :B"),
    ("*.PININFO X:O A:Q VDD:B VSS:B\n", "entry A:Q of th_1 must end"),
    ("*.PININFO X:O :I A:I VDD:B VSS:B\n", "entry :I of th_1 must end"),
    ("*.PININFO X:O A:I A:I VDD:B VSS:B\n", "lists pin A twice"),
    ("*.PININFO X:O A:I VDD:B\n", "does not list exactly its ports \\(missing VSS, extra none\\)"),
    ("*.PININFO X:O A:I B:I VDD:B VSS:B\n", "does not list exactly its ports \\(missing none, extra B\\)"),
    ("*.PININFO X:O A:I\n*+ VDD:B VSS\n", "th_1.cdl:2: \\*.PININFO entry VSS of th_1 must end"),
    ("*.PININFO X:O A:I\n* power\n*+ VDD:B VSS:B\n", "missing VDD, VSS, extra none"),
], ids=["missing", "no_letter", "bad_letter", "no_name", "twice", "short", "extra", "garbled_continuation",
        "continuation_after_comment"])
def test_pininfo_errors(tmp_path, pininfo, message):
    path = tmp_path / "th_1.cdl"
    path.write_text(HEADER + pininfo + DEVICE)
    with pytest.raises(cdl.CdlError, match=message):
        cdl.read(path, "th_1")


def test_comment_continuation_of_a_device_stays_a_comment():
    lines = cdl.joined_lines("MN0 X A VSS VSS sg13_lv_nmos\n+ w=0.54u\n*+ l=0.13u\n")
    assert lines == [(1, "MN0 X A VSS VSS sg13_lv_nmos  w=0.54u"), (3, "*+ l=0.13u")]
