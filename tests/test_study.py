"""Tests of the truth tables, error distances and pin energy"""

import subprocess
import sys

import pytest

from reaxt import spice
from reaxt.study import pin_energy, report, sequence, truth

REPOSITORY = spice.REPOSITORY
CASES = REPOSITORY / "tests" / "cases" / "study"
AXA1 = REPOSITORY / "cells" / "reaxt_axa1_1" / "reaxt_axa1_1.spice"


def run_check(netlist, corner="tt", cell="reaxt_axa1_1"):
    return subprocess.run(
        [sys.executable, "-m", "reaxt.study.truth", "check", cell, "--netlist", str(netlist),
         "--corner", corner, "--step-ns", "20"],
        cwd=REPOSITORY, capture_output=True, text=True, check=False,
    )


def rows_of(table, output):
    return [row[output] for row in table]


# Cell functions and error distances

def test_error_distance_examples():
    assert truth.error_distance(0b011, {"Cout": 1, "Sum": 0}) == 0
    assert truth.error_distance(0b011, {"Cout": 0, "Sum": 1}) == 1
    assert truth.error_distance(0b011, {"Cout": 0, "Sum": 0}) == 2
    assert truth.error_distance(0b000, {"Cout": 1, "Sum": 1}) == 3


def test_cell_tables():
    assert rows_of(truth.cell_table("reaxt_axa1_1"), "Cout") == [0, 0, 1, 0, 1, 0, 1, 1]
    assert rows_of(truth.cell_table("reaxt_axa1_1"), "Sum") == [0, 1, 0, 1, 0, 1, 0, 1]
    assert rows_of(truth.cell_table("reaxt_axa2_1"), "Sum") == [1, 1, 0, 0, 0, 0, 1, 1]
    assert rows_of(truth.cell_table("reaxt_axa3_1"), "Sum") == [0, 1, 0, 0, 0, 0, 0, 1]
    exact_carry = [0, 0, 0, 1, 0, 1, 1, 1]
    for cell in ("reaxt_fa10_1", "reaxt_axa2_1", "reaxt_axa3_1"):
        assert rows_of(truth.cell_table(cell), "Cout") == exact_carry
    assert rows_of(truth.cell_table("reaxt_fa10_1"), "Sum") == [0, 1, 1, 0, 1, 0, 0, 1]


def test_total_error_distances():
    circuits = {cell: truth.total_error_distance(truth.cell_table(cell)) for cell in truth.CELLS}
    equations = {cell: truth.total_error_distance(truth.truth_table(truth.CELLS[cell].equations))
                 for cell in truth.CELLS}
    assert circuits == {"reaxt_fa10_1": 0, "reaxt_axa1_1": 4, "reaxt_axa2_1": 4, "reaxt_axa3_1": 2}
    assert equations == {"reaxt_fa10_1": 0, "reaxt_axa1_1": 8, "reaxt_axa2_1": 4, "reaxt_axa3_1": 2}
    for cell in ("reaxt_axa1_1", "reaxt_axa2_1", "reaxt_axa3_1"):
        assert circuits[cell] == truth.CELLS[cell].paper_ted


# Table 1

def test_table1_agrees_with_the_circuits():
    table1 = truth.load_table1()
    for cell in truth.CELLS:
        assert table1[cell]["rows"] == truth.cell_table(cell)
        if table1[cell]["ed"] is not None:
            assert table1[cell]["ed"] == [truth.error_distance(v, row) for v, row in enumerate(table1[cell]["rows"])]


def test_printed_equations_differ_from_table1():
    table1 = truth.load_table1()
    axa1 = truth.truth_table(truth.axa1_equations)
    axa3 = truth.truth_table(truth.axa3_equations)
    assert truth.differing_rows(axa1, table1["reaxt_axa1_1"]["rows"], "Cout") == ["000", "001", "010"]
    assert truth.differing_rows(axa1, table1["reaxt_axa1_1"]["rows"], "Sum") == []
    assert truth.differing_rows(axa3, table1["reaxt_axa3_1"]["rows"], "Sum") == ["000", "010", "100", "110"]
    assert truth.differing_rows(axa3, table1["reaxt_axa3_1"]["rows"], "Cout") == []


@pytest.mark.parametrize(
    "case, message",
    [
        ("table1_missing_row.csv", "holds 7 rows"),
        ("table1_value_two.csv", "axa1_sum holds '2'"),
        ("table1_no_note.csv", "transcription note"),
        ("table1_absent.csv", "not found"),
    ],
)
def test_garbled_table1_fails(case, message):
    with pytest.raises(truth.TruthError, match=message):
        truth.load_table1(CASES / case)


# Walk readings as a truth table

def test_walk_table_needs_agreeing_arrivals():
    records = []
    for before, after in sequence.transitions(sequence.walk_sequence()):
        outputs = {output: {"read": [truth.cell_table("reaxt_axa2_1")[after][output]]} for output in truth.OUTPUTS}
        records.append({"from": sequence.vector_name(before), "to": sequence.vector_name(after), "outputs": outputs})
    assert truth.walk_table(records, 0) == truth.cell_table("reaxt_axa2_1")

    records[5]["outputs"]["Cout"]["read"] = [None]
    row = int(records[5]["to"], 2)
    table = truth.walk_table(records, 0)
    assert table[row]["Cout"] is None
    assert table[row]["Sum"] is not None


def test_garbled_walk_results_fail(tmp_path):
    with pytest.raises(truth.TruthError, match="not found"):
        truth.load_walk(tmp_path / "walk.json")
    path = tmp_path / "walk.json"
    path.write_text('{"command": "x", "runs": [', encoding="utf-8")
    with pytest.raises(truth.TruthError, match="garbled"):
        truth.load_walk(path)


# Truth-table check of a netlist

def test_check_passes_on_the_schematic():
    for corner in ("tt", "ss"):
        result = run_check(AXA1, corner)
        assert result.returncode == 0, result.stdout + result.stderr
        assert "64 of 64 transitions pass" in result.stdout


def test_check_fails_with_x_and_cin_swapped():
    result = run_check(CASES / "axa1_swapped_x_cin.spice")
    assert result.returncode == 1
    mismatches = [line for line in result.stdout.splitlines() if line.startswith("mismatch in row")]
    assert [line.split()[3] for line in mismatches] == ["001", "011", "100", "110"]
    assert all("Cout" in line for line in mismatches)


@pytest.mark.parametrize(
    "netlist, cell, message",
    [
        (CASES / "absent.spice", "reaxt_axa1_1", "netlist not found"),
        (AXA1, "reaxt_axa2_1", "no .subckt reaxt_axa2_1"),
        (AXA1, "nocell", "no truth table for cell nocell"),
    ],
)
def test_check_that_cannot_run_fails(netlist, cell, message):
    result = run_check(netlist, cell=cell)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]


# Pin energy

def test_pin_energy_matches_hand_calculation(tmp_path):
    run, simulated = pin_energy.simulate(tmp_path)
    hand = pin_energy.hand_values()
    assert hand["pin_rise"] == pytest.approx(3.6e-15)
    assert hand["supply_cycle"] == pytest.approx(7.2e-15)
    for key in hand:
        assert pin_energy.within(simulated[key], hand[key]), (key, simulated[key])


@pytest.mark.parametrize("expected", [7.2e-15, -3.6e-15])
def test_energy_limit(expected):
    assert pin_energy.within(expected * 1.149, expected)
    assert pin_energy.within(expected * 0.851, expected)
    assert not pin_energy.within(expected * 1.151, expected)
    assert not pin_energy.within(expected * 0.849, expected)


# Generated files

def test_generated_file_names_its_command(tmp_path):
    path = report.write(tmp_path / "table.md", "python -m reaxt.study.walk", ["# Table"])
    first = path.read_text(encoding="utf-8").splitlines()[0]
    assert first.startswith("Generated by `python -m reaxt.study.walk`")


def test_committed_study_tables_say_they_are_generated():
    documents = sorted((REPOSITORY / "doc" / "study").rglob("*.md"))
    generated = [path for path in documents if path.name != "README.md"]
    assert generated, "no generated study tables under doc/study"
    for path in generated:
        assert path.read_text(encoding="utf-8").startswith("Generated by `python -m reaxt.study."), path
