import csv
import json
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ("PASS", "OPEN")


class DatasheetError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    about: str
    limit: str
    worst: float
    unit: str
    where: str
    least: float
    greatest: float
    status: str
    stretch: bool


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run signoff run signoff/synapse.toml first")
    return path.read_text()


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None


def read_report(folder):
    """The verdict and signoff version of a whole sign-off run, which must have run every check."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(_text(path))
        verdict, version, not_run = report["verdict"], report["version"], report["not_run"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if verdict not in VERDICTS:
        raise DatasheetError(f"{path}: the run ended {verdict}, not {' or '.join(VERDICTS)}")
    if not_run:
        raise DatasheetError(f"{path}: {', '.join(not_run)} did not run; the datasheet needs a whole run")
    return verdict, version


def spec_rows(limits):
    """The [[spec]] rows of a limits file in their order, as dicts."""
    try:
        rows = tomllib.loads(_text(limits)).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{limits} cannot be read: {error}") from None
    if not rows:
        raise DatasheetError(f"{limits} has no [[spec]] rows")
    return rows


def read_table(path, specs):
    """The rows of signoff's spec/table.md, each matched to its row of the specification."""
    by_label = {}
    for spec in specs:
        by_label[spec.get("about", spec["name"])] = spec
    lines = [line for line in _text(path).splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or set("".join(cells[1])) != {"-"}:
        raise DatasheetError(f"{path}: not the table of a sign-off run")
    rows = []
    for number, row in enumerate(cells[2:], 3):
        where = f"{path}:{number}"
        if not lines[number - 1].startswith("|") or len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{where}: cannot read {lines[number - 1]!r}")
        label, limit, worst, unit, place, least, greatest, status = row
        if label not in by_label:
            raise DatasheetError(f"{where}: {label!r} is no row of the specification")
        spec = by_label.pop(label)
        rows.append(Row(spec["name"], spec.get("about", ""), limit, _number(worst, where), unit, place,
                        _number(least, where), _number(greatest, where), status,
                        bool(spec.get("stretch", False))))
    if by_label:
        raise DatasheetError(f"{path} lacks the rows {', '.join(spec['name'] for spec in by_label.values())}")
    return rows


def read_values(path):
    """Every figure of signoff's spec/values.csv as (row, where, value, unit)."""
    text = _text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {header} is not {VALUES_HEADER}")
    values = []
    for number, line in enumerate(reader, 2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: cannot read {','.join(line)!r}")
        row, where, value, unit, netlist = line
        if netlist != "layout":
            raise DatasheetError(f"{path}:{number}: {row} was judged on the {netlist}, not the layout")
        values.append((row, where, _number(value, f"{path}:{number}"), unit))
    if not values:
        raise DatasheetError(f"{path} holds no figures")
    return values


def place(where):
    """Signoff's 'ss temp=0 vdd=1.5' as 'ss, 0 C, 1.5 V'."""
    head, _, tail = where.partition(", ")
    words = []
    for word in head.split():
        found = re.fullmatch(r"(temp|vdd)=([-\d.]+)", word)
        if found:
            words.append(f"{float(found[2]):g} {'C' if found[1] == 'temp' else 'V'}")
        else:
            words.append(word)
    text = ", ".join(words) if "=" in head else head
    return f"{text} ({tail})" if tail else text
