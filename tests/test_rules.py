"""Tests of the SG13G2 rule table"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from reaxt import rules

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases" / "rules"
COMMITTED = REPOSITORY / "rules" / "sg13g2_layout_rules.csv"


def run_generator(arguments, environment):
    return subprocess.run(
        [sys.executable, "-m", "reaxt.rules", *arguments],
        cwd=REPOSITORY,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )


def kit_document():
    kit = os.environ.get("PDK_ROOT", "")
    assert kit, "PDK_ROOT is not set, so the rule table cannot be regenerated"
    document = pathlib.Path(kit) / rules.KIT_DOCUMENT
    assert document.is_file(), f"layout rules document not found: {document}"
    return document


def assert_plain_failure(result, *words):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0]


def line_of(path, text):
    lines = path.read_text(encoding="utf-8").splitlines()
    matches = [number for number, line in enumerate(lines, start=1) if line.strip() == text]
    assert len(matches) == 1
    return matches[0]


# Generator against the kit

def test_regenerated_table_equals_committed(tmp_path):
    assert shutil.which("pdftotext"), "pdftotext not found on PATH"
    document = kit_document()
    out = tmp_path / "rules.csv"
    result = run_generator(["--pdf", str(document), "--out", str(out)], os.environ.copy())
    assert result.returncode == 0, result.stderr
    assert out.read_bytes() == COMMITTED.read_bytes()


def test_missing_document_fails(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    missing = tmp_path / "nokit" / "layout_rules.pdf"
    result = run_generator(["--pdf", str(missing), "--out", str(tmp_path / "rules.csv")], environment)
    assert_plain_failure(result, "not found", str(missing))
    assert not (tmp_path / "rules.csv").exists()


def test_missing_pdk_root_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_generator(["--out", str(tmp_path / "rules.csv")], environment)
    assert_plain_failure(result, "PDK_ROOT")


def test_missing_pdftotext_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), PDK_ROOT=str(tmp_path))
    result = run_generator(["--out", str(tmp_path / "rules.csv")], environment)
    assert_plain_failure(result, "pdftotext")


# Parser on document excerpts

def test_excerpt_parses():
    revision, rows = rules.parse((CASES / "excerpt_good.txt").read_text(encoding="utf-8"))
    assert revision == "Rev. 0.4"
    table = [(row.name, row.section, row.scope, row.value, row.unit, row.bound) for row in rows]
    assert table == [
        ("GFil.g", "5.9", "", "15.00", "percent", "min"),
        ("GFil.i", "5.9", "", "400 x 400", "um2", "max"),
        ("Cnt.a", "5.14", "", "0.16", "um", "minmax"),
        ("Cnt.b1", "5.14", "", "0.20", "um", "min"),
        ("Cnt.c", "5.14", "", "0.07", "um", "min"),
        ("Cnt.g", "5.14", "", "", "", ""),
        ("M1.b", "5.16", "", "0.18", "um", "min"),
        ("M1.d", "5.16", "", "0.09", "um2", "min"),
        ("M1.j", "5.16", "", "35.0", "percent", "min"),
        ("Ant.a", "7.1", "", "200.00", "", "max"),
        ("LU.a", "7.2.2", "", "20.00", "um", "max"),
        ("Pin.e", "7.4", "", "0.00", "um", "min"),
        ("Cnt.c", "8.1.2", "DigiBnd", "0.05", "um", "min"),
    ]
    assert rows[3].description == (
        "Min. Cont space in a contact array of more than 4 rows and more then 4 columns (Note 1)"
    )


@pytest.mark.parametrize(
    "case, text",
    [
        ("excerpt_broken_value.txt", "M1.b              Min. Metal1 space or notch                                                       0.l8"),
        ("excerpt_lost_value.txt", "M1.b              Min. Metal1 space or notch"),
        ("excerpt_single_space.txt", "M1.b Min. Metal1 space or notch                                                       0.18"),
        ("excerpt_headless_rows.txt", "M1.b              Min. Metal1 space or notch                                                       0.18"),
    ],
)
def test_garbled_rule_line_names_the_line(case, text):
    path = CASES / case
    number = line_of(path, text)
    with pytest.raises(rules.ParseError, match=rf"line {number}: .*M1\.b"):
        rules.parse(path.read_text(encoding="utf-8"))


def test_table_heading_without_rows_fails():
    path = CASES / "excerpt_empty_table.txt"
    number = line_of(path, "Rule              Description                                                                  Value")
    with pytest.raises(rules.ParseError, match=rf"line {number}: rule table heading without rows"):
        rules.parse(path.read_text(encoding="utf-8"))


def test_duplicated_rule_fails():
    with pytest.raises(rules.ParseError, match=r"rule M1\.b appears twice"):
        rules.parse((CASES / "excerpt_duplicate_rule.txt").read_text(encoding="utf-8"))


# Reader

@pytest.mark.parametrize(
    "name, scope, value, bound",
    [
        ("M1.b", "", 0.18, "min"),
        ("Cnt.a", "", 0.16, "minmax"),
        ("Gat.a", "", 0.13, "min"),
        ("Cnt.c", "", 0.07, "min"),
        ("Cnt.c", "DigiBnd", 0.05, "min"),
        ("LU.a", "", 20.00, "max"),
    ],
)
def test_spot_values(name, scope, value, bound):
    table = rules.load()
    assert table.um(name, scope) == value
    assert table.row(name, scope).bound == bound


def test_nanometres_and_sections():
    table = rules.load()
    assert table.nm("Mn.c") == 5
    assert table.nm("Cnt.a") == 160
    assert table.row("Cnt.c", "DigiBnd").section == "8.1.2"
    assert table.row("NW.c1", "DigiBnd").section == "8.1.1"
    assert table.names().count("Cnt.c") == 1


def test_unknown_rule_fails():
    table = rules.load()
    with pytest.raises(rules.UnknownRule, match="unknown rule M1.zz"):
        table.um("M1.zz")
    with pytest.raises(rules.UnknownRule, match=r"unknown rule M1\.b \(DigiBnd\)"):
        table.row("M1.b", "DigiBnd")


def test_rule_without_value_raises_missing_value():
    table = rules.load()
    with pytest.raises(rules.MissingValue, match="Cnt.g states no value"):
        table.um("Cnt.g")
    with pytest.raises(rules.MissingValue):
        table.nm("Cnt.g")


def test_length_of_area_rule_fails():
    with pytest.raises(rules.RuleError, match="M1.d is in um2, not um"):
        rules.load().um("M1.d")


def test_small_table_loads():
    table = rules.load(CASES / "table_good.csv")
    assert table.names() == ["M1.a", "M1.b", "Cnt.g"]
    assert table.nm("M1.b") == 180


@pytest.mark.parametrize(
    "case, message",
    [
        ("table_missing_column.csv", "line 2: columns are"),
        ("table_short_row.csv", "line 4: 6 columns, expected 7"),
        ("table_bad_value.csv", "line 4: rule M1.b has value '0.l8', not a number"),
        ("table_bad_bound.csv", "line 4: rule M1.b has unknown bound 'least'"),
        ("table_bad_unit.csv", "line 4: rule M1.b has unknown unit 'mil'"),
        ("table_no_comment.csv", "line 1: the generator comment line is missing"),
        ("table_duplicate.csv", "rule M1.b appears twice"),
        ("table_absent.csv", "cannot read rule table"),
    ],
)
def test_garbled_table_fails_to_load(case, message):
    with pytest.raises(rules.ParseError, match=re.escape(message)):
        rules.load(CASES / case)
