"""Rule table against the kit's DRC deck"""

import argparse
import collections
import csv
import dataclasses
import decimal
import io
import json
import os
import pathlib
import re
import sys

from reaxt import rules

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_REPORT = REPOSITORY / "rules" / "deck_comparison.md"
DEFAULT_REASONS = REPOSITORY / "rules" / "deck_differences.csv"

KIT = "ihp-sg13g2"
DECK = pathlib.Path("libs.tech", "klayout", "tech", "drc")
DEFAULT_RULES = DECK / "rule_decks" / "sg13g2_tech_default.json"
TECH_RULES = pathlib.Path("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")

REASON_COLUMNS = ("name", "table_value", "deck_value", "reason")
COMMAND = "python -m reaxt.deck_rules"

# The deck's rule file writes this text for a rule that states no value. It is kept as a rule
# without a value, since Ruby would read it as 0.0 if a check ever asked for it.
NO_VALUE_TEXT = "No value"
NONE = "none"

READ = re.compile(r"""drc_rules\[\s*(['"])(\w+)\1\s*\]""")
LOADER_KEY = re.compile(r"""\[\s*(['"])drc_rules\1\s*\]""")
LOADER_CALL = re.compile(r"\s*drc_rules\s*=\s*get_drc_values\(\s*\w+\s*\)\s*")


class DeckError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Entry:
    key: str
    value: decimal.Decimal | None

    @property
    def text(self):
        return NONE if self.value is None else str(self.value)


@dataclasses.dataclass(frozen=True)
class Pair:
    row: rules.Row
    entry: Entry
    read: bool

    @property
    def name(self):
        return rules.describe(self.row.name, self.row.scope)

    @property
    def table_text(self):
        return self.row.value or NONE

    @property
    def agrees(self):
        if not self.row.value or self.entry.value is None:
            return not self.row.value and self.entry.value is None
        # A box such as 400 x 400 is not one number, so it never agrees with one
        if not re.fullmatch(rules.NUMBER, self.row.value):
            return False
        return decimal.Decimal(self.row.value) == self.entry.value


@dataclasses.dataclass(frozen=True)
class Comparison:
    pairs: tuple
    table_only: tuple
    deck_only: tuple
    read: frozenset

    def differing(self):
        return [pair for pair in self.pairs if not pair.agrees]


@dataclasses.dataclass(frozen=True)
class Reason:
    name: str
    table_value: str
    deck_value: str
    reason: str


# deck rule files

def read_text(path, what):
    try:
        return path.read_text(encoding="utf-8")
    except OSError as error:
        raise DeckError(f"cannot read {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise DeckError(f"cannot read {what} {path}: not UTF-8 text") from None


class _Object(dict):
    def __init__(self, pairs):
        super().__init__(pairs)
        counts = collections.Counter(key for key, _ in pairs)
        self.repeated = [key for key, count in counts.items() if count > 1]


def _refuse_constant(text):
    raise ValueError(f"{text} is not a number")


def read_rule_file(path):
    path = pathlib.Path(path)
    text = read_text(path, "deck rule file")
    try:
        data = json.loads(
            text,
            parse_float=decimal.Decimal,
            parse_int=decimal.Decimal,
            parse_constant=_refuse_constant,
            object_pairs_hook=_Object,
        )
    except ValueError as error:
        raise DeckError(f"{path}: not valid JSON: {error}") from None

    # Read only drc_rules, as the deck does
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise DeckError(f"{path}: no drc_rules object")
    found = data["drc_rules"]
    if found.repeated:
        raise DeckError(f"{path}: drc_rules names {', '.join(found.repeated)} more than once")
    if not found:
        raise DeckError(f"{path}: drc_rules is empty")

    entries = {}
    for key, value in found.items():
        if isinstance(value, decimal.Decimal):
            entries[key] = Entry(key, value)
        elif value == NO_VALUE_TEXT:
            entries[key] = Entry(key, None)
        else:
            raise DeckError(f"{path}: drc_rules entry {key} is {json.dumps(value, default=str)}, not a number")
    return entries


def load(default_path, tech_path):
    default = read_rule_file(default_path)
    tech = read_rule_file(tech_path)

    # Refuse names that the two files give different values.
    # The main deck lets the default file win and the density deck lets the technology file win.
    clashes = [
        f"{key} ({tech[key].text} and {default[key].text})"
        for key in default
        if key in tech and tech[key].value != default[key].value
    ]
    if clashes:
        raise DeckError(f"{tech_path} and {default_path} disagree on {', '.join(clashes)}")

    merged = dict(default)
    for key, entry in tech.items():
        merged.setdefault(key, entry)
    return merged


def read_names(deck_folder):
    deck_folder = pathlib.Path(deck_folder)
    if not deck_folder.is_dir():
        raise DeckError(f"deck folder not found: {deck_folder}")
    scripts = sorted(deck_folder.rglob("*.drc"))
    if not scripts:
        raise DeckError(f"{deck_folder} holds no .drc deck scripts")

    found = {}
    for script in scripts:
        lines = read_text(script, "deck script").splitlines()
        for number, line in enumerate(lines, start=1):
            if "drc_rules" not in line or LOADER_CALL.fullmatch(line):
                continue
            for match in READ.finditer(line):
                found.setdefault(match.group(2), f"{script} line {number}")
            rest = LOADER_KEY.sub("", READ.sub("", line))
            if "drc_rules" in rest:
                raise DeckError(f"{script} line {number}: cannot tell which rule value is read: {line.strip()}")
    return found


# naming

def document_name(key):
    """(rule, scope) that a deck entry names, or None when the entry is not a rule of its own."""
    # Read Gat_b as Gat.b and NW_f1_digibnd as NW.f1 inside DigiBnd. Any other suffix names a check parameter.
    prefix, separator, rest = key.partition("_")
    if not separator:
        return None
    rule, separator, suffix = rest.partition("_")
    if separator and suffix.lower() != "digibnd":
        return None
    name = f"{prefix}.{rule}"
    if not re.fullmatch(rules.RULE_NAME, name):
        return None
    return name, rules.DIGIBND if separator else ""


def pair(table, deck, read):
    missing = sorted(set(read) - set(deck))
    if missing:
        places = ", ".join(f"{key} ({read[key]})" for key in missing)
        raise DeckError(f"the deck reads rule values that neither rule file holds: {places}")
    empty = sorted(key for key in read if deck[key].value is None)
    if empty:
        places = ", ".join(f"{key} ({read[key]})" for key in empty)
        raise DeckError(f"the deck reads rule values that state no number: {places}")

    # Index the table without regard to case
    index = {}
    for row in table.rows:
        key = (row.name.lower(), row.scope)
        if key in index:
            raise DeckError(f"the rule table names {row.name} twice when case is ignored")
        index[key] = row

    pairs, deck_only, taken = [], [], {}
    for key, entry in deck.items():
        name = document_name(key)
        row = index.get((name[0].lower(), name[1])) if name else None
        if row is None:
            deck_only.append(entry)
            continue
        if id(row) in taken:
            raise DeckError(f"deck entries {taken[id(row)]} and {key} both name rule {rules.describe(row.name, row.scope)}")
        taken[id(row)] = key
        pairs.append(Pair(row, entry, key in read))

    # Keep the table's order
    order = {id(row): position for position, row in enumerate(table.rows)}
    pairs.sort(key=lambda item: order[id(item.row)])
    table_only = [row for row in table.rows if id(row) not in taken]
    return Comparison(tuple(pairs), tuple(table_only), tuple(deck_only), frozenset(read))


# reasons

def load_reasons(path):
    path = pathlib.Path(path)
    text = read_text(path, "reasons file")

    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != list(REASON_COLUMNS):
        raise DeckError(f"{path} line 1: columns are {header}, expected {list(REASON_COLUMNS)}")

    reasons = {}
    for fields in reader:
        where = f"{path} line {reader.line_num}"
        if len(fields) != len(REASON_COLUMNS):
            raise DeckError(f"{where}: {len(fields)} columns, expected {len(REASON_COLUMNS)}")
        reason = Reason(*(field.strip() for field in fields))
        if not all(dataclasses.astuple(reason)):
            raise DeckError(f"{where}: every column needs a value")
        if reason.name in reasons:
            raise DeckError(f"{where}: {reason.name} has a second reason")
        reasons[reason.name] = reason
    return reasons


def check_reasons(comparison, reasons):
    problems = []
    named = {pair.name: pair for pair in comparison.pairs}

    # Find differences without a reason
    for pair in comparison.differing():
        reason = reasons.get(pair.name)
        if reason is None:
            problems.append(f"{pair.name} differs (table {pair.table_text}, deck {pair.entry.text}) and has no reason")
        elif (reason.table_value, reason.deck_value) != (pair.table_text, pair.entry.text):
            problems.append(
                f"the reason for {pair.name} was written for table {reason.table_value} and deck "
                f"{reason.deck_value}, but the table has {pair.table_text} and the deck {pair.entry.text}"
            )

    # Find reasons without a difference
    for name in reasons:
        if name not in named:
            problems.append(f"a reason is given for {name}, which the table and the deck do not both name")
        elif named[name].agrees:
            problems.append(f"a reason is given for {name}, which no longer differs")

    if problems:
        raise DeckError("; ".join(problems))


# report

def cell(text):
    return text.replace("|", "\\|")


def render(comparison, reasons):
    pairs = comparison.pairs
    differing = comparison.differing()
    read_pairs = sum(pair.read for pair in pairs)
    out = io.StringIO()
    write = out.write

    write(f"This file is generated by `make deck-rules`, which runs `{COMMAND}`. Do not edit it by hand.\n\n")
    write("# Rule table against the KLayout DRC deck\n\n")
    write(
        "The project's rule table is read from the SG13G2 Layout Rules, and every drawn edge takes its "
        "values from it. This report reads the same rules a second time from the kit's KLayout DRC deck "
        "and compares the two for every rule that both name.\n\n"
    )
    write(
        "The deck loads its rule values from two rule files, the default file of the DRC deck and the "
        "technology file of the kit's PyCell library. The generator reads both and stops if they give "
        "one name different values, because the main deck and the density deck merge them in opposite order.\n\n"
    )

    write("## How rules are matched\n\n")
    write(
        "The deck writes a rule name with an underscore in place of the dot, so `Gat_b` is rule Gat.b. "
        "A trailing `_digibnd` marks the value that applies inside DigiBnd (section 8.1), so `NW_f1_digibnd` "
        "is NW.f1 (DigiBnd). Names are matched without regard to case. An entry with any other suffix, "
        "such as `M1_e_w`, holds a parameter of a check rather than a rule value, so it counts as named "
        "by the deck only.\n\n"
    )
    write(
        "Values are compared as written, without converting units. A rule without a value shows as "
        f"{NONE}. The column Read shows whether a check in the deck reads the entry by name. An entry "
        "that no check reads has no effect on the deck's results.\n\n"
    )
    write(
        "Every rule that differs needs a reason in `rules/deck_differences.csv`, recorded with both "
        "values. The generator stops when a difference has no reason, when a reason was written for "
        "other values, and when a reason names a rule that no longer differs.\n\n"
    )

    write("## Summary\n\n")
    write("| Count | Rules |\n|---|---:|\n")
    write(f"| Named by both | {len(pairs)} |\n")
    write(f"| Agree | {len(pairs) - len(differing)} |\n")
    write(f"| Differ | {len(differing)} |\n")
    write(f"| Named by both and read by a check | {read_pairs} |\n")
    write(f"| Named only by the rule table | {len(comparison.table_only)} |\n")
    write(f"| Named only by the deck | {len(comparison.deck_only)} |\n\n")

    write("## Differences\n\n")
    if differing:
        write("| Rule | Table | Deck | Read | Reason |\n|---|---|---|---|---|\n")
        for pair in differing:
            reason = reasons[pair.name].reason
            write(f"| {pair.name} | {pair.table_text} | {pair.entry.text} | {yes(pair.read)} | {cell(reason)} |\n")
    else:
        write("Every rule that both name agrees.\n")
    write("\n")

    write("## Rules named by both\n\n")
    write("| Rule | Section | Deck name | Table | Deck | Read | Result |\n|---|---|---|---|---|---|---|\n")
    for pair in pairs:
        result = "agrees" if pair.agrees else "differs"
        write(
            f"| {pair.name} | {pair.row.section} | `{pair.entry.key}` | {pair.table_text} | "
            f"{pair.entry.text} | {yes(pair.read)} | {result} |\n"
        )
    write("\n")

    write("## Rules named only by the rule table\n\n")
    write("| Rule | Section | Table |\n|---|---|---|\n")
    for row in comparison.table_only:
        write(f"| {rules.describe(row.name, row.scope)} | {row.section} | {row.value or NONE} |\n")
    write("\n")

    write("## Entries named only by the deck\n\n")
    write("| Deck name | Deck | Read |\n|---|---|---|\n")
    for entry in comparison.deck_only:
        write(f"| `{entry.key}` | {entry.text} | {yes(entry.key in comparison.read)} |\n")
    return out.getvalue()


def yes(flag):
    return "yes" if flag else "no"


# entry point

def kit_file(given, relative):
    if given:
        return pathlib.Path(given)
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise DeckError("PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2")
    return pathlib.Path(value) / KIT / relative


def compare(table_path, default_path, tech_path, deck_folder, reasons_path):
    try:
        table = rules.load(table_path)
    except rules.RuleError as error:
        raise DeckError(str(error)) from None
    deck = load(default_path, tech_path)
    comparison = pair(table, deck, read_names(deck_folder))
    reasons = load_reasons(reasons_path)
    check_reasons(comparison, reasons)
    return comparison, reasons


def generate(arguments):
    default_path = kit_file(arguments.default_rules, DEFAULT_RULES)
    tech_path = kit_file(arguments.tech_rules, TECH_RULES)
    deck_folder = kit_file(arguments.deck, DECK)

    # Read both sides
    print(f"reading {default_path}")
    print(f"reading {tech_path}")
    comparison, reasons = compare(arguments.table, default_path, tech_path, deck_folder, arguments.reasons)
    differing = comparison.differing()
    print(
        f"{len(comparison.pairs)} rules named by both, {len(comparison.pairs) - len(differing)} agree, "
        f"{len(differing)} differ with a reason"
    )
    print(f"{len(comparison.table_only)} named only by the table, {len(comparison.deck_only)} only by the deck")

    # Write the report
    out = pathlib.Path(arguments.out)
    try:
        out.write_text(render(comparison, reasons), encoding="utf-8", newline="")
    except OSError as error:
        raise DeckError(f"cannot write {out}: {error.strerror}") from None
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--table", default=str(rules.DEFAULT_TABLE), help="rule table to compare")
    parser.add_argument("--default-rules", help="the deck's default rule file (default: the one in $PDK_ROOT)")
    parser.add_argument("--tech-rules", help="the PyCell library's technology rule file (default: the one in $PDK_ROOT)")
    parser.add_argument("--deck", help="folder of the deck's scripts (default: the one in $PDK_ROOT)")
    parser.add_argument("--reasons", default=str(DEFAULT_REASONS), help="reasons for the differing rules")
    parser.add_argument("--out", default=str(DEFAULT_REPORT), help="report to write")
    arguments = parser.parse_args(argv)
    try:
        generate(arguments)
    except DeckError as error:
        print(f"reaxt.deck_rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
