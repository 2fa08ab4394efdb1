"""Schematic walk of the REAXT adders"""

import argparse
import json
import pathlib
import sys
import time

from reaxt import spice
from reaxt.study import bench, levels, report, truth

PERIOD = 1e-6
READS = (20e-9, 1e-6)
RESULTS = spice.BUILD / "study"
DOCUMENTS = spice.REPOSITORY / "doc" / "study"
OUTPUTS = ("Sum", "Cout")


def netlist(cell):
    return spice.REPOSITORY / "cells" / cell / f"{cell}.spice"


def shown(path):
    """Path relative to the repository when it lies inside it."""
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(spice.REPOSITORY))
    except ValueError:
        return str(path)


def nanoseconds(seconds):
    return round(seconds * 1e9)


def read_label(seconds):
    return truth.read_label(nanoseconds(seconds))


def arrow(record):
    return f"{record['from']} > {record['to']}"


def unsettled(records, read):
    """Transitions with an output that is not at a valid level at the read."""
    found = []
    for record in records:
        wrong = [output for output in OUTPUTS if not record["outputs"][output]["valid"][read]]
        if wrong:
            found.append(f"{arrow(record)} ({', '.join(wrong)})")
    return found


def passed_levels(records, read, bit):
    return [(record["outputs"][output]["volts"][read], f"{output} {arrow(record)}")
            for record in records for output in OUTPUTS
            if record["outputs"][output]["expected"] == bit]


def walk_all(netlists, corners, workers, root):
    walks = [bench.walk_deck(cell, path, bench.CORNERS[corner], PERIOD, READS,
                             truth.CELLS[cell].sum_on_cin)
             for cell, path in netlists.items() for corner in corners]
    jobs = [(walk.deck, f"{walk.cell}_{walk.corner.name}", root) for walk in walks]
    runs = spice.run_pool(jobs, workers)
    return walks, runs


def corner_text(runs):
    return ", ".join(bench.CORNERS[name].describe() for name in dict.fromkeys(run["corner"] for run in runs))


def cell_document(run, command, version):
    records = run["transitions"]
    headers = ["From", "To"]
    for output in OUTPUTS:
        headers += [f"{output} {read_label(read)} (V)" for read in READS]
    headers += [f"Valid at {read_label(read)}" for read in READS]
    rows = []
    for record in records:
        row = [record["from"], record["to"]]
        for output in OUTPUTS:
            row += [report.volts(value) for value in record["outputs"][output]["volts"]]
        for read in range(len(READS)):
            wrong = [output for output in OUTPUTS if not record["outputs"][output]["valid"][read]]
            row.append("yes" if not wrong else f"no ({', '.join(wrong)})")
        rows.append(row)
    sum_note = " Its Sum is the Cin net." if truth.CELLS[run["cell"]].sum_on_cin else ""
    return [
        f"# Walk of {run['cell']} at {run['corner']}",
        f"Run `{command}` at {run['corner_text']} with {version}, each vector held "
        f"{read_label(PERIOD)}.{sum_note} A transition is valid at a read time when the first load "
        f"inverter's output of every output lies within {levels.LIMIT:.0%} of the supply of the rail it must reach.",
        report.table(headers, rows),
    ]


def summary_document(runs, command, version):
    settle_rows = []
    level_rows = []
    for run in runs:
        records = run["transitions"]
        settle_rows.append([
            run["cell"], run["corner"],
            report.listing(unsettled(records, 0)),
            report.listing(unsettled(records, 1)),
        ])
        for read, seconds in enumerate(READS):
            high = levels.lowest_high(passed_levels(records, read, 1))
            low = levels.highest_low(passed_levels(records, read, 0))
            level_rows.append([run["cell"], run["corner"], read_label(seconds),
                               report.volts(high[0]), high[1], report.volts(low[0]), low[1]])
    return [
        "# Schematic walk summary",
        f"Run `{command}` with {version} at {corner_text(runs)}. Each adder walks the cyclic order-2 de Bruijn "
        f"sequence of its 8 input vectors, {len(runs[0]['transitions'])} transitions with each vector held "
        f"{read_label(PERIOD)}. A transition reaches a valid level when the first load inverter's output "
        f"of every output lies within {levels.LIMIT:.0%} of the supply of the rail it must reach.",
        "## Transitions without a valid level",
        report.table(["Cell", "Corner", f"Not valid at {read_label(READS[0])}",
                      f"Not valid at {read_label(READS[1])}"], settle_rows),
        "## Passed levels",
        "The lowest passed high is the lowest voltage of an output that should be high, over every "
        "transition and both outputs, and the highest passed low is the highest voltage of one that should be low.",
        report.table(["Cell", "Corner", "Read at", "Lowest high (V)", "Where", "Highest low (V)", "Where"],
                     level_rows),
    ]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    parser = argparse.ArgumentParser(prog="python -m reaxt.study.walk", allow_abbrev=False)
    parser.add_argument("--workers", type=int, default=spice.DEFAULT_WORKERS)
    parser.add_argument("--cells", nargs="+", default=list(truth.CELLS), choices=list(truth.CELLS))
    parser.add_argument("--corners", nargs="+", default=list(bench.CORNERS), choices=list(bench.CORNERS))
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--doc", default=str(DOCUMENTS))
    options = parser.parse_args(arguments)
    command = report.command_line("reaxt.study.walk", arguments)
    results = pathlib.Path(options.results)
    documents = pathlib.Path(options.doc)

    try:
        # run the walks
        netlists = {cell: netlist(cell) for cell in options.cells}
        print(f"walking {len(options.cells)} schematic cells at {len(options.corners)} corners "
              f"on {options.workers} workers")
        start = time.monotonic()
        walks, runs = walk_all(netlists, options.corners, options.workers, results / "walk")
        elapsed = time.monotonic() - start
        version = runs[0].version
        print(f"{len(runs)} walks took {elapsed:.0f} s, {sum(run.seconds for run in runs):.0f} core-seconds")

        # read every transition
        records = []
        for walk, run in zip(walks, runs):
            transitions = bench.read_walk(walk, run.log, truth.expected(walk.cell))
            records.append({
                "cell": walk.cell,
                "corner": walk.corner.name,
                "corner_text": walk.corner.describe(),
                "model": walk.corner.model,
                "supply": walk.corner.supply,
                "temperature": walk.corner.temperature,
                "netlist": shown(netlists[walk.cell]),
                "folder": str(run.folder),
                "transitions": transitions,
            })
            print(f"read {walk.cell} at {walk.corner.name}: "
                  f"{len(unsettled(transitions, 0))} not valid at {read_label(READS[0])}, "
                  f"{len(unsettled(transitions, 1))} not valid at {read_label(READS[1])}")

        # machine-readable results
        results.mkdir(parents=True, exist_ok=True)
        data = {
            "command": command,
            "netlists": "schematic",
            "ngspice": version,
            "period_ns": nanoseconds(PERIOD),
            "reads_ns": [nanoseconds(read) for read in READS],
            "limit": levels.LIMIT,
            "runs": records,
        }
        path = results / "walk.json"
        path.write_text(json.dumps(data, indent=1) + "\n", encoding="utf-8")
        print(f"wrote {path}")
    except (spice.SpiceError, bench.BenchError, levels.LevelError) as error:
        print(f"walk: {error}", file=sys.stderr)
        return 2

    # tables
    for run in records:
        path = report.write(documents / "walk" / f"{run['cell']}_{run['corner']}.md", command,
                            cell_document(run, command, version))
        print(f"wrote {path}")
    path = report.write(documents / "walk_summary.md", command, summary_document(records, command, version))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
