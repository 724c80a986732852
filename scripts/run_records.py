# ------------------------------------------------------------------------------
# run_records.py             readers and tables for the run records
# ------------------------------------------------------------------------------

import csv
import math
import re
import tomllib
from pathlib import Path

ROW_LINE = re.compile(r"^row (\S+), (.+?)(?: on the (?:schematic|layout))?: (.*)$")
RUN_LINE = re.compile(r"^(\w+) ([^:]+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}"
    if "max" in row:
        return f"at most {row['max']}"
    if "min" in row:
        return f"at least {row['min']}"
    return "reported"


def load_config(path):
    """Return (rows, corners) of a configuration, its includes first."""
    data = tomllib.loads(Path(path).read_text())
    rows = list(data.get("spec", []))
    corners = list(data.get("corner", []))
    if "include" in data:
        base_rows, base_corners = load_config(data["include"])
        rows = base_rows + rows
        corners = base_corners + corners
    return rows, corners


def read_values(path):
    """Return [(row, where, value)] from a values.csv table, in file order."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        values = []
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: unreadable value for {line['row']} at {line['where']}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: non-finite value for {line['row']} at {line['where']}")
            values.append((line["row"], line["where"], value))
    return values


def corner_of(where):
    """Corner name that opens a values.csv 'where' field."""
    words = where.replace(",", " ").split()
    if not words:
        raise ValueError("empty where field")
    return words[0]


def read_log(path, benches):
    """Return (statuses, runs) from a saved output of signoff sim."""
    return parse_log(Path(path).read_text(), benches)


def parse_log(text, benches):
    """Return (statuses, runs) from the output of signoff sim.

    statuses maps a row to (status, text); runs maps (bench, where) to
    {figure: text}, or to None with the message where the run failed.
    """
    statuses = {}
    runs = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match:
            statuses[match.group(1)] = (match.group(2), match.group(3))
            continue
        match = RUN_LINE.match(line)
        if not match or match.group(1) not in benches:
            continue
        bench, where, rest = match.groups()
        if "mismatch" in where.split():
            if "failed" in rest:
                statuses[f"{bench} {where}"] = ("run failed", rest)
            continue
        pairs = [FIGURE.match(part) for part in rest.split(", ")]
        if all(pairs):
            runs[(bench, where)] = {pair.group(1): pair.group(2) for pair in pairs}
        else:
            runs[(bench, where)] = None
            statuses.setdefault(f"{bench} {where}", ("run failed", rest))
    return statuses, runs


def table(header, lines):
    """An RST list-table."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append("   * - " + str(line[0]))
        out.extend("     - " + str(cell) for cell in line[1:])
    return "\n".join(out)


def number(value, digits=4):
    return f"{value:.{digits}g}"
