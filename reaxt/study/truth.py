"""Truth tables and error distances of the REAXT adders"""

import argparse
import csv
import dataclasses
import json
import pathlib
import sys
import typing

from reaxt import spice
from reaxt.study import bench, report, sequence

PAPER = "Approximate XOR/XNOR-based Adders for Inexact Computing"
TABLE1 = pathlib.Path(__file__).with_name("table1.csv")
TABLE1_NOTE = f'# Transcribed from Table 1 of "{PAPER}" by reading each row'
TABLE1_HEADER = [
    "X", "Y", "Cin",
    "accurate_cout", "accurate_sum",
    "axa1_cout", "axa1_sum", "axa1_ed",
    "axa2_cout", "axa2_sum", "axa2_ed",
    "axa3_cout", "axa3_sum", "axa3_ed",
]
WALK_RESULTS = spice.BUILD / "study" / "walk.json"
DOCUMENT = spice.REPOSITORY / "doc" / "study" / "truth_tables.md"
CHECK_ROOT = spice.BUILD / "study" / "check"
OUTPUTS = ("Cout", "Sum")


class TruthError(Exception):
    pass


def xnor(a, b):
    return 1 - (a ^ b)


# circuit functions

def accurate_circuit(x, y, cin):
    i = xnor(x, y)
    return {"Sum": xnor(i, cin), "Cout": x if i else cin}


def axa1_circuit(x, y, cin):
    i = x ^ y
    multiplexer = cin if i else 1 - x
    return {"Sum": cin, "Cout": 1 - multiplexer}


def axa2_circuit(x, y, cin):
    i = xnor(x, y)
    return {"Sum": i, "Cout": x if i else cin}


def axa3_circuit(x, y, cin):
    i = xnor(x, y)
    return {"Sum": i & cin, "Cout": x if i else cin}


# equations as printed

def accurate_equations(x, y, cin):
    return {"Sum": x ^ y ^ cin, "Cout": (x & y) | ((x ^ y) & cin)}


def axa1_equations(x, y, cin):
    return {"Sum": cin, "Cout": 1 - (((x ^ y) & cin) | ((1 - x) & y))}


def axa2_equations(x, y, cin):
    return {"Sum": 1 - (x ^ y), "Cout": ((x ^ y) & cin) | (x & y)}


def axa3_equations(x, y, cin):
    return {"Sum": 1 - ((x ^ y) & cin), "Cout": ((x ^ y) & cin) | (x & y)}


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    label: str
    column: str
    circuit: typing.Callable
    circuit_text: dict
    equations: typing.Callable
    equation_text: dict
    sum_on_cin: bool
    paper_ted: typing.Optional[int]


# The cells' functions, the pass marks of every truth-table check.
CELLS = {
    "reaxt_fa10_1": Cell(
        "reaxt_fa10_1", "accurate adder", "accurate", accurate_circuit,
        {"Sum": "XNOR(XNOR(X, Y), Cin)", "Cout": "XNOR(X, Y) ? X : Cin"},
        accurate_equations,
        {"Sum": "the full adder's sum", "Cout": "the full adder's carry"},
        False, None,
    ),
    "reaxt_axa1_1": Cell(
        "reaxt_axa1_1", "AXA1", "axa1", axa1_circuit,
        {"Sum": "Cin", "Cout": "(X xor Y) ? NOT Cin : X"},
        axa1_equations,
        {"Sum": "equation 2", "Cout": "equation 3"},
        True, 4,
    ),
    "reaxt_axa2_1": Cell(
        "reaxt_axa2_1", "AXA2", "axa2", axa2_circuit,
        {"Sum": "XNOR(X, Y)", "Cout": "XNOR(X, Y) ? X : Cin"},
        axa2_equations,
        {"Sum": "equation 4", "Cout": "equation 5"},
        False, 4,
    ),
    "reaxt_axa3_1": Cell(
        "reaxt_axa3_1", "AXA3", "axa3", axa3_circuit,
        {"Sum": "XNOR(X, Y) AND Cin", "Cout": "XNOR(X, Y) ? X : Cin"},
        axa3_equations,
        {"Sum": "equation 6", "Cout": "equation 7"},
        False, 2,
    ),
}


def truth_table(function):
    """Outputs of a function for the 8 vectors in order 000 to 111."""
    return [function(*sequence.vector_bits(vector)) for vector in range(sequence.COUNT)]


def cell_table(cell):
    return truth_table(CELLS[cell].circuit)


def expected(cell):
    table = cell_table(cell)
    return lambda vector, output: table[vector][output]


def error_distance(vector, outputs):
    exact = sum(sequence.vector_bits(vector))
    return abs(2 * outputs["Cout"] + outputs["Sum"] - exact)


def total_error_distance(table):
    return sum(error_distance(vector, row) for vector, row in enumerate(table))


def differing_rows(first, second, output):
    return [sequence.vector_name(vector) for vector in range(sequence.COUNT)
            if first[vector][output] != second[vector][output]]


# Table 1

def load_table1(path=TABLE1):
    """Rows of the transcribed Table 1 for each cell, with its printed ED column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TruthError(f"Table 1 file not found: {path}")
    lines = path.read_text(encoding="utf-8").splitlines()
    if not lines or lines[0] != TABLE1_NOTE:
        raise TruthError(f"{path} does not open with its transcription note")
    records = list(csv.reader(lines[1:]))
    if not records or records[0] != TABLE1_HEADER:
        raise TruthError(f"{path} has a wrong header")
    rows = records[1:]
    if len(rows) != sequence.COUNT:
        raise TruthError(f"{path} holds {len(rows)} rows, Table 1 has {sequence.COUNT}")

    tables = {name: {"rows": [], "ed": [] if cell.column != "accurate" else None}
              for name, cell in CELLS.items()}
    for vector, row in enumerate(rows):
        if len(row) != len(TABLE1_HEADER):
            raise TruthError(f"{path} row {vector + 1} has {len(row)} fields")
        values = dict(zip(TABLE1_HEADER, row))
        inputs = tuple(bit(values[name], name, path) for name in sequence.INPUTS)
        if inputs != sequence.vector_bits(vector):
            raise TruthError(f"{path} row {vector + 1} is {''.join(map(str, inputs))}, "
                             f"expected {sequence.vector_name(vector)}")
        for name, cell in CELLS.items():
            prefix = cell.column
            tables[name]["rows"].append({
                "Cout": bit(values[f"{prefix}_cout"], f"{prefix}_cout", path),
                "Sum": bit(values[f"{prefix}_sum"], f"{prefix}_sum", path),
            })
            if tables[name]["ed"] is not None:
                tables[name]["ed"].append(distance(values[f"{prefix}_ed"], f"{prefix}_ed", path))
    return tables


def bit(text, column, path):
    if text not in ("0", "1"):
        raise TruthError(f"{path} column {column} holds {text!r}, not 0 or 1")
    return int(text)


def distance(text, column, path):
    if text not in ("0", "1", "2", "3"):
        raise TruthError(f"{path} column {column} holds {text!r}, not an error distance")
    return int(text)


# timed walks

def walk_table(records, read):
    """Row outputs read in a walk, None where the 8 arrivals at a row disagree or are undecided."""
    arrivals = {vector: {output: set() for output in OUTPUTS} for vector in range(sequence.COUNT)}
    for record in records:
        vector = int(record["to"], 2)
        for output in OUTPUTS:
            arrivals[vector][output].add(record["outputs"][output]["read"][read])
    table = []
    for vector in range(sequence.COUNT):
        row = {}
        for output in OUTPUTS:
            values = arrivals[vector][output]
            row[output] = values.pop() if len(values) == 1 and None not in values else None
        table.append(row)
    return table


def load_walk(path=WALK_RESULTS):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TruthError(f"walk results not found: {path} (run python -m reaxt.study.walk first)")
    try:
        results = json.loads(path.read_text(encoding="utf-8"))
        runs = results["runs"]
        results["reads_ns"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TruthError(f"walk results in {path} are garbled ({error})") from None
    for run in runs:
        if len(run.get("transitions", [])) != sequence.COUNT ** 2:
            raise TruthError(f"walk results in {path} lack transitions of {run.get('cell')}")
    return results


# report

def bits(row):
    return " ".join("?" if row[output] is None else str(row[output]) for output in OUTPUTS)


def read_label(nanoseconds):
    return f"{nanoseconds / 1000:g} us" if nanoseconds >= 1000 else f"{nanoseconds:g} ns"


def cell_section(name, table1, walk):
    cell = CELLS[name]
    circuit = cell_table(name)
    equations = truth_table(cell.equations)
    printed = table1[name]
    runs = [run for run in walk["runs"] if run["cell"] == name]
    walk_columns = [(run, read) for run in runs for read in range(len(walk["reads_ns"]))]

    headers = ["X Y Cin", "Circuit Cout Sum", "ED", "Equations Cout Sum", "ED", "Table 1 Cout Sum", "ED"]
    headers += [f"Walk {run['corner']} {read_label(walk['reads_ns'][read])}" for run, read in walk_columns]
    walked = [walk_table(run["transitions"], read) for run, read in walk_columns]
    rows = []
    for vector in range(sequence.COUNT):
        printed_ed = printed["ed"][vector] if printed["ed"] is not None else "-"
        row = [" ".join(sequence.vector_name(vector)),
               bits(circuit[vector]), error_distance(vector, circuit[vector]),
               bits(equations[vector]), error_distance(vector, equations[vector]),
               bits(printed["rows"][vector]), printed_ed]
        row += [bits(table[vector]) for table in walked]
        rows.append(row)

    lines = [f"## {name} ({cell.label})",
             f"The cell implements Sum = {cell.circuit_text['Sum']} and Cout = {cell.circuit_text['Cout']}. "
             "A walk column gives the value read through the first load inverter by all 8 transitions "
             "into the row, and ? where they disagree or any of them is undecided.",
             report.table(headers, rows)]
    notes = []
    for output in OUTPUTS:
        against_equation = differing_rows(equations, printed["rows"], output)
        against_circuit = differing_rows(circuit, printed["rows"], output)
        source = cell.equation_text[output]
        if against_equation:
            notes.append(f"{output}: {source} as printed differs from Table 1 in "
                         f"{report.rows(against_equation)}.")
        if against_circuit:
            notes.append(f"{output}: the circuit differs from Table 1 in {report.rows(against_circuit)}.")
        else:
            notes.append(f"{output}: the circuit follows Table 1 in every row.")
    for (run, read), table in zip(walk_columns, walked):
        for output in OUTPUTS:
            rows_off = [sequence.vector_name(vector) for vector in range(sequence.COUNT)
                        if table[vector][output] != circuit[vector][output]]
            if rows_off:
                notes.append(f"{output}: in the walk at {run['corner']}, read at "
                             f"{read_label(walk['reads_ns'][read])}, at least one transition into "
                             f"{report.rows(rows_off)} reads the wrong value or no valid level.")
    lines.append("\n".join(f"- {note}" for note in notes))
    return "\n\n".join(lines)


def ted_section(table1, walk):
    headers = ["Cell", "Paper states", "Equations as printed", "Table 1 ED column",
               "Table 1 recomputed", "Circuit"]
    rows = []
    for name, cell in CELLS.items():
        printed = table1[name]
        rows.append([
            f"{name} ({cell.label})",
            "-" if cell.paper_ted is None else cell.paper_ted,
            total_error_distance(truth_table(cell.equations)),
            "-" if printed["ed"] is None else sum(printed["ed"]),
            total_error_distance(printed["rows"]),
            total_error_distance(cell_table(name)),
        ])
    walk_rows = []
    for run in walk["runs"]:
        for read, nanoseconds in enumerate(walk["reads_ns"]):
            table = walk_table(run["transitions"], read)
            undecided = [sequence.vector_name(v) for v in range(sequence.COUNT)
                         if None in table[v].values()]
            ted = "undecided" if undecided else total_error_distance(table)
            walk_rows.append([run["cell"], run["corner"], read_label(nanoseconds),
                              report.listing(undecided), ted])
    return "\n\n".join([
        "## Total error distances",
        "The error distance of a row is |(2 Cout + Sum) - (X + Y + Cin)|, and the total adds the 8 rows.",
        report.table(headers, rows),
        "The timed walks give these totals, undecided where a row has no single reading.",
        report.table(["Cell", "Corner", "Read at", "Undecided rows", "TED"], walk_rows),
    ])


def write_report(walk_path, document, command):
    table1 = load_table1()
    walk = load_walk(walk_path)
    header = "\n\n".join([
        "# Truth tables and total error distances",
        f"Each table compares the cell's function with the equations printed in Section III and with "
        f"Table 1 of \"{PAPER}\", and with the timed transistor-level walks. Every figure comes from "
        f"the run `{walk['command']}` with {walk['ngspice']}, at the corners named in each column.",
    ])
    blocks = [header] + [cell_section(name, table1, walk) for name in CELLS] + [ted_section(table1, walk)]
    return report.write(document, command, blocks)


# truth-table check of a netlist

def check(cell, netlist, corner_name, step_ns, root=CHECK_ROOT):
    """Walk a netlist once at the vector time and compare every transition with the cell's table."""
    if cell not in CELLS:
        raise TruthError(f"no truth table for cell {cell}")
    if corner_name not in bench.CORNERS:
        raise TruthError(f"unknown corner {corner_name}")
    if step_ns <= 0:
        raise TruthError("vector time must be positive")
    corner = bench.CORNERS[corner_name]
    period = step_ns * 1e-9
    walk = bench.walk_deck(cell, netlist, corner, period, [period], CELLS[cell].sum_on_cin)
    name = f"{cell}_{bench.check_name(pathlib.Path(netlist).stem)}_{corner.name}_{step_ns:g}ns"
    run = spice.run(walk.deck, name, root)
    records = bench.read_walk(walk, run.log, expected(cell))

    # judge each transition
    mismatches = {}
    passed = 0
    for record in records:
        wrong = [output for output in OUTPUTS if not record["outputs"][output]["valid"][0]]
        arrow = f"{record['from']} > {record['to']}"
        if not wrong:
            passed += 1
            print(f"pass {arrow}")
            continue
        details = []
        for output in wrong:
            reading = record["outputs"][output]
            value = "undecided" if reading["read"][0] is None else reading["read"][0]
            details.append(f"{output} reads {value} (at {reading['volts'][0]:.3f} V, first load at "
                           f"{reading['load'][0]:.3f} V), table says {reading['expected']}")
            mismatches.setdefault((record["to"], output), []).append(record["from"])
        print(f"FAIL {arrow}: " + ", ".join(details))

    print(f"{cell} from {netlist} at {corner.describe()}, {step_ns:g} ns, {run.version}: "
          f"{passed} of {len(records)} transitions pass")
    for (row, output), origins in sorted(mismatches.items()):
        print(f"mismatch in row {row} (X Y Cin), {output}, arriving from {report.listing(origins)}")
    return not mismatches


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    parser = argparse.ArgumentParser(prog="python -m reaxt.study.truth", allow_abbrev=False)
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check")
    checking.add_argument("cell")
    checking.add_argument("--netlist", required=True)
    checking.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    checking.add_argument("--step-ns", type=float, default=20.0)
    reporting = commands.add_parser("report")
    reporting.add_argument("--walk", default=str(WALK_RESULTS))
    reporting.add_argument("--out", default=str(DOCUMENT))
    options = parser.parse_args(arguments)

    try:
        if options.command == "check":
            return 0 if check(options.cell, options.netlist, options.corner, options.step_ns) else 1
        path = write_report(options.walk, options.out, report.command_line("reaxt.study.truth", arguments))
        print(f"wrote {path}")
        return 0
    except (TruthError, bench.BenchError, spice.SpiceError) as error:
        print(f"truth: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
