import numpy as np
import pytest

from thstudy.benches import setting
from thstudy.characterise import corners

TYPICAL = corners.CORNERS["typ_1p20V_25C"]


def signoff_environment(monkeypatch, tmp_path, **changes):
    values = {"CORNER": "typ_1p20V_25C", "HEADER": str(tmp_path / "header.spice"),
              "NETLIST": str(tmp_path / "cells.spice"), "DIR": str(tmp_path / "run"), "VDD": "1.2", "TEMP": "25"}
    values.update(changes)
    for name, value in values.items():
        if value is None:
            monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
        else:
            monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_signoff_setting_is_read(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    found = setting.from_signoff()
    assert found.corner == TYPICAL
    assert found.folder.is_dir()
    assert found.vdd == 1.2


@pytest.mark.parametrize("changes, message", [
    ({"NETLIST": None}, "SIGNOFF_NETLIST not set"),
    ({"CORNER": "nokit"}, "no corner nokit"),
    ({"VDD": "1.08"}, "signoff gives 1.08 V"),
    ({"TEMP": "hot"}, "is no number"),
])
def test_bad_signoff_setting_fails(monkeypatch, tmp_path, changes, message):
    signoff_environment(monkeypatch, tmp_path, **changes)
    with pytest.raises(setting.BenchError, match=message):
        setting.from_signoff()


def test_standalone_header_holds_the_corner(tmp_path):
    found = setting.standalone(TYPICAL, tmp_path / "cells.spice", tmp_path / "run")
    text = found.header.read_text()
    assert "cornerMOSlv.lib' mos_tt" in text and ".temp 25.0" in text and ".param vdd=1.2" in text


# PEAK

def test_peak_takes_the_highest_value_either_way():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert setting.peak(time, np.array([0.0, 0.2, 0.5, 0.1, 0.0]), 0.5, 3.5) == 0.5
    assert setting.peak(time, np.array([0.0, 0.5, 0.2, 0.1, 0.0]), 0.5, 3.5) == 0.5


def test_peak_interpolates_at_the_window_ends():
    time = np.array([0.0, 1.0, 2.0])
    assert setting.peak(time, np.array([0.0, 1.0, 0.0]), 1.25, 1.75) == pytest.approx(0.75, abs=1e-12)


def test_peak_of_a_falling_node_is_its_start():
    time = np.array([0.0, 1.0, 2.0])
    assert setting.peak(time, np.array([1.2, 0.6, 0.0]), 0.0, 2.0) == 1.2


def test_peak_window_outside_the_run_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(setting.BenchError, match="outside the run"):
        setting.peak(time, np.zeros(3), 0.5, 2.5)
    with pytest.raises(setting.BenchError, match="outside the run"):
        setting.peak(time, np.zeros(3), 1.5, 1.0)
