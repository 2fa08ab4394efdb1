"""Schematic and extracted walks of the REAXT adders"""

import argparse
import dataclasses
import json
import pathlib
import sys
import time

from reaxt import spice
from reaxt.study import bench, levels, report, truth

PERIOD = 1e-6
READS = (20e-9, 1e-6)
SWING_READ = 1e-6
SHIFT_LIMIT = 0.020
RESULTS = spice.BUILD / "study"
EXTRACTED = spice.BUILD / "extracted"
DOCUMENTS = spice.REPOSITORY / "doc" / "study"
OUTPUTS = ("Sum", "Cout")
EXTRACT_COMMAND = "signoff extract signoff/reaxt.toml"


class WalkError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Source:
    """Netlists that a walk simulates, and the names of what it writes."""
    kind: str
    results: str
    folder: str


SCHEMATIC = Source("schematic", "walk.json", "walk")
EXTRACTION = Source("extracted", "walk_extracted.json", "walk_extracted")


@dataclasses.dataclass(frozen=True)
class Level:
    """One level read in both walks, with the output and transition where each found it."""
    cell: str
    corner: str
    name: str
    read_ns: int
    schematic: float
    schematic_where: str
    extracted: float
    extracted_where: str

    @property
    def change(self):
        return self.extracted - self.schematic


def netlist(cell):
    return spice.REPOSITORY / "cells" / cell / f"{cell}.spice"


def extracted_netlists(cells, folder=None):
    """Extracted netlist of every cell, or one error that names each missing one."""
    folder = pathlib.Path(folder or EXTRACTED)
    found = {cell: folder / f"{cell}.spice" for cell in cells}
    missing = [cell for cell, path in found.items() if not path.is_file()]
    if missing:
        paths = report.listing(f"{cell} ({shown(found[cell])})" for cell in missing)
        raise WalkError(f"no extracted netlist for {paths}, "
                        f"write {'it' if len(missing) == 1 else 'them'} with `{EXTRACT_COMMAND} {' '.join(missing)}`")
    return found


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


def cell_document(run, command, version, source=SCHEMATIC):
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
    if source is SCHEMATIC:
        title = f"# Walk of {run['cell']} at {run['corner']}"
        where = ""
    else:
        title = f"# Extracted walk of {run['cell']} at {run['corner']}"
        where = f" on the extracted netlist `{run['netlist']}`"
    return [
        title,
        f"Run `{command}`{where} at {run['corner_text']} with {version}, each vector held "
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


# Schematic against extraction

def load_results(path, source):
    """Saved results of one walk, with the fields that a comparison reads."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WalkError(f"no {source.kind} walk results at {shown(path)}, "
                        f"run python -m reaxt.study.walk{'' if source is SCHEMATIC else ' --extracted'} first")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
        missing = [field for field in ("netlists", "ngspice", "period_ns", "reads_ns", "limit", "runs")
                   if field not in data]
    except (json.JSONDecodeError, TypeError) as error:
        raise WalkError(f"unreadable walk results {shown(path)}: {error}") from None
    if missing:
        raise WalkError(f"walk results {shown(path)} lack {report.listing(missing)}, rerun the walk")
    if data["netlists"] != source.kind:
        raise WalkError(f"walk results {shown(path)} hold {data['netlists']} netlists, not {source.kind} ones")
    return data


def schematic_run(runs, cell, corner):
    """The one schematic run of a cell at a corner."""
    found = [run for run in runs if run["cell"] == cell and run["corner"] == corner]
    if len(found) != 1:
        raise WalkError(f"the schematic walk holds {cell} at {corner} {len(found)} times, "
                        f"rerun python -m reaxt.study.walk")
    return found[0]


def output_levels(run, kind):
    """Readings of every output after every transition, keyed by output and transition."""
    found = {}
    for record in run["transitions"]:
        for output in OUTPUTS:
            key = (output, arrow(record))
            if output not in record["outputs"]:
                raise WalkError(f"{run['cell']} at {run['corner']}: {output} {arrow(record)} "
                                f"is missing from the {kind} walk")
            if key in found:
                raise WalkError(f"{run['cell']} at {run['corner']}: {output} {arrow(record)} "
                                f"appears twice in the {kind} walk")
            found[key] = record["outputs"][output]
    return found


def swing_reduced(volts, supply, expected):
    """True when a level lies further from the rail it should reach than the valid band allows."""
    return abs(volts - expected * supply) > levels.LIMIT * supply


def compare_run(schematic, extracted, reads_ns):
    """Levels of one cell and corner that the restoring inverter depends on, from both walks."""
    cell, corner = extracted["cell"], extracted["corner"]
    label = f"{cell} at {corner}"
    if schematic["supply"] != extracted["supply"]:
        raise WalkError(f"{label}: supply {schematic['supply']} V in the schematic walk, "
                        f"{extracted['supply']} V in the extracted walk")

    # pair every output and transition
    before = output_levels(schematic, "schematic")
    after = output_levels(extracted, "extracted")
    for one, other, kind in ((before, after, "extracted"), (after, before, "schematic")):
        missing = [key for key in one if key not in other]
        if missing:
            raise WalkError(f"{label}: {' '.join(missing[0])} is missing from the {kind} walk")
    for key, reading in before.items():
        if reading["expected"] != after[key]["expected"]:
            raise WalkError(f"{label}: {' '.join(key)} should reach another level in the extracted walk")
        if len(reading["volts"]) != len(reads_ns) or len(after[key]["volts"]) != len(reads_ns):
            raise WalkError(f"{label}: {' '.join(key)} has not one level for each read time")

    # passed levels at each read
    found = []
    for read, read_ns in enumerate(reads_ns):
        for name, bit, pick in (("lowest high", 1, levels.lowest_high), ("highest low", 0, levels.highest_low)):
            old = pick(passed_levels(schematic["transitions"], read, bit))
            new = pick(passed_levels(extracted["transitions"], read, bit))
            found.append(Level(cell, corner, name, read_ns, old[0], old[1], new[0], new[1]))

    # reduced swings at the late read
    if nanoseconds(SWING_READ) not in reads_ns:
        raise WalkError(f"the walks hold no read at {read_label(SWING_READ)}")
    late = reads_ns.index(nanoseconds(SWING_READ))
    supply = extracted["supply"]
    for (output, transition), reading in before.items():
        old = reading["volts"][late]
        new = after[(output, transition)]["volts"][late]
        bit = reading["expected"]
        if swing_reduced(old, supply, bit) or swing_reduced(new, supply, bit):
            found.append(Level(cell, corner, output, reads_ns[late], old, transition, new, transition))
    return found


def compare(schematic, extracted):
    """Paired levels of every cell and corner of the extracted walk."""
    for field in ("ngspice", "period_ns", "reads_ns", "limit"):
        if schematic[field] != extracted[field]:
            raise WalkError(f"the walks differ in {field}: {schematic[field]} in the schematic walk, "
                            f"{extracted[field]} in the extracted walk")
    found = []
    try:
        for run in extracted["runs"]:
            found += compare_run(schematic_run(schematic["runs"], run["cell"], run["corner"]), run,
                                 extracted["reads_ns"])
    except (KeyError, TypeError, IndexError) as error:
        raise WalkError(f"garbled walk results, no {error}") from None
    return found


def moved(found, limit=SHIFT_LIMIT):
    """Levels that move further than the limit between the walks, in either direction."""
    return [level for level in found if abs(level.change) > limit]


def millivolts(change):
    text = f"{change * 1000:+.1f}"
    return "0.0" if text in ("+0.0", "-0.0") else text


def moved_line(level):
    read = truth.read_label(level.read_ns)
    change = f"({millivolts(level.change)} mV)"
    if level.name in OUTPUTS:
        return (f"{level.cell} at {level.corner}, {level.name} {level.schematic_where} at {read}: "
                f"{report.volts(level.schematic)} V in the schematic walk and "
                f"{report.volts(level.extracted)} V in the extracted walk {change}")
    return (f"{level.cell} at {level.corner}, {level.name} at {read}: {level.schematic_where} at "
            f"{report.volts(level.schematic)} V in the schematic walk and {level.extracted_where} at "
            f"{report.volts(level.extracted)} V in the extracted walk {change}")


def comparison_document(found, runs, command, version):
    shifted = moved(found)
    listing = "\n".join(f"- {moved_line(level)}" for level in shifted)
    blocks = [
        "# Extracted walk against the schematic walk",
        f"Run `{command}` with {version} at {corner_text(runs)}. Each adder's extracted netlist, written by "
        f"`{EXTRACT_COMMAND}` to `{shown(EXTRACTED)}/`, walks the same bench, sequence, corners and read times "
        f"as its schematic, each vector held {read_label(PERIOD)}. The levels come from the saved results of "
        f"both walks.",
        f"Each table holds the levels that the restoring inverter depends on: every output level at "
        f"{read_label(SWING_READ)} that lies further than {levels.LIMIT:.0%} of the supply from the rail it "
        f"should reach in either walk, and the lowest passed high and the highest passed low at each read time. "
        f"The change is the extracted level less the schematic level.",
        f"## Levels that move more than {SHIFT_LIMIT * 1000:g} mV",
        listing or f"No level moves more than {SHIFT_LIMIT * 1000:g} mV.",
    ]
    headers = ["Corner", "Level", "Read at", "Where (schematic)", "Schematic (V)",
               "Where (extracted)", "Extracted (V)", "Change (mV)"]
    for cell in dict.fromkeys(level.cell for level in found):
        rows = [[level.corner, level.name[0].upper() + level.name[1:], truth.read_label(level.read_ns),
                 level.schematic_where, report.volts(level.schematic),
                 level.extracted_where, report.volts(level.extracted), millivolts(level.change)]
                for level in found if level.cell == cell]
        blocks += [f"## {cell}", report.table(headers, rows)]
    return blocks


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    parser = argparse.ArgumentParser(prog="python -m reaxt.study.walk")
    parser.add_argument("--workers", type=int, default=spice.DEFAULT_WORKERS)
    parser.add_argument("--cells", nargs="+", default=list(truth.CELLS), choices=list(truth.CELLS))
    parser.add_argument("--corners", nargs="+", default=list(bench.CORNERS), choices=list(bench.CORNERS))
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--doc", default=str(DOCUMENTS))
    parser.add_argument("--extracted", action="store_true",
                        help="walk build/extracted/CELL.spice and compare it with the schematic walk")
    options = parser.parse_args(arguments)
    command = report.command_line("reaxt.study.walk", arguments)
    results = pathlib.Path(options.results)
    documents = pathlib.Path(options.doc)
    source = EXTRACTION if options.extracted else SCHEMATIC

    try:
        # netlists, and for an extraction the schematic walk to compare with
        if options.extracted:
            netlists = extracted_netlists(options.cells)
            schematic = load_results(results / SCHEMATIC.results, SCHEMATIC)
            for cell in options.cells:
                for corner in options.corners:
                    schematic_run(schematic["runs"], cell, corner)
        else:
            netlists = {cell: netlist(cell) for cell in options.cells}

        # run the walks
        print(f"walking {len(options.cells)} {source.kind} cells at {len(options.corners)} corners "
              f"on {options.workers} workers")
        start = time.monotonic()
        walks, runs = walk_all(netlists, options.corners, options.workers, results / source.folder)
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
            "netlists": source.kind,
            "ngspice": version,
            "period_ns": nanoseconds(PERIOD),
            "reads_ns": [nanoseconds(read) for read in READS],
            "limit": levels.LIMIT,
            "runs": records,
        }
        path = results / source.results
        path.write_text(json.dumps(data, indent=1) + "\n", encoding="utf-8")
        print(f"wrote {path}")

        # pair the levels of both walks
        if options.extracted:
            found = compare(schematic, data)
            print(f"paired {len(found)} levels, {len(moved(found))} move more than {SHIFT_LIMIT * 1000:g} mV")
    except (spice.SpiceError, bench.BenchError, levels.LevelError, WalkError) as error:
        print(f"walk: {error}", file=sys.stderr)
        return 2

    # tables
    for run in records:
        path = report.write(documents / source.folder / f"{run['cell']}_{run['corner']}.md", command,
                            cell_document(run, command, version, source))
        print(f"wrote {path}")
    if options.extracted:
        path = report.write(documents / "walk_extracted.md", command,
                            comparison_document(found, records, command, version))
    else:
        path = report.write(documents / "walk_summary.md", command, summary_document(records, command, version))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
