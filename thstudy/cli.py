import argparse
import sys
from pathlib import Path

import klayout.db as db

from thstudy import lef, template
from thstudy.characterise import characterise, corners, liberty, logic, measure, run, verilog
from thstudy.layout import build, plan as plans, search

ROOT = Path(__file__).resolve().parent.parent


def drawn_summary(layout) -> str:
    """Sites, area and the Metal2 that a cell takes from the block's router."""
    row = template.load()
    top = layout.top_cell()
    width = db.Region(top.begin_shapes_rec(layout.layer(*row.layers["prBoundary"]))).bbox().width() * layout.dbu
    sites = round(width / row.site.width_um)
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*row.layers["Metal2"]))).merged().area()
    return (f"{top.name}: {sites} sites, {sites * row.site.width_um * row.site.height_um:.2f} um2, "
            f"Metal2 {metal2 * layout.dbu ** 2:.4f} um2")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="thstudy")
    commands = parser.add_subparsers(dest="command", required=True)
    gds = commands.add_parser("gds", help="draw one cell into build/gds")
    gds.add_argument("cell")
    abstract = commands.add_parser("lef", help="write the LEF abstract of one built cell into build/lef")
    abstract.add_argument("cell")
    abstract.add_argument("--out", type=Path, default=None, help="LEF to write (default: build/lef/CELL.lef)")
    finder = commands.add_parser("search", help="search the device order of one cell and write its plan")
    finder.add_argument("cell")
    finder.add_argument("--seed", type=int, default=1)
    finder.add_argument("--tries", type=int, default=400)
    finder.add_argument("--limit", type=int, default=None, help="orders routed at most")
    finder.add_argument("--metal2", choices=("no", "last", "only"), default="last",
                        help="Metal2 jumpers: never, after every order failed without, or at once")
    finder.add_argument("--workers", type=int, default=None,
                        help="plans routed at once (default: the cores this process may use, less one)")
    finder.add_argument("--retries", type=int, default=0, help="fresh negotiations after one ends in clashes")
    finder.add_argument("--pins", choices=plans.PIN_STYLES, default="via",
                        help="with clear, Metal2 jumpers keep clear of where a block router lands on each pin")
    finder.add_argument("--exchange", nargs=2, metavar=("PIN", "PIN"), default=None,
                        help="keep only orders that also close with the gates of two inputs exchanged")
    finder.add_argument("--out", type=Path, default=None, help="plan to write (default: the cell's own)")
    finder.add_argument("--method", choices=("align", "columns", "paired"), default="align",
                        help="rows drawn apart and aligned, built column by column, or paired gate by gate")
    measuring = commands.add_parser("characterise", help="simulate extracted cells into build/characterise")
    measuring.add_argument("cells", nargs="+")
    measuring.add_argument("--corner", action="append", choices=sorted(corners.CORNERS),
                           help="a corner (default: every corner)")
    measuring.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: nproc)")
    library = commands.add_parser("liberty", help="write the Liberty of one corner into build/lib")
    library.add_argument("corner", choices=sorted(corners.CORNERS))
    library.add_argument("cells", nargs="+")
    library.add_argument("--name", default="thstudy", help="library name: build/lib/NAME_CORNER.lib")
    model = commands.add_parser("verilog", help="write the Verilog model of one cell into build/verilog")
    model.add_argument("cell")
    args = parser.parse_args(argv)

    if args.command == "characterise":
        return characterise_cells(args.cells, args.corner or list(corners.CORNERS), args.workers)
    if args.command == "liberty":
        return write_liberty(args.name, args.corner, args.cells)
    if args.command == "verilog":
        return write_verilog(args.cell)

    folder = ROOT / "cells" / args.cell
    if args.command == "gds":
        try:
            layout = build.build(folder / f"{args.cell}.plan.toml", ROOT / "build" / "gds" / f"{args.cell}.gds")
        except (build.LayoutError, plans.PlanError) as error:
            print(f"thstudy gds: {error}", file=sys.stderr)
            return 1
        print(drawn_summary(layout))
        return 0

    if args.command == "lef":
        out = args.out or ROOT / "build" / "lef" / f"{args.cell}.lef"
        out.parent.mkdir(parents=True, exist_ok=True)
        return lef.main([str(ROOT / "build" / "gds" / f"{args.cell}.gds"), args.cell,
                         str(folder / f"{args.cell}.cdl"), str(out)])

    def progress(text, width, error):
        rows = " / ".join(text.splitlines()[2:])
        print(f"{'closed ' + str(width) if width else 'open'}: {rows}  {error}", flush=True)

    options = {"no": (False,), "last": (False, True), "only": (True,)}[args.metal2]
    results = search.search(args.cell, folder, args.seed, args.tries, limit=args.limit, progress=progress,
                            metal2_options=options, workers=args.workers, method=args.method,
                            retries=args.retries, exchange=args.exchange, pins=args.pins)
    closed = [text for text, width, _ in results if width is not None]
    if not closed:
        print(f"thstudy search: no order of {args.cell} closed in {len(results)} attempts", file=sys.stderr)
        return 1
    (args.out or folder / f"{args.cell}.plan.toml").write_text(closed[0])
    return 0


CHARACTERISED = ROOT / "build" / "characterise"
TYPICAL = "typ_1p20V_25C"


def characterise_cells(cells: list[str], corner_names: list[str], workers: int | None) -> int:
    jobs = []
    try:
        for cell in cells:
            netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
            if not netlist.is_file():
                raise FileNotFoundError(f"{netlist}: no extracted netlist (signoff extract signoff/central.toml {cell})")
            function = logic.load(ROOT / "cells" / cell)
            jobs += [characterise.Job(function, corners.CORNERS[name], netlist) for name in corner_names]
        results = characterise.characterise(jobs, workers)
    except (FileNotFoundError, logic.LogicError, run.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"thstudy characterise: {error}", file=sys.stderr)
        return 1
    for (cell, corner), result in results.items():
        characterise.write(result, CHARACTERISED / corner / f"{cell}.json")
    run.prune()
    print(f"thstudy characterise: {len(jobs)} cell corners, runs in {run.runs_root()}")
    return 0


def write_liberty(name: str, corner: str, cells: list[str]) -> int:
    try:
        entries = []
        for cell in cells:
            limit = liberty.max_capacitance([liberty.results(CHARACTERISED / liberty.LIMIT_CORNER, cell)])
            entries.append((logic.load(ROOT / "cells" / cell), liberty.results(CHARACTERISED / corner, cell),
                            liberty.lef_area(ROOT / "build" / "lef" / f"{cell}.lef"), limit))
        lib = liberty.library(name, corner, entries)
        liberty.write(lib, ROOT / "build" / "lib" / f"{name}_{corner}.lib",
                      f"python3 -m thstudy.cli liberty {corner} {' '.join(cells)} --name {name}")
    except (logic.LogicError, liberty.LibertyError) as error:
        print(f"thstudy liberty: {error}", file=sys.stderr)
        return 1
    return 0


def write_verilog(cell: str) -> int:
    try:
        function = logic.load(ROOT / "cells" / cell)
        lib = liberty.read(ROOT / "build" / "lib" / f"thstudy_{TYPICAL}.lib")
        text = verilog.module(function, verilog.delays(lib, function), f"python3 -m thstudy.cli verilog {cell}", TYPICAL)
        verilog.write(text, ROOT / "build" / "verilog" / f"{cell}.v")
    except (logic.LogicError, liberty.LibertyError, verilog.VerilogError) as error:
        print(f"thstudy verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
