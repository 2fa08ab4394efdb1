"""Cell views from the layout descriptions."""

import argparse
import importlib.util
import sys
from pathlib import Path

from reaxt import kit, row, trace
from reaxt.trace import Source, TraceError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BUILD = ROOT / "build"


def names():
    return sorted(folder.name for folder in CELLS.iterdir() if (folder / "layout.py").is_file())


def description(name):
    path = CELLS / name / "layout.py"
    if not path.is_file():
        raise TraceError(f"{name} has no layout description at cells/{name}/layout.py")
    spec = importlib.util.spec_from_file_location(f"reaxt_cell_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drawing(name, table=None):
    module = description(name)
    found = module.draw(name, Source(table, module.PARAMETERS))
    row.check_sides(found)
    return found


def build(name, out=BUILD, table=None):
    found = drawing(name, table)
    found.write_gds(out / "gds" / f"{name}.gds")
    found.write_trace(out / "trace" / f"{name}.csv")
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / f"{name}.lef").write_text(lef_header() + found.lef() + "\nEND LIBRARY\n")
    return found


def trace_problems(found):
    source = found.source
    return trace.check(found.trace_rows(), found.definition_rows(), source.table, source.kit, source.parameters)


def lef_header():
    return "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m reaxt.build")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every cell with a layout description)")
    parser.add_argument("--out", type=Path, default=BUILD)
    parser.add_argument("--check-trace", action="store_true", help="fail on an edge that traces to no rule, constant or parameter")
    args = parser.parse_args(argv)
    failed = 0
    try:
        for name in args.cells or names():
            found = build(name, args.out)
            print(f"drew {name}: {found.width.um:g} x {found.height.um:g} um, {len(found.rects)} rectangles")
            if args.check_trace:
                problems = trace_problems(found)
                for problem in problems:
                    print(f"untraced: {problem}", file=sys.stderr)
                print(f"traced {name}: {len(found.trace_rows())} edges, {len(problems)} untraced")
                failed += len(problems)
    except (TraceError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
