"""SG13G2 layout rule table"""

import argparse
import csv
import dataclasses
import decimal
import io
import os
import pathlib
import re
import shutil
import subprocess
import sys

COLUMNS = ("name", "section", "scope", "description", "value", "unit", "bound")
UNITS = ("um", "um2", "percent", "")
BOUNDS = ("min", "max", "minmax", "")
DIGIBND = "DigiBnd"

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_TABLE = REPOSITORY / "rules" / "sg13g2_layout_rules.csv"
KIT_DOCUMENT = pathlib.Path("ihp-sg13g2", "libs.doc", "doc", "SG13G2_os_layout_rules.pdf")

RULE_NAME = r"[A-Za-z][A-Za-z0-9]*\.[A-Za-z0-9]+"
NUMBER = r"\d+(?:\.\d+)?"
VALUE = re.compile(rf"{NUMBER}(?: x {NUMBER})?")
HEADING = re.compile(r"(\d+(?:\.\d+)*) (\S.*)")
CONTENTS_ENTRY = re.compile(r".*\S\s{2,}\d+")
TABLE_HEADER = re.compile(r"( *)Rule\s{2,}(Description)\s{2,}Value\s*")
ROW_START = re.compile(rf"( *)({RULE_NAME})(?=\s|$)")
ROW_TEXT = re.compile(r"(\S.*?)(?:\s{2,}(\S.*))?")
WIDE_GAP = re.compile(r"\S\s{2,}\S")
REVISION = re.compile(r"Rev\. \d+(?:\.\d+)*")


class RuleError(Exception):
    pass


class UnknownRule(RuleError):
    pass


class MissingValue(RuleError):
    pass


class ParseError(RuleError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    section: str
    scope: str
    description: str
    value: str
    unit: str
    bound: str


class Table:
    def __init__(self, rows):
        self.rows = tuple(rows)
        self._index = {}
        for row in self.rows:
            key = (row.name, row.scope)
            if key in self._index:
                raise RuleError(f"rule {describe(*key)} appears twice")
            self._index[key] = row

    def row(self, name, scope=""):
        try:
            return self._index[(name, scope)]
        except KeyError:
            raise UnknownRule(f"unknown rule {describe(name, scope)}") from None

    def names(self):
        return list(dict.fromkeys(row.name for row in self.rows))

    def um(self, name, scope=""):
        return float(self._length(name, scope))

    def nm(self, name, scope=""):
        nanometres = self._length(name, scope) * 1000
        return int(nanometres.to_integral_value(rounding=decimal.ROUND_HALF_EVEN))

    def area_nm2(self, name, scope=""):
        row = self.row(name, scope)
        if not row.value:
            raise MissingValue(f"rule {describe(name, scope)} states no value")
        if row.unit != "um2":
            raise RuleError(f"rule {describe(name, scope)} is in {row.unit or 'no unit'}, not um2")
        square = decimal.Decimal(row.value) * 1000000
        return int(square.to_integral_value(rounding=decimal.ROUND_CEILING))

    def _length(self, name, scope):
        row = self.row(name, scope)
        if not row.value:
            raise MissingValue(f"rule {describe(name, scope)} states no value")
        if row.unit != "um":
            unit = row.unit or "no unit"
            raise RuleError(f"rule {describe(name, scope)} is in {unit}, not um")
        return decimal.Decimal(row.value)


def describe(name, scope):
    return f"{name} ({scope})" if scope else name


def load(path=None):
    path = pathlib.Path(path) if path else DEFAULT_TABLE
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise ParseError(f"cannot read rule table {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("#"):
        raise ParseError(f"{path} line 1: the generator comment line is missing")

    # Check the column header
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != list(COLUMNS):
        raise ParseError(f"{path} line 2: columns are {header}, expected {list(COLUMNS)}")

    # Check every row
    rows = []
    for fields in reader:
        where = f"{path} line {reader.line_num + 1}"
        if len(fields) != len(COLUMNS):
            raise ParseError(f"{where}: {len(fields)} columns, expected {len(COLUMNS)}")
        row = Row(*fields)
        problem = check_row(row)
        if problem:
            raise ParseError(f"{where}: {problem}")
        rows.append(row)
    if not rows:
        raise ParseError(f"{path}: the rule table has no rows")

    try:
        return Table(rows)
    except RuleError as error:
        raise ParseError(f"{path}: {error}") from None


def check_row(row):
    if not re.fullmatch(RULE_NAME, row.name):
        return f"'{row.name}' is not a rule name"
    if not re.fullmatch(r"\d+(?:\.\d+)*", row.section):
        return f"rule {row.name} has section '{row.section}', not a section number"
    if row.scope not in ("", DIGIBND):
        return f"rule {row.name} has unknown scope '{row.scope}'"
    if not row.description:
        return f"rule {row.name} has no description"
    if row.unit not in UNITS:
        return f"rule {row.name} has unknown unit '{row.unit}'"
    if row.bound not in BOUNDS:
        return f"rule {row.name} has unknown bound '{row.bound}'"
    if not row.value:
        if row.unit or row.bound:
            return f"rule {row.name} has a unit or bound but no value"
        return None
    pattern = VALUE.pattern if row.unit == "um2" else NUMBER
    if not re.fullmatch(pattern, row.value):
        return f"rule {row.name} has value '{row.value}', not a number"
    return None


def in_scope(section):
    # Read sections 5, 7.1 to 7.4 and 8.1; chapter 6 (device rules) and chapter 9 (LBE) are left out
    return (
        (section[0] == 5 and len(section) > 1)
        or (section[0] == 7 and len(section) > 1 and 1 <= section[1] <= 4)
        or section[:2] == (8, 1)
    )


def section_text(section):
    return ".".join(str(number) for number in section)


def unit_of(description):
    if "[%]" in description:
        return "percent"
    if "(µm²)" in description:
        return "um2"
    # Antenna rules are area ratios, so they carry no unit
    if "ratio of" in description:
        return ""
    return "um"


def bound_of(description):
    if description.startswith("Min. and max."):
        return "minmax"
    if description.startswith("Min."):
        return "min"
    if description.startswith("Max."):
        return "max"
    return ""


def parse(text):
    pages = text.split("\f")
    match = REVISION.search(pages[0])
    if not match:
        raise ParseError("the title page names no revision")
    revision = match.group(0)

    section = ()
    tabled = set()
    table = None
    rows = []
    keys = set()

    def close():
        if not table["rows"]:
            raise ParseError(f"line {table['line']}: rule table heading without rows")
        for row in table["rows"]:
            finished = finish(row, table["section"])
            key = (finished.name, finished.scope)
            if key in keys:
                raise ParseError(f"line {row['line']}: rule {describe(*key)} appears twice")
            keys.add(key)
            rows.append(finished)

    # Drop the form feeds so that line numbers match the text pdftotext writes to a file
    for number, raw in enumerate(text.replace("\f", "").split("\n"), start=1):
        line = raw.rstrip()

        # Follow the section headings
        heading = HEADING.fullmatch(line)
        if table is None and heading and not CONTENTS_ENTRY.fullmatch(line):
            candidate = tuple(int(part) for part in heading.group(1).split("."))
            # Skip body lines that begin with a number; headings only count upwards
            if candidate > section:
                section = candidate
                continue

        if not section or not in_scope(section):
            continue

        # Open a rule table
        header = TABLE_HEADER.fullmatch(line)
        if header:
            if table is not None:
                raise ParseError(f"line {number}: rule table heading inside a rule table: {line.strip()}")
            if section in tabled:
                raise ParseError(
                    f"line {number}: second rule table in section {section_text(section)}: {line.strip()}"
                )
            tabled.add(section)
            table = {"line": number, "section": section, "column": header.start(2), "rows": []}
            continue

        # Outside a table only catch rows that lost their heading
        if table is None:
            start = ROW_START.match(line)
            if start and len(start.group(1)) <= 3 and re.match(r"\s{2,}\S", line[start.end():]):
                raise ParseError(f"line {number}: rule row outside a rule table: {line.strip()}")
            continue

        # Close the table at the first blank line
        if not line.strip():
            close()
            table = None
            continue

        indent = len(line) - len(line.lstrip())
        column = table["column"]
        start = ROW_START.match(line)
        if start and indent < column - 2:
            table["rows"].append(split_row(number, line, start))
        elif indent >= column - 2 and not WIDE_GAP.search(line.strip()) and table["rows"]:
            table["rows"][-1]["description"] += " " + line.strip()
        else:
            raise ParseError(f"line {number}: cannot parse rule table line: {line.strip()}")

    if table is not None:
        close()
    if not rows:
        raise ParseError("no rule tables found")
    return revision, rows


def split_row(number, line, start):
    rest = line[start.end():]
    text = ROW_TEXT.fullmatch(rest.strip())
    if not re.match(r"\s{2,}\S", rest) or not text:
        raise ParseError(f"line {number}: cannot parse rule row: {line.strip()}")
    description, value = text.group(1), text.group(2) or ""
    if value and not VALUE.fullmatch(value):
        raise ParseError(f"line {number}: cannot parse the value of rule row: {line.strip()}")
    if not value and bound_of(description):
        raise ParseError(f"line {number}: rule row states a bound but no value: {line.strip()}")
    return {"line": number, "name": start.group(2), "description": description, "value": value}


def finish(row, section):
    description = row["description"]
    value = row["value"]
    return Row(
        name=row["name"],
        section=section_text(section),
        scope=DIGIBND if section[:2] == (8, 1) else "",
        description=description,
        value=value,
        unit=unit_of(description) if value else "",
        bound=bound_of(description) if value else "",
    )


def render(revision, rows):
    buffer = io.StringIO()
    buffer.write(
        "# Generated by python -m reaxt.rules from the kit's SG13G2 Layout Rules document, "
        f"{revision}. Do not edit by hand.\n"
    )
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow(dataclasses.astuple(row))
    return buffer.getvalue()


def extract(pdf):
    result = subprocess.run(
        ["pdftotext", "-layout", "-enc", "UTF-8", str(pdf), "-"],
        capture_output=True,
        check=False,
    )
    if result.returncode != 0:
        # Report the last line, since pdftotext prints warnings before the error
        message = result.stderr.decode("utf-8", "replace").strip().splitlines()
        detail = message[-1] if message else f"exit status {result.returncode}"
        raise RuleError(f"pdftotext failed on {pdf}: {detail}")
    return result.stdout.decode("utf-8")


def generate(pdf, out):
    if not shutil.which("pdftotext"):
        raise RuleError("pdftotext not found on PATH (install poppler-utils)")
    kit = os.environ.get("PDK_ROOT", "")
    if not kit:
        raise RuleError("PDK_ROOT is not set; set it to the directory that holds ihp-sg13g2")
    pdf = pathlib.Path(pdf) if pdf else pathlib.Path(kit) / KIT_DOCUMENT
    if not pdf.is_file():
        raise RuleError(f"layout rules document not found: {pdf}")

    # Read the document
    print(f"reading {pdf}")
    revision, rows = parse(extract(pdf))
    print(f"parsed {len(rows)} rules from the SG13G2 Layout Rules {revision}")
    for chapter in ("5", "7", "8.1"):
        if not any(row.section.startswith(chapter + ".") for row in rows):
            raise ParseError(f"no rule tables found in section {chapter}")

    # Count rows per section
    counts = {}
    for row in rows:
        counts[row.section] = counts.get(row.section, 0) + 1
    for section, count in counts.items():
        print(f"  section {section:8} {count:3} rules")

    # Write the table
    out = pathlib.Path(out)
    try:
        out.write_text(render(revision, rows), encoding="utf-8", newline="")
    except OSError as error:
        raise RuleError(f"cannot write {out}: {error.strerror}") from None
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m reaxt.rules")
    parser.add_argument("--pdf", help="SG13G2 Layout Rules document (default: the one in $PDK_ROOT)")
    parser.add_argument("--out", default=str(DEFAULT_TABLE), help="CSV rule table to write")
    arguments = parser.parse_args(argv)
    try:
        generate(arguments.pdf, arguments.out)
    except RuleError as error:
        print(f"reaxt.rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
