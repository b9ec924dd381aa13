from pathlib import Path

import pytest

from thstudy.benches import netlist
from thstudy.benches.setting import BenchError
from thstudy.characterise import corners, logic
from thstudy.sweep import keeper

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "keeper"
TYPICAL = corners.CORNERS["typ_1p20V_25C"]

# keeper, header, header source and storage net in each extracted fixture
EXPECTED = {
    "th22m_1": ("X9", "X10", "ns", "xb"),
    "th23m_1": ("X13", "X15", "ns", "xb"),
}


def function(cell):
    return logic.load(ROOT / "cells" / cell)


def fixture_text(cell):
    return (FIXTURES / f"{cell}.spice").read_text()


def roles_of(text, cell):
    return keeper.roles(netlist.read(text, cell), function(cell))


def instance_line(text, name):
    found = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1
    return found[0]


# FINDING THE DEVICES

@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_finds_keeper_and_header(cell):
    found = roles_of(fixture_text(cell), cell)
    assert (found.keeper.name, found.header.name, found.source, found.storage) == EXPECTED[cell]
    assert found.keeper.gate == "X" and {found.keeper.drain, found.keeper.source} == {"VDD", "ns"}
    assert found.header.gate == "SLEEP"


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_netlist_without_keeper_fails(cell):
    text = keeper.without_keeper(fixture_text(cell), cell, EXPECTED[cell][0])
    with pytest.raises(BenchError, match=r"exactly one keeper .* found none"):
        roles_of(text, cell)


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_netlist_with_two_keepers_fails(cell):
    text = fixture_text(cell)
    name = EXPECTED[cell][0]
    line = instance_line(text, name)
    text = text.replace(line, f"{line}\n{line.replace(name, 'X99', 1)}")
    with pytest.raises(BenchError, match=rf"exactly one keeper .* found {name}, X99"):
        roles_of(text, cell)


def test_second_header_fails():
    text = fixture_text("th22m_1")
    line = instance_line(text, "X10")
    text = text.replace(line, f"{line}\n{line.replace('X10', 'X99', 1)}")
    with pytest.raises(BenchError, match="exactly one header .* found X10, X99"):
        roles_of(text, "th22m_1")


def test_keeper_gated_by_the_storage_net_is_no_keeper():
    text = fixture_text("th22m_1")
    line = instance_line(text, "X9")
    text = text.replace(line, line.replace("ns X VDD", "ns xb VDD", 1))
    with pytest.raises(BenchError, match="found none"):
        roles_of(text, "th22m_1")


def test_garbled_netlist_fails(tmp_path):
    text = fixture_text("th22m_1").replace(instance_line(fixture_text("th22m_1"), "X9"), "X9 ns X VDD")
    path = tmp_path / "th22m_1.spice"
    path.write_text(text)
    with pytest.raises(BenchError, match="cannot read 'X9 ns X VDD'"):
        keeper.read(path, function("th22m_1"))


# REMOVING THE KEEPER

@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_removing_the_keeper_drops_exactly_its_line(cell):
    text = fixture_text(cell)
    name = EXPECTED[cell][0]
    before, after = text.splitlines(), keeper.without_keeper(text, cell, name).splitlines()
    assert len(after) == len(before) - 1
    assert [line for line in before if line not in after] == [instance_line(text, name)]


def test_removing_a_continued_instance_drops_its_continuation():
    other = "X2 a X VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
    text = f".subckt cell X VDD\nX1 ns X VDD VDD sg13_lv_pmos\n+ w=0.4u l=0.13u\n{other}.ends\n"
    assert keeper.without_keeper(text, "cell", "X1") == f".subckt cell X VDD\n{other}.ends\n"


def test_removing_an_absent_keeper_fails():
    with pytest.raises(BenchError, match="0 instance lines named X77"):
        keeper.without_keeper(fixture_text("th22m_1"), "th22m_1", "X77")


# NGSPICE RUN

def test_ns_asleep_in_data_sits_lower_without_keeper(tmp_path):
    """One operating point each way at typ_1p20V_25C, under a second in all.

    The keeper holds ns at VDD. Without it, ns rests where the off pull-up and the off header
    leak equally, 28 mV below VDD on th22m_1.
    """
    cell = "th22m_1"
    th = function(cell)
    path = FIXTURES / f"{cell}.spice"
    text, read, found = keeper.read(path, th)
    removed = tmp_path / "without.spice"
    removed.write_text(keeper.without_keeper(text, cell, found.keeper.name))

    with_keeper = keeper.asleep(keeper.case("with", TYPICAL, path, read, found, tmp_path / "with"), th, 1,
                                tmp_path / "with")
    without = keeper.asleep(keeper.case("without", TYPICAL, removed, read, found, tmp_path / "without"), th, 1,
                            tmp_path / "without")
    assert with_keeper.ns_volts == pytest.approx(TYPICAL.vdd, abs=1e-3)
    assert without.ns_volts < with_keeper.ns_volts - 0.01
    assert 0 < without.supply_pa < with_keeper.supply_pa
