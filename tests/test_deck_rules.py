"""Tests of the rule table against the kit's DRC deck"""

import os
import pathlib
import subprocess
import sys

import pytest

from reaxt import deck_rules

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases" / "deck_rules"


def run_generator(arguments):
    return subprocess.run(
        [sys.executable, "-m", "reaxt.deck_rules", *arguments],
        cwd=REPOSITORY,
        env=os.environ.copy(),
        capture_output=True,
        text=True,
        timeout=120,
    )


def compare_case(default="default.json", tech="tech.json", deck="deck", reasons="reasons.csv"):
    return deck_rules.compare(CASES / "table.csv", CASES / default, CASES / tech, CASES / deck, CASES / reasons)


def results(comparison):
    return {pair.name: (pair.table_text, pair.entry.text, pair.agrees) for pair in comparison.pairs}


# Kit

def test_committed_report_equals_regenerated(tmp_path):
    print("regenerating the deck comparison from the kit")
    out = tmp_path / "deck_comparison.md"
    result = run_generator(["--out", str(out)])
    assert result.returncode == 0, result.stderr
    assert out.read_bytes() == deck_rules.DEFAULT_REPORT.read_bytes()


def test_every_kit_difference_has_a_reason():
    comparison, reasons = deck_rules.compare(
        deck_rules.rules.DEFAULT_TABLE,
        deck_rules.kit_file(None, deck_rules.DEFAULT_RULES),
        deck_rules.kit_file(None, deck_rules.TECH_RULES),
        deck_rules.kit_file(None, deck_rules.DECK),
        deck_rules.DEFAULT_REASONS,
    )
    differing = {pair.name for pair in comparison.differing()}
    print(f"{len(comparison.pairs)} rules named by both, {len(differing)} differ")
    assert comparison.pairs and differing
    assert differing == set(reasons)


# Comparison on hand-written cases

def test_case_pairs_and_counts_one_sided_rules():
    print("comparing the hand-written case")
    comparison, reasons = compare_case()
    assert results(comparison) == {
        "M1.a": ("0.16", "0.16", True),
        "M1.b": ("0.18", "0.18", True),
        "M1.j": ("35.0", "0.35", False),
        "Cnt.c (DigiBnd)": ("0.05", "0.05", True),
    }
    assert [row.name for row in comparison.table_only] == ["Cnt.g"]
    assert [entry.key for entry in comparison.deck_only] == ["grid", "M1_e_w", "LBE_h", "npn_corner"]
    assert [pair.name for pair in comparison.pairs if pair.read] == ["M1.b", "M1.j", "Cnt.c (DigiBnd)"]

    # One-sided rules are counted and listed apart from the compared rules
    report = deck_rules.render(comparison, reasons)
    compared = report.split("## Rules named by both")[1].split("## Rules named only")[0]
    assert "| Named only by the rule table | 1 |" in report
    assert "| Named only by the deck | 4 |" in report
    assert "| Cnt.g | 5.14 | none |" in report
    assert "| `LBE_h` | none | no |" in report
    assert "Cnt.g" not in compared and "npn_corner" not in compared


@pytest.mark.parametrize("case, deck_value", [("default_above.json", "0.185"), ("default_below.json", "0.175")])
def test_one_grid_step_past_the_table_differs(case, deck_value):
    print(f"M1.b at {deck_value} in the deck against 0.18 in the table")
    table = deck_rules.rules.load(CASES / "table.csv")
    deck = deck_rules.load(CASES / case, CASES / "tech.json")
    comparison = deck_rules.pair(table, deck, deck_rules.read_names(CASES / "deck"))
    assert results(comparison)["M1.b"] == ("0.18", deck_value, False)
    with pytest.raises(deck_rules.DeckError, match=rf"M1\.b differs \(table 0\.18, deck {deck_value}\) and has no reason"):
        deck_rules.check_reasons(comparison, deck_rules.load_reasons(CASES / "reasons.csv"))


# Inputs that must fail

def test_missing_deck_file_fails(tmp_path):
    missing = tmp_path / "nokit" / "sg13g2_tech_default.json"
    out = tmp_path / "deck_comparison.md"
    print(f"generating with a missing rule file {missing}")
    result = run_generator([
        "--table", str(CASES / "table.csv"),
        "--default-rules", str(missing),
        "--tech-rules", str(CASES / "tech.json"),
        "--deck", str(CASES / "deck"),
        "--reasons", str(CASES / "reasons.csv"),
        "--out", str(out),
    ])
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "cannot read deck rule file" in lines[0] and str(missing) in lines[0]
    assert not out.exists()


@pytest.mark.parametrize(
    "case, message",
    [
        ("default_text_value.json", 'entry M1_b is "0.l8", not a number'),
        ("default_boolean.json", "entry M1_b is true, not a number"),
        ("default_null.json", "entry M1_b is null, not a number"),
        ("default_syntax.json", "not valid JSON"),
        ("default_duplicate.json", "names M1_b more than once"),
        ("default_no_rules.json", "no drc_rules object"),
    ],
)
def test_garbled_rule_file_fails(case, message):
    print(f"loading {case}")
    with pytest.raises(deck_rules.DeckError, match=message):
        deck_rules.load(CASES / case, CASES / "tech.json")


def test_rule_files_that_disagree_fail():
    print("loading two rule files that give M1_a different values")
    with pytest.raises(deck_rules.DeckError, match=r"disagree on M1_a \(0\.165 and 0\.16\)"):
        deck_rules.load(CASES / "default.json", CASES / "tech_clash.json")


@pytest.mark.parametrize(
    "deck, message",
    [
        ("deck_garbled", r"main\.drc line 3: cannot tell which rule value is read"),
        ("deck_unknown", r"reads rule values that neither rule file holds: M1_zz"),
        ("deck_no_value", r"reads rule values that state no number: LBE_h"),
        ("nokit", r"deck folder not found"),
    ],
)
def test_garbled_deck_script_fails(deck, message):
    print(f"reading the deck scripts in {deck}")
    with pytest.raises(deck_rules.DeckError, match=message):
        compare_case(deck=deck)


@pytest.mark.parametrize(
    "reasons, message",
    [
        ("reasons_missing.csv", r"M1\.j differs \(table 35\.0, deck 0\.35\) and has no reason"),
        ("reasons_stale.csv", r"a reason is given for M1\.a, which no longer differs"),
        ("reasons_other_values.csv", r"the reason for M1\.j was written for table 35\.0 and deck 0\.36"),
        ("reasons_unpaired.csv", r"a reason is given for Cnt\.g, which the table and the deck do not both name"),
        ("reasons_empty_reason.csv", r"line 2: every column needs a value"),
        ("reasons_absent.csv", r"cannot read reasons file"),
    ],
)
def test_reasons_that_do_not_fit_fail(reasons, message):
    print(f"checking the reasons in {reasons}")
    with pytest.raises(deck_rules.DeckError, match=message):
        compare_case(reasons=reasons)
