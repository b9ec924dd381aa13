import itertools
from pathlib import Path

import pytest

from thstudy import cdl
from thstudy.characterise import logic

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.parent.name for path in ROOT.glob("cells/*/*.logic.toml"))


def first_stage(subckt, output):
    """Devices of the stage that drives xb: the output stage (gated by xb or touching X) is left out."""
    return [device for device in subckt.devices
            if device.gate != "xb" and output not in (device.drain, device.source)]


def joined(devices, levels, start, goal):
    """True where a path of conducting devices joins two nets, each device on by its gate level."""
    reached, frontier = {start}, [start]
    while frontier:
        net = frontier.pop()
        for device in devices:
            on = levels.get(device.gate) == (1 if device.kind == "n" else 0)
            if not on or net not in (device.drain, device.source):
                continue
            other = device.source if net == device.drain else device.drain
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    return goal in reached


def cases(function):
    """Every pin level and stored X, with the xb that the gate must then drive."""
    for values in itertools.product((0, 1), repeat=len(function.pins)):
        levels = dict(zip(function.pins, values))
        for stored in (0, 1) if function.static else (None,):
            x = function.settled(levels, stored) if function.static else function.settled(levels, 0)
            yield levels, stored, x


# FIRST STAGE AGAINST THE SET FUNCTION

@pytest.mark.parametrize("cell", CELLS)
def test_first_stage_drives_xb_as_the_set_function_says(cell):
    folder = ROOT / "cells" / cell
    function = logic.load(folder)
    subckt = cdl.read(folder / f"{cell}.cdl", cell)
    devices = first_stage(subckt, function.output)
    wrong = []
    for levels, stored, x in cases(function):
        # X on the feedback gates is the stored value of a static cell and the settled one of a sleep-gated cell
        gates = dict(levels, **{function.output: stored if function.static else x})
        up, down = joined(devices, gates, "xb", "VDD"), joined(devices, gates, "xb", "VSS")
        if function.sleep and levels[function.sleep]:
            good = down and not up
        else:
            good = (up, down) == (not x, bool(x))
        if not good:
            wrong.append((levels, stored, up, down))
    assert not wrong, f"{cell}: xb driven wrongly in {len(wrong)} states, first {wrong[0]}"


# THE CHECK ITSELF

def test_a_missing_hold_device_is_found(tmp_path):
    folder = tmp_path / "th44_1"
    folder.mkdir()
    text = (ROOT / "cells/th44_1/th44_1.cdl").read_text()
    (folder / "th44_1.cdl").write_text(text.replace("MP8 xb X h VDD", "MP8 xb X xb VDD"))
    (folder / "th44_1.logic.toml").write_text((ROOT / "cells/th44_1/th44_1.logic.toml").read_text())
    function = logic.load(folder)
    devices = first_stage(cdl.read(folder / "th44_1.cdl", "th44_1"), "X")
    held = dict(A=1, B=0, C=0, D=0, X=0)
    assert function.settled(held, 0) == 0
    assert not joined(devices, held, "xb", "VDD")
