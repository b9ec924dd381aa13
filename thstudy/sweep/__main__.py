import argparse
import dataclasses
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
    [Point("th23m_1", "width", value) for value in (0.32, 0.4, 0.5, 0.8, 1.2, 1.6)] + \
    [Point("th23m_1", "length", value) for value in (0.25, 0.5)] + \
    [Point("th23m_1", "stack", 2), Point("th23m_1", "oxide", 0.4)]

# output pull-up widths beside the committed 0.32 um, and the headers woken late
STAGE_WIDTHS = (0.5, 0.8)
LATE_HEADERS = (Point("th23m_1", "stack", 2), Point("th23m_1", "oxide", 0.4))


def stage_points(header: Point) -> list[Point]:
    """The output-stage sweep at the chosen header: wider pull-ups, and the stage woken late."""
    found = [Point(header.base, header.knob, header.value, width) for width in STAGE_WIDTHS]
    for late in (header,) + LATE_HEADERS:
        found += [Point(late.base, late.knob, late.value, width, True) for width in STAGE_WIDTHS]
    return list(dict.fromkeys(found))

# the order search's settings for a point whose committed plan does not close
SEARCH = dict(seed=1, tries=3000, limit=60, metal2_options=(False,), method="columns", retries=2)


# SCHEMATIC AND LAYOUT

def folder_of(point: Point) -> Path:
    return SWEEP / "cells" / point.name


def write_point(point: Point) -> dict:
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
    plan = (ROOT / "cells" / point.base / f"{point.base}.plan.toml").read_text()
    if point.knob is not None:
        plan = points.derived_plan(plan, point, old, new)
    if point.late:
        points.delay_element(points.cdl_from_text(text, point.name, str(folder)), function.sleep, function.output)
        stage = points.output_stage(committed, function.sleep, function.output)
        plan = points.late_plan(plan, point, stage, points.late_names(committed), function.sleep, function.output)
    if point.knob is None and not point.late:
        plan = points.rewritten(plan, point)
    (folder / f"{point.name}.plan.toml").write_text(plan)
    return {"header_model": new[0].model, "devices": len(points.cdl_from_text(text, point.name, "point").devices)}


# spare columns and negotiations tried in turn on a derived plan that does not close as written
SPARES = ((0, 0, 3), (2, 1, 3), (1, 2, 3), (2, 2, 3))


def with_spares(text: str, left: int, right: int, retries: int) -> str:
    values = {"left": left, "right": right, "retries": retries}
    lines = [f"{line.split('=')[0].strip()} = {values[line.split('=')[0].strip()]}"
             if line.split("=")[0].strip() in values else line for line in text.splitlines()]
    lines += [f"{key} = {value}" for key, value in values.items()
              if not any(line.split("=")[0].strip() == key for line in text.splitlines())]
    return "\n".join(lines) + "\n"


def draw(point: Point, progress=print) -> str:
    """Draws the point from its derived plan, then with other spares, then from a searched plan."""
    folder = folder_of(point)
    gds = SWEEP / "gds" / f"{point.name}.gds"
    path = folder / f"{point.name}.plan.toml"
    derived = path.read_text()
    try:
        build.build(path, gds)
        how = "committed order"
    except (build.LayoutError, RouteError) as first:
        error, how = first, None
        for left, right, retries in SPARES:
            progress(f"sweep: {point.name} does not close ({error}), trying spares {left}, {right} "
                     f"and {retries} negotiations")
            path.write_text(with_spares(derived, left, right, retries))
            try:
                build.build(path, gds)
                how = f"committed order, spares {left} and {right}, {retries} negotiations"
                break
            except (build.LayoutError, RouteError) as again:
                error = again
        if how is None:
            path.write_text(derived)
            # the order search neither knows the thick-oxide spacing nor closes a late-woken stage in time
            if point.late or point.knob == "oxide":
                raise points.PointError(f"{point.name}: the derived plan does not close ({error})") from None
            progress(f"sweep: {point.name} does not close in the committed order ({error}), searching")
            found = search.search(point.name, folder, **SEARCH)
            closed = [text for text, width, _ in found if width is not None]
            if not closed:
                raise points.PointError(f"{point.name}: no order closed in {len(found)} attempts")
            path.write_text(closed[0])
            build.build(path, gds)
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
    path = (ROOT / "build" / "extracted" if point.committed else SWEEP / "extracted") / f"{point.name}.spice"
    if not path.is_file():
        raise points.PointError(f"{path}: no extracted netlist")
    files = {name: measure.extracted_netlist(path, point.name, corner, SWEEP / "models" / f"{point.name}.{name}.spice")
             for name, corner in corners.CORNERS.items()}
    return measure.Target(point.name, point.base, files, True)


def schematic_target(point: Point, suffix: str = "") -> measure.Target:
    """The point's schematic, with no wiring, under a name of its own."""
    name = point.name + suffix
    source = ROOT / "cells" / point.base / f"{point.base}.cdl" if point.committed else \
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
    path = ROOT / "views" / "lef" / f"{point.name}.lef" if point.committed else SWEEP / "lef" / f"{point.name}.lef"
    return liberty.lef_area(path)


# ONE SWEEP

def sweep_points(selected: list[Point], progress=print) -> dict:
    """Writes, draws, checks, extracts and measures the points; returns a record for each."""
    records, drawn, targets = {}, [], []
    for point in selected:
        if point.committed:
            function = logic.load(ROOT / "cells" / point.base)
            subckt = cdl.read(ROOT / "cells" / point.base / f"{point.base}.cdl", point.base)
            records[point.name] = {"label": point.label, "drawn": True, "drc": "pass", "lvs": "pass",
                                   "how": "signed off in signoff/central.toml", "devices": len(subckt.devices),
                                   "header_model": points.header(subckt, function.sleep, function.output).model}
            continue
        written = write_point(point)
        start = time.time()
        try:
            how = draw(point, progress)
        except (points.PointError, build.LayoutError, plans.PlanError, RouteError) as error:
            records[point.name] = dict(written, label=point.label, drawn=False, drc="not drawn", lvs="not drawn",
                                       how=str(error))
            progress(f"sweep: {point.name} not drawn: {error}")
            continue
        records[point.name] = dict(written, label=point.label, drawn=True, how=how)
        drawn.append(point)
        progress(f"sweep: {point.name} drawn ({how}) in {time.time() - start:.0f} s")

    verdicts = check_points([point.name for point in drawn]) if drawn else {}
    for point in drawn:
        records[point.name].update(verdicts[point.name])
        progress(f"sweep: {point.name} drc {verdicts[point.name]['drc']}, lvs {verdicts[point.name]['lvs']}")
    clean = [point for point in drawn if verdicts[point.name]["drc"] == verdicts[point.name]["lvs"] == "pass"]
    extract([point.name for point in clean])

    for point in selected:
        if records[point.name].get("drawn") and (point.committed or point in clean):
            targets.append(drawn_target(point))
            records[point.name]["area_um2"] = area_um2(point)

    # a thick-oxide point that is not clean is measured as a schematic, beside the committed schematic
    unclean = [point for point in selected if point.knob == "oxide" and point not in clean]
    for point in unclean:
        records[point.name]["drawn"] = False
        targets.append(schematic_target(point))
    if unclean:
        committed = next(point for point in selected if point.committed)
        targets.append(schematic_target(committed, "_sch"))
        records[committed.name + "_sch"] = dict(records[committed.name], label="committed, schematic", drawn=False)

    measured = measure.measure(targets, progress=progress)
    for name, record in measured.items():
        records[name].update(record)
    return records


def fingerprint(folder: Path) -> dict:
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in sorted(folder.glob("*"))}


def thin(records: dict) -> dict:
    """The points that the choice may take: the library keeps an sg13_lv_pmos header."""
    return {name: record for name, record in records.items() if record.get("header_model") != points.THICK}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="sweep", description="the header and output-stage sweep of the "
                                                               "sleep-gated central cells")
    parser.add_argument("--points", nargs="+", help="draw and measure these points alone and print their figures")
    args = parser.parse_args(argv)

    start = time.time()
    signed = fingerprint(ROOT / "build" / "extracted")
    try:
        if args.points:
            records = sweep_points([points.parse(name) for name in args.points])
            print(json.dumps(records, indent=1))
        else:
            records = sweep_points(HEADER_POINTS)
            header = choice.choose(thin(records))
            print(f"sweep: header chosen {header.chosen}, least standby {header.least_standby}")
            stage = sweep_points(stage_points(points.parse(header.chosen)))
            final = choice.choose(thin({**records, **stage}))
            print(f"sweep: design chosen {final.chosen}, least standby {final.least_standby}")

            names = (header.chosen, header.least_standby, final.chosen, final.least_standby)
            pair = [Point("th22m_1", None)] + [dataclasses.replace(points.parse(name), base="th22m_1")
                                               for name in names]
            pair_records = sweep_points(list(dict.fromkeys(pair)))
            kept = keeper_figures(list(dict.fromkeys(
                [Point(base, None) for base in ("th22m_1", "th23m_1")] +
                [dataclasses.replace(points.parse(final.chosen), base=base) for base in ("th22m_1", "th23m_1")])))
            lone = {name: keeper.lone_off_pa(corner, run.fresh_folder("sweep", "lone", name))
                    for name, corner in corners.CORNERS.items()}
            report.write(records, header, stage, final, pair_records, DOCS, time.time() - start, kept, lone)
            records = {**records, **stage, **pair_records}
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


if __name__ == "__main__":
    sys.exit(main())
