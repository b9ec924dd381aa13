import argparse
import sys
from pathlib import Path

from thstudy import lef
from thstudy.layout import build, plan as plans, search

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="thstudy")
    commands = parser.add_subparsers(dest="command", required=True)
    gds = commands.add_parser("gds", help="draw one cell into build/gds")
    gds.add_argument("cell")
    abstract = commands.add_parser("lef", help="write the LEF abstract of one built cell into build/lef")
    abstract.add_argument("cell")
    finder = commands.add_parser("search", help="search the device order of one cell and write its plan")
    finder.add_argument("cell")
    finder.add_argument("--seed", type=int, default=1)
    finder.add_argument("--tries", type=int, default=400)
    finder.add_argument("--limit", type=int, default=None, help="orders routed at most")
    finder.add_argument("--metal2", choices=("no", "last", "only"), default="last",
                        help="Metal2 jumpers: never, after every order failed without, or at once")
    finder.add_argument("--workers", type=int, default=None)
    finder.add_argument("--retries", type=int, default=0, help="fresh negotiations after one ends in clashes")
    finder.add_argument("--out", type=Path, default=None, help="plan to write (default: the cell's own)")
    finder.add_argument("--method", choices=("align", "columns"), default="align",
                        help="rows drawn apart and aligned, or built column by column")
    args = parser.parse_args(argv)

    folder = ROOT / "cells" / args.cell
    if args.command == "gds":
        try:
            build.build(folder / f"{args.cell}.plan.toml", ROOT / "build" / "gds" / f"{args.cell}.gds")
        except (build.LayoutError, plans.PlanError) as error:
            print(f"thstudy gds: {error}", file=sys.stderr)
            return 1
        return 0

    if args.command == "lef":
        out = ROOT / "build" / "lef" / f"{args.cell}.lef"
        out.parent.mkdir(parents=True, exist_ok=True)
        return lef.main([str(ROOT / "build" / "gds" / f"{args.cell}.gds"), args.cell,
                         str(folder / f"{args.cell}.cdl"), str(out)])

    def progress(text, width, error):
        rows = " / ".join(text.splitlines()[2:])
        print(f"{'closed ' + str(width) if width else 'open'}: {rows}  {error}", flush=True)

    options = {"no": (False,), "last": (False, True), "only": (True,)}[args.metal2]
    results = search.search(args.cell, folder, args.seed, args.tries, limit=args.limit, progress=progress,
                            metal2_options=options, workers=args.workers, method=args.method,
                            retries=args.retries)
    closed = [text for text, width, _ in results if width is not None]
    if not closed:
        print(f"thstudy search: no order of {args.cell} closed in {len(results)} attempts", file=sys.stderr)
        return 1
    (args.out or folder / f"{args.cell}.plan.toml").write_text(closed[0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
