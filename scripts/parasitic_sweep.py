# ------------------------------------------------------------------------------
# parasitic_sweep.py         sense-plate parasitic record
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from run_records import limit_text, load_config, number, read_log, read_values, table

ROWS = ["slew", "settling", "noise"]
BENCHES = {"settling", "noise"}
CONDITIONS = {
    "cs=1p": "Cs 1 pF, falling edge",
    "cs=5p": "Cs 5 pF, rising edge",
    "cs=5p temp=85": "Cs 5 pF, 85 C",
}


def picofarads(text):
    """Capacitance in pF from a SPICE value such as 0.5p."""
    if not text.endswith("p"):
        raise ValueError(f"{text!r} is not a value in pF")
    try:
        value = float(text[:-1])
    except ValueError:
        raise ValueError(f"{text!r} is not a value in pF") from None
    if not value > 0:
        raise ValueError(f"{text!r} is not a positive capacitance")
    return value


def split_where(where):
    """(corner, parasitic in pF, the other parameters) of a values.csv where field."""
    words = where.split()
    if not words:
        raise ValueError("empty where field")
    rest = []
    parasitic = None
    for word in words[1:]:
        name, _, value = word.partition("=")
        if not value:
            raise ValueError(f"unreadable parameter {word!r} in {where!r}")
        if name == "csns":
            parasitic = picofarads(value)
        else:
            rest.append(word)
    if parasitic is None:
        raise ValueError(f"no csns in {where!r}")
    return words[0], parasitic, " ".join(sorted(rest))


def holds(row, value):
    """True where the value is within the row's limit."""
    if "min" not in row and "max" not in row:
        raise ValueError(f"{row['name']} has no limit")
    return row.get("min", value) <= value <= row.get("max", value)


def gather(values, rows, corner, parasitics):
    """{parasitic: [(row, condition, value, holds)]} for every swept value, or ValueError."""
    by_name = {row["name"]: row for row in rows}
    wanted = set(parasitics)
    found = {}
    for name, where, value in values:
        if name not in ROWS:
            continue
        run_corner, parasitic, condition = split_where(where)
        if run_corner != corner:
            raise ValueError(f"{name} at {where!r}: corner is not {corner}")
        if parasitic not in wanted:
            raise ValueError(f"{name} at {where!r}: {parasitic:g} pF was not swept")
        found.setdefault(parasitic, []).append((name, condition, value, holds(by_name[name], value)))

    missing = []
    for parasitic in parasitics:
        lines = found.get(parasitic, [])
        for name in ROWS:
            expected = conditions_of(by_name[name])
            got = sorted(condition for row, condition, _, _ in lines if row == name)
            if got != sorted(expected):
                missing.append(f"{name} at {parasitic:g} pF: {got or 'no figure'}, expected {expected}")
    if missing:
        raise ValueError("; ".join(missing))
    for lines in found.values():
        lines.sort(key=lambda line: (ROWS.index(line[0]), line[1]))
    return found


def conditions_of(row):
    """The row's at parameters as sorted where words, one entry for each run."""
    runs = [[]]
    for name, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        runs = [run + [f"{name}={value}"] for run in runs for value in values]
    return [" ".join(sorted(run)) for run in runs]


def largest_holding(found):
    """Largest parasitic up to which every row holds at every swept value, or None."""
    largest = None
    for parasitic in sorted(found):
        if not all(line[3] for line in found[parasitic]):
            break
        largest = parasitic
    return largest


def margin(row, value):
    """Distance from the limit as a fraction of it, negative when the row fails."""
    if "min" in row:
        return (value - row["min"]) / abs(row["min"])
    return (row["max"] - value) / abs(row["max"])


def nearest_limit(lines, by_name):
    """The line of one parasitic value with the least margin."""
    return min(lines, key=lambda line: margin(by_name[line[0]], line[2]))


def failing(found):
    return [parasitic for parasitic in sorted(found) if not all(line[3] for line in found[parasitic])]


def record(config, values_path, log_path, seconds, commit, corner, parasitics):
    """Text of the record; ValueError where a figure or a run is missing."""
    rows, _ = load_config(config)
    by_name = {row["name"]: row for row in rows}
    for name in ROWS:
        if name not in by_name:
            raise ValueError(f"{config} has no {name} row")

    statuses, _ = read_log(log_path, BENCHES)
    failed = [f"{key}: {detail}" for key, (status, detail) in statuses.items() if status == "run failed"]
    if failed:
        raise ValueError("runs failed: " + "; ".join(failed))
    found = gather(read_values(values_path), rows, corner, parasitics)

    sweep = ",".join(f"{p:g}p" for p in parasitics)
    text = [
        ".. " + "-" * 78,
        ".. parasitic_sweep.rst      written by scripts/parasitic_sweep.py (make parasitic_sweep)",
        ".. " + "-" * 78,
        "",
        "khucap sense-plate parasitic",
        "============================",
        "",
        "The sense plate of the sensor (``sns``) is the inverting input of the charge",
        "amplifier, and its capacitance to ground adds to the noise gain of the loop",
        "during the transfer. The bench fixture gives it 0.5 pF (``csns``). This",
        "record gives the transfer figures as that parasitic grows, at the slow",
        "corner, where the loop is slowest.",
        "",
        "1 Run",
        "-----",
        "",
        f"The figures were made by ``make parasitic_sweep`` on commit {commit}, which",
        f"ran ``signoff sim signoff/khucap.toml settling noise --corner {corner}",
        f"--at csns={sweep}`` in {seconds} s of wall time, on the extracted ``ota``",
        "and ``bias`` and the schematics of the other cells. Each row keeps the",
        "conditions of its own configuration: slew and settling at Cs = 1 pF (falling",
        "edge) and 5 pF (rising edge), noise at Cs = 5 pF and 85 C. The figures are",
        f"read from ``values.csv`` of that run. The corner {corner} is listed below.",
        "",
    ]
    _, corners = load_config(config)
    for c in corners:
        if c["name"] == corner:
            text += [table(["Corner", "Devices", "vdd (V)", "Temperature (C)", "Resistors", "Capacitors"],
                           [[corner, c["process"], c["vdd"], c["temp"], c.get("res", ""), c.get("cap", "")]]),
                     ""]
            break
    else:
        raise ValueError(f"{corner} is not a corner of {config}")

    text += ["2 Figures", "---------", ""]
    for k, parasitic in enumerate(sorted(found), start=1):
        title = f"2.{k} csns = {parasitic:g} pF"
        lines = [[name, CONDITIONS.get(condition, condition), number(value),
                  limit_text(by_name[name]), by_name[name].get("unit", ""), "holds" if ok else "fails"]
                 for name, condition, value, ok in found[parasitic]]
        text += [title, "~" * len(title), "",
                 f"The figures with a {parasitic:g} pF parasitic are given below.", "",
                 table(["Row", "Condition", "Figure", "Limit", "Unit", "Status"], lines), ""]

    largest = largest_holding(found)
    misses = failing(found)
    text += ["3 Result", "--------", ""]
    if largest is None:
        text += [f"A row fails already at {min(found):g} pF, the smallest parasitic swept."]
    elif not misses:
        text += [f"Every row holds at every parasitic swept, up to {largest:g} pF."]
    else:
        listed = ", ".join(f"{p:g}" for p in misses)
        text += [f"Every row holds up to a parasitic of {largest:g} pF. At least one row",
                 f"fails at {listed} pF."]

    top = max(found)
    name, condition, value, _ = nearest_limit(found[top], by_name)
    text += ["", f"At {top:g} pF the figure nearest its limit is {name} ({CONDITIONS.get(condition, condition)}),",
             f"{number(value)} {by_name[name].get('unit', '')} against {limit_text(by_name[name])}."]
    return "\n".join(text) + "\n"


def main(argv):
    if len(argv) < 7:
        print("usage: parasitic_sweep.py CONFIG VALUES.csv LOG SECONDS COMMIT CORNER PF [PF ...]",
              file=sys.stderr)
        return 2
    config, values_path, log_path, seconds, commit, corner = argv[:6]
    try:
        parasitics = [float(text) for text in argv[6:]]
        if len(set(parasitics)) != len(parasitics):
            raise ValueError("a parasitic value is given twice")
        for path in (config, values_path, log_path):
            if not Path(path).is_file():
                raise ValueError(f"{path} was not written")
        text = record(config, values_path, log_path, seconds, commit, corner, parasitics)
    except ValueError as problem:
        print(f"parasitic_sweep.py: {problem}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
