import csv
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rf import MeasurementError

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
TYPICAL_CORNER = "tt"
SAMPLE_WHERE = re.compile(r"^(\w+) sample (\d+)$")
CELL_LINE = re.compile(r"^\* (\w+)(, extracted by Magic)?$")


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Summary:
    least: float
    typical: float | None
    greatest: float
    typical_kind: str  # "tt"; "mean" of the samples or of a 3sigma row's two ends; "none" without tt
    count: int


# SPECIFICATION ROWS
def spec_rows(config):
    """Every [[spec]] row of a configuration, its included files' rows first, in file order."""
    config = Path(config)
    root = config.resolve().parents[1]
    rows = []
    for path in _config_files(config, root):
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"{path}: {error}") from None
        rows.extend(data.get("spec", []))
    names = [row.get("name") for row in rows]
    if None in names or len(set(names)) != len(names):
        raise MeasurementError(f"{config}: a [[spec]] row without a name, or a name used twice")
    return rows


def _config_files(config, root):
    if not config.is_file():
        raise MeasurementError(f"{config}: missing")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{config}: {error}") from None
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    files = []
    for name in included:
        files.extend(_config_files(root / name, root))
    return files + [config]


def bench_of(row):
    figure = row.get("figure", "")
    if "." not in figure:
        raise MeasurementError(f"row {row.get('name')}: figure {figure!r} is not BENCH.NAME")
    return figure.split(".", 1)[0]


# SIGN-OFF OUTPUT
def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasurementError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value) or not row or not where:
            raise MeasurementError(f"{path}:{number}: incomplete line")
        values.append(Value(row, where, value, unit, netlist))
    return values


def read_table(path, rows):
    """Status, worst figure and place of each row from signoff's table, matched to rows by order and text."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER:
        raise MeasurementError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    body = [_cells(line) for line in lines[2:]]
    if len(body) != len(rows):
        raise MeasurementError(f"{path}: {len(body)} rows, the configuration has {len(rows)}")
    table = {}
    for number, (cells, row) in enumerate(zip(body, rows), start=3):
        if len(cells) != len(TABLE_HEADER):
            raise MeasurementError(f"{path}:{number}: {len(cells)} cells")
        entry = dict(zip(TABLE_HEADER, cells))
        if entry["Row"] != row.get("about", row["name"]):
            raise MeasurementError(f"{path}:{number}: {entry['Row']!r} is not row {row['name']}")
        table[row["name"]] = entry
    return table


def _cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise MeasurementError(f"not a table line: {line!r}")
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def bench_cells(folder):
    """Each cell of a bench's run folders, and whether it ran extracted or as its schematic."""
    folder = Path(folder)
    found = None
    for cells in sorted(folder.glob("*/cells.spice")):
        current = {}
        lines = cells.read_text().splitlines()
        if not lines or not lines[0].startswith("* The cells of bench"):
            raise MeasurementError(f"{cells}: not a signoff cell file")
        for line in lines[1:]:
            match = CELL_LINE.match(line)
            if match:
                current[match.group(1)] = "extracted" if match.group(2) else "schematic"
        if found is not None and current != found:
            raise MeasurementError(f"{cells}: cells differ from the bench's other runs")
        found = current
    return found


# SUMMARY OF A ROW
def summarize(values, statistic=None):
    """Least, typical and greatest of one row's values.

    Typical is the tt corner's value. A mismatch row has no corners, so its
    typical is the mean of its samples, and a 3sigma row prints the two ends
    mean - 3 sigma and mean + 3 sigma, whose middle is the mean. A row held
    only at other corners has no typical.
    """
    if not values:
        raise MeasurementError("no values")
    numbers = [value.value for value in values]
    if statistic == "3sigma":
        if len(numbers) != 2:
            raise MeasurementError(f"a 3sigma row prints two values, not {len(numbers)}")
        typical, kind = sum(numbers) / 2, "mean"
    else:
        typical_values = [value.value for value in values if value.where == TYPICAL_CORNER]
        samples = [value.value for value in values if SAMPLE_WHERE.match(value.where)]
        if len(typical_values) > 1:
            raise MeasurementError(f"{values[0].row}: the tt corner appears twice")
        if typical_values:
            typical, kind = typical_values[0], "tt"
        elif samples and len(samples) == len(values):
            typical, kind = sum(samples) / len(samples), "mean"
        elif samples:
            raise MeasurementError(f"{values[0].row}: samples mixed with corners")
        else:
            typical, kind = None, "none"
    return Summary(least=min(numbers), typical=typical, greatest=max(numbers),
                   typical_kind=kind, count=len(numbers))


def group(values):
    rows = {}
    for value in values:
        rows.setdefault(value.row, []).append(value)
    return rows
