# ------------------------------------------------------------------------------
# results_table.py           README results table from a signoff run
# ------------------------------------------------------------------------------

import csv
import json
import sys
from pathlib import Path

from run_records import limit_text, load_config, table as rst_table

CORNERS = ["tt", "ss_cold", "ff_hot"]


def worst(row, values):
    """Worst of several values against the row's bound; the largest magnitude for a report."""
    if not values:
        raise ValueError(f"{row['name']}: no values")
    if "min" in row and "max" in row:
        centre = 0.5 * (row["min"] + row["max"])
        return max(values, key=lambda v: abs(v - centre))
    if "min" in row:
        return min(values)
    if "max" in row:
        return max(values)
    return max(values, key=abs)


def read_values(path):
    """Return {row: {corner: [values]}} from values.csv; mismatch runs go under 'samples'."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for line in reader:
            where = line["where"].replace(",", " ").split()
            if line["where"].startswith("the bounding box of "):
                key = "layout"
            elif not where or where[0] not in CORNERS:
                raise ValueError(f"{path}: unknown corner in {line['where']!r}")
            else:
                key = "samples" if ("sample" in where or "3sigma" in where) else where[0]
            table.setdefault(line["row"], {}).setdefault(key, []).append(float(line["value"]))
    return table


def read_netlists(path):
    """Return {row: sorted netlist kinds} from values.csv (schematic, extracted)."""
    kinds = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or "netlist" not in reader.fieldnames:
            raise ValueError(f"{path}: no netlist column")
        for line in reader:
            if not line["netlist"]:
                raise ValueError(f"{path}: row {line['row']} names no netlist")
            kinds.setdefault(line["row"], set()).add(line["netlist"])
    return {row: sorted(names) for row, names in kinds.items()}


def read_pending(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def within(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def status(row, item, pending, worst_value, config_name="khucap"):
    if row.get("stretch"):
        if "min" not in row and "max" not in row:
            return "reported"
        if worst_value is None:
            return "stretch, not measured"
        return "stretch, " + ("met" if within(row, worst_value) else "missed")
    if f"{config_name}:spec:{row['name']}" in pending:
        return "pending"
    if item is None:
        return "not run"
    return "met" if item["status"] == "pass" else "FAILED"


def number(value):
    return f"{value:.4g}"


def source(bench, kinds):
    """Where a figure comes from, for the datasheet."""
    if bench == "model":
        return "model"
    if bench == "logic":
        return "logic (RTL)"
    if bench == "flow":
        return "routed logic"
    if not kinds:
        return ""
    if set(kinds) <= {"configured", "layout"}:
        return "extracted core"
    if set(kinds) == {"schematic"}:
        return "extracted core, schematic front end"
    raise ValueError(f"unknown netlist kinds {kinds}")


def table(config, report, values, pending, style="markdown"):
    rows, _ = load_config(config)
    items = {item["name"]: item for item in json.loads(Path(report).read_text())["checks"]["spec"]["items"]}
    figures = read_values(values)
    netlists = read_netlists(values)
    keys = read_pending(pending)
    config_name = Path(config).stem

    lines = ["| Row | Limit | Unit | tt | ss_cold | ff_hot | Worst | Status | Netlist | Bench |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    sheet = []
    for row in rows:
        per_corner = figures.get(row["name"], {})
        if "samples" in row:
            cells = ["", "", ""]
            every = per_corner.get("samples", [])
            label = row.get("statistic", "every sample")
            worst_value = worst(row, every) if every else None
            worst_text = f"{number(worst_value)} ({label}, {row['samples']} samples at tt)" if every else ""
        elif "layout" in per_corner:
            cells = ["", "", ""]
            worst_value = worst(row, per_corner["layout"])
            worst_text = f"{number(worst_value)} (drawn cell)"
        else:
            cells = [number(worst(row, per_corner[c])) if c in per_corner else "" for c in CORNERS]
            every = [v for c in CORNERS for v in per_corner.get(c, [])]
            worst_value = worst(row, every) if every else None
            worst_text = number(worst_value) if every else ""
        bench = row["figure"].split(".")[0]
        state = status(row, items.get(row["name"]), keys, worst_value, config_name)
        netlist = ", ".join(netlists.get(row["name"], []))
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {worst_text} | {state} | {netlist} | {bench} |")
        sheet.append([row["name"], limit_text(row), row.get("unit", "")] + cells
                     + [worst_text, state, source(bench, netlists.get(row["name"], []))])
    if style == "rst":
        return rst_table(["Row", "Limit", "Unit", "tt", "ss_cold", "ff_hot", "Worst", "Status", "Source"], sheet)
    return "\n".join(lines)


def main(argv):
    style = "markdown"
    if argv and argv[0] == "--rst":
        style, argv = "rst", argv[1:]
    if len(argv) != 4:
        print("usage: results_table.py [--rst] CONFIG REPORT.json VALUES.csv PENDING", file=sys.stderr)
        return 2
    if style == "rst":
        print(f".. Written by scripts/results_table.py from {argv[1]}. Do not edit.\n")
    print(table(*argv, style=style))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
