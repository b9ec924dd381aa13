import argparse
import sys
from pathlib import Path

from thstudy.layout import build, plan as plans

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="thstudy")
    commands = parser.add_subparsers(dest="command", required=True)
    gds = commands.add_parser("gds", help="draw one cell into build/gds")
    gds.add_argument("cell")
    args = parser.parse_args(argv)

    if args.command == "gds":
        plan_path = ROOT / "cells" / args.cell / f"{args.cell}.plan.toml"
        try:
            build.build(plan_path, ROOT / "build" / "gds" / f"{args.cell}.gds")
        except (build.LayoutError, plans.PlanError) as error:
            print(f"thstudy gds: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
