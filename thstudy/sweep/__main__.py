import argparse
import hashlib
import json
import subprocess
import sys
import time
from pathlib import Path

from thstudy import cdl, lef
from thstudy.benches import netlist as netlists
from thstudy.benches.setting import BenchError
from thstudy.characterise import corners, liberty, logic, run
from thstudy.characterise import measure as waves
from thstudy.layout import build, plan as plans, search
from thstudy.layout.router import RouteError
from thstudy.sweep import choice, keeper, measure, points, report
from thstudy.sweep.points import Point

ROOT = Path(__file__).resolve().parents[2]
SWEEP = ROOT / "build" / "sweep"
CONFIG = SWEEP / "sweep.toml"
DOCS = ROOT / "docs" / "sweep"

HEADER_POINTS = [Point("th23m_1", None)] + \
    [Point("th23m_1", "width", value) for value in (0.5, 0.8, 1.2, 1.6)] + \
    [Point("th23m_1", "length", value) for value in (0.25, 0.5)] + \
    [Point("th23m_1", "stack", 2), Point("th23m_1", "oxide", 0.4)]

# the order search's settings for a point whose committed plan does not close
SEARCH = dict(seed=1, tries=3000, limit=60, metal2_options=(False,), method="columns", retries=2)


# SCHEMATIC AND LAYOUT

def folder_of(point: Point) -> Path:
    return SWEEP / "cells" / point.name


def write_point(point: Point) -> None:
    function = logic.load(ROOT / "cells" / point.base)
    source = ROOT / "cells" / point.base / f"{point.base}.cdl"
    text = points.schematic(source.read_text(), point, function.sleep, function.output,
                            str(source.relative_to(ROOT)))
    folder = folder_of(point)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{point.name}.cdl").write_text(text)

    committed = points.cdl_from_text(source.read_text(), point.base, str(source))
    old = points.header(committed, function.sleep, function.output)
    new = points.replacement(point, old, points.widest_pmos_um())
    plan = ROOT / "cells" / point.base / f"{point.base}.plan.toml"
    (folder / f"{point.name}.plan.toml").write_text(points.derived_plan(plan.read_text(), point, old, new))


def draw(point: Point, progress=print) -> str:
    """Draws the point from its derived plan, or from a searched one when that does not close."""
    folder = folder_of(point)
    gds = SWEEP / "gds" / f"{point.name}.gds"
    try:
        build.build(folder / f"{point.name}.plan.toml", gds)
        how = "committed order"
    except (build.LayoutError, RouteError) as error:
        progress(f"sweep: {point.name} does not close in the committed order ({error}), searching")
        found = search.search(point.name, folder, **SEARCH)
        closed = [text for text, width, _ in found if width is not None]
        if not closed:
            raise points.PointError(f"{point.name}: no order closed in {len(found)} attempts")
        (folder / f"{point.name}.plan.toml").write_text(closed[0])
        build.build(folder / f"{point.name}.plan.toml", gds)
        how = "searched order"
    out = SWEEP / "lef" / f"{point.name}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    if lef.main([str(gds), point.name, str(folder / f"{point.name}.cdl"), str(out)]) != 0:
        raise points.PointError(f"{point.name}: the LEF could not be written")
    return how


# SIGN-OFF CHECKS

def write_config(names: list[str]) -> None:
    lines = [
        "# written by python3 -m thstudy.sweep: the drawn points of the header sweep",
        'include = "signoff/central.limits.toml"',
        'name = "sweep"',
        "",
        "[library]",
        f"cells = [{', '.join(json.dumps(name) for name in names)}]",
        'layout = "build/sweep/gds/{cell}.gds"',
        'schematic = "build/sweep/cells/{cell}/{cell}.cdl"',
        'lef = ["build/sweep/lef/{cell}.lef"]',
        "",
    ]
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines))


def signoff(*arguments: str, allowed=(0,)) -> None:
    result = subprocess.run(["signoff", *arguments], cwd=ROOT, capture_output=True, text=True)
    (SWEEP / "logs").mkdir(parents=True, exist_ok=True)
    (SWEEP / "logs" / f"signoff_{arguments[0]}.txt").write_text(result.stdout + result.stderr)
    if result.returncode not in allowed:
        raise points.PointError(f"signoff {' '.join(arguments)} exited with {result.returncode}:\n{result.stdout[-2000:]}")


def check_points(names: list[str]) -> dict:
    """Verdict of drc and lvs for every drawn point, from signoff's report."""
    write_config(names)
    out = SWEEP / "signoff"
    # a point that fails drc or lvs makes the run exit 1, and the report names it
    signoff("run", str(CONFIG.relative_to(ROOT)), "--only", "drc,lvs", "--out", str(out.relative_to(ROOT)),
            allowed=(0, 1))
    return report.verdicts(out / "report.json", names)


def extract(names: list[str]) -> None:
    if names:
        signoff("extract", str(CONFIG.relative_to(ROOT)), *names, "--to", "build/sweep/extracted",
                "--out", "build/sweep/extract")


# TARGETS

def drawn_target(point: Point) -> measure.Target:
    path = (ROOT / "build" / "extracted" if point.knob is None else SWEEP / "extracted") / f"{point.name}.spice"
    if not path.is_file():
        raise points.PointError(f"{path}: no extracted netlist")
    files = {name: measure.extracted_netlist(path, point.name, corner, SWEEP / "models" / f"{point.name}.{name}.spice")
             for name, corner in corners.CORNERS.items()}
    return measure.Target(point.name, point.base, files, True)


def schematic_target(point: Point, suffix: str = "") -> measure.Target:
    """The point's schematic, with no wiring, under a name of its own."""
    name = point.name + suffix
    source = ROOT / "cells" / point.base / f"{point.base}.cdl" if point.knob is None else \
        folder_of(point) / f"{point.name}.cdl"
    text = source.read_text().replace(f".SUBCKT {point.name} ", f".SUBCKT {name} ")
    copy = SWEEP / "schematic" / f"{name}.cdl"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)
    files = {corner: measure.schematic_netlist(copy, name, corners.CORNERS[corner],
                                               SWEEP / "schematic" / f"{name}.{corner}.spice")
             for corner in corners.CORNERS}
    return measure.Target(name, point.base, files, False)


def area_um2(point: Point) -> float:
    path = ROOT / "views" / "lef" / f"{point.name}.lef" if point.knob is None else SWEEP / "lef" / f"{point.name}.lef"
    return liberty.lef_area(path)


# ONE SWEEP

def sweep_points(selected: list[Point], progress=print) -> dict:
    """Writes, draws, checks, extracts and measures the points; returns a record for each."""
    records, drawn, targets = {}, [], []
    for point in selected:
        if point.knob is not None:
            write_point(point)
        if point.knob is None:
            records[point.name] = {"label": point.label, "drawn": True, "drc": "pass", "lvs": "pass",
                                   "how": "signed off in signoff/central.toml"}
            continue
        start = time.time()
        try:
            how = draw(point, progress)
        except (points.PointError, build.LayoutError, plans.PlanError, RouteError) as error:
            records[point.name] = {"label": point.label, "drawn": False, "drc": "not drawn", "lvs": "not drawn",
                                   "how": str(error)}
            progress(f"sweep: {point.name} not drawn: {error}")
            continue
        records[point.name] = {"label": point.label, "drawn": True, "how": how}
        drawn.append(point)
        progress(f"sweep: {point.name} drawn ({how}) in {time.time() - start:.0f} s")

    verdicts = check_points([point.name for point in drawn]) if drawn else {}
    for point in drawn:
        records[point.name].update(verdicts[point.name])
        progress(f"sweep: {point.name} drc {verdicts[point.name]['drc']}, lvs {verdicts[point.name]['lvs']}")
    clean = [point for point in drawn if verdicts[point.name]["drc"] == verdicts[point.name]["lvs"] == "pass"]
    extract([point.name for point in clean])

    for point in selected:
        if records[point.name].get("drawn") and (point.knob is None or point in clean):
            targets.append(drawn_target(point))
            records[point.name]["area_um2"] = area_um2(point)

    # a thick-oxide point that is not clean is measured as a schematic, beside the committed schematic
    unclean = [point for point in selected if point.knob == "oxide" and point not in clean]
    for point in unclean:
        records[point.name]["drawn"] = False
        targets.append(schematic_target(point))
    if unclean:
        committed = next(point for point in selected if point.knob is None)
        targets.append(schematic_target(committed, "_sch"))
        records[committed.name + "_sch"] = {"label": "committed, schematic", "drawn": False}

    measured = measure.measure(targets, progress=progress)
    for name, record in measured.items():
        records[name].update(record)
    return records


def fingerprint(folder: Path) -> dict:
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in sorted(folder.glob("*"))}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="sweep", description="the header sweep of the sleep-gated central cells")
    parser.parse_args(argv)

    start = time.time()
    signed = fingerprint(ROOT / "build" / "extracted")
    try:
        records = sweep_points(HEADER_POINTS)
        picked = choice.choose(records)
        print(f"sweep: chosen {picked.chosen}, least standby {picked.least_standby}")
        pair = [Point("th22m_1", None)] + [point_of(name, "th22m_1") for name in
                                           dict.fromkeys((picked.chosen, picked.least_standby))]
        pair = list(dict.fromkeys(pair))
        records.update(sweep_points(pair))
        kept = keeper_figures(list(dict.fromkeys(
            [Point(base, None) for base in ("th22m_1", "th23m_1")] +
            [point_of(picked.chosen, base) for base in ("th22m_1", "th23m_1")])))
        lone = {name: keeper.lone_off_pa(corner, run.fresh_folder("sweep", "lone", name))
                for name, corner in corners.CORNERS.items()}
        report.write(records, picked, DOCS, time.time() - start, kept, lone)
    except (points.PointError, choice.ChoiceError, measure.MeasureError, BenchError, netlists.NetlistError,
            logic.LogicError, run.SimulationError, waves.MeasureError, cdl.CdlError, liberty.LibertyError,
            report.ReportError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    if fingerprint(ROOT / "build" / "extracted") != signed:
        print("sweep: build/extracted changed during the sweep", file=sys.stderr)
        return 1
    print(f"sweep: build/extracted unchanged, {len(signed)} files")
    print(f"sweep: {len(records)} points in {(time.time() - start) / 60:.1f} min")
    return 0


def keeper_figures(selected: list[Point], progress=print) -> dict:
    """ns and sleeping leakage with and without the keeper, at both corners, on extracted netlists."""
    found = {}
    for point in selected:
        target = drawn_target(point)
        function = measure.function_of(target)
        for name, corner in corners.CORNERS.items():
            folder = run.fresh_folder("sweep", "keeper", point.name, name)
            found[point.name, name] = keeper.compare(target.netlists[name], function, corner, folder, waking=True)
            run.done(folder)
        progress(f"sweep: keeper of {point.name} measured")
    return found


def point_of(name: str, base: str) -> Point:
    for point in HEADER_POINTS:
        if point.name == name:
            return Point(base, point.knob, point.value)
    raise points.PointError(f"no sweep point {name}")


if __name__ == "__main__":
    sys.exit(main())
