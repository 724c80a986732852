# ------------------------------------------------------------------------------
# crossings.py               crossing record from a signoff sim run
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from run_records import limit_text, load_config, read_log, table

# blocks in the order of the record, with their benches
BLOCKS = [
    ("OTA and bias", "ota_dc"),
    ("Charge-amplifier loop", "loop"),
    ("Switches and conversion", "settling"),
    ("Switches and conversion", "linearity"),
    ("Window comparator", "comparator"),
    ("Test mux", "testmux"),
    ("Whole front end", "power"),
    ("Supply ripple", "psr"),
]
NOT_PRINTED = "not printed"
RUN_FAILED = "run failed"


def split_where(where, corners):
    """(corner, rest) of a run's where text, as 'ss_hot cs=1p'."""
    words = where.split()
    if not words or words[0] not in corners:
        raise ValueError(f"unknown corner in {where!r}")
    return words[0], " ".join(words[1:])


def grid(runs, bench, corners):
    """{(at, figure): {corner: text}} for one bench; failed runs fill every figure."""
    cells = {}
    failed = {}
    for (name, where), figures in runs.items():
        if name != bench:
            continue
        corner, at = split_where(where, corners)
        if figures is None:
            failed.setdefault(at, []).append(corner)
            continue
        for figure, text in figures.items():
            cells.setdefault((at, figure), {})[corner] = text
    for at, failed_corners in failed.items():
        keys = [key for key in cells if key[0] == at] or [(at, "(every figure)")]
        for key in keys:
            for corner in failed_corners:
                cells.setdefault(key, {})[corner] = RUN_FAILED
    return cells


def record(config, log_path, seconds, commit, crossing_names, blocks=BLOCKS):
    """Return (text, problems) of the crossing record."""
    rows, corners = load_config(config)
    corner_by_name = {c["name"]: c for c in corners}
    for name in crossing_names:
        if name not in corner_by_name:
            raise ValueError(f"crossing {name!r} is not a corner of {config}")
    benches = [bench for _, bench in blocks]
    problems = []
    if Path(log_path).exists():
        statuses, runs = read_log(log_path, set(benches))
    else:
        statuses, runs = {}, {}
        problems.append(f"{log_path} was not written")

    rows_of = {}
    for row in rows:
        rows_of.setdefault(row["figure"], []).append(row)

    text = [
        ".. " + "-" * 78,
        ".. crossings.rst            written by scripts/crossings.py (make crossings)",
        ".. " + "-" * 78,
        "",
        "khucap corner crossings",
        "=======================",
        "",
        "The three corners of the specification pair slow devices with low supply,",
        "cold and high RC, and fast devices with high supply, heat and low RC. The",
        "crossings below combine the ranges of the specification in the other ways.",
        "Each block's shortest bench and the supply-ripple bench are run once at",
        "each of them.",
        "",
        "1 Run",
        "-----",
        "",
        f"The figures were made by ``make crossings`` on commit {commit}, which ran",
        f"``signoff sim build/crossings.toml {' '.join(benches)} --corner",
        f"{','.join(crossing_names)} --samples 0`` in {seconds} s of wall time, on the",
        "extracted ``ota`` and ``bias`` and the schematics of the other cells. The",
        "configuration is ``signoff/khucap.toml`` with the corners of",
        "``benches/crossings.toml`` appended, and its bench levels are those of the",
        "locked corners. The crossings are listed below.",
        "",
    ]
    corner_lines = []
    for name in crossing_names:
        c = corner_by_name[name]
        corner_lines.append([name, c["process"], c["vdd"], c["temp"], c.get("res", ""), c.get("cap", "")])
    text += [table(["Crossing", "Devices", "vdd (V)", "Temperature (C)", "Resistors", "Capacitors"],
                   corner_lines), ""]

    text += [
        "2 Figures",
        "---------",
        "",
        "Every figure that a bench prints is given below as printed, with the rows",
        "that judge it and their limits. A row whose limit names fewer corners is",
        "judged here at the crossings too, because ``--corner`` replaces each row's",
        "corners.",
        "",
    ]
    section = 0
    for block, bench in blocks:
        section += 1
        title = f"2.{section} {block}, ``{bench}``"
        text += [title, "~" * len(title), ""]
        cells = grid(runs, bench, crossing_names)
        if not cells:
            problems.append(f"{bench}: no run in the log")
            text += ["No run of this bench was reported.", ""]
            continue
        lines = []
        for (at, figure), by_corner in sorted(cells.items()):
            judged = rows_of.get(f"{bench}.{figure}", [])
            limits = "; ".join(f"{row['name']} {limit_text(row)}" for row in judged)
            label = f"{figure} ({at})" if at else figure
            line = [label, limits]
            for corner in crossing_names:
                value = by_corner.get(corner, NOT_PRINTED)
                if value == NOT_PRINTED:
                    problems.append(f"{bench} {label} at {corner}: not printed")
                line.append(value)
            lines.append(line)
        text += [f"The figures of ``{bench}`` are given below.", "",
                 table(["Figure", "Rows and limits"] + crossing_names, lines), ""]

    text += [
        "3 Verdicts",
        "----------",
        "",
        "The verdict of ``signoff sim`` on each row, at its worst crossing, is",
        "listed below with runs that failed.",
        "",
    ]
    verdict_lines = [[name, status, detail.replace("|", "/")] for name, (status, detail) in statuses.items()]
    if verdict_lines:
        text += [table(["Row or run", "Verdict", "Figure"], verdict_lines)]
    else:
        problems.append("no verdict in the log")
        text += ["No verdict was reported."]
    for name, (status, _) in statuses.items():
        if status == RUN_FAILED:
            problems.append(f"{name}: run failed")
    return "\n".join(text) + "\n", problems


def main(argv):
    if len(argv) != 5:
        print("usage: crossings.py CONFIG LOG SECONDS COMMIT CROSSINGS", file=sys.stderr)
        return 2
    config, log_path, seconds, commit, names = argv
    text, problems = record(config, log_path, seconds, commit, names.split(","))
    print(text, end="")
    for problem in problems:
        print(f"crossings.py: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
