# ------------------------------------------------------------------------------
# mismatch.py                mismatch record from a signoff sim run
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from run_records import corner_of, load_config, number, read_log, read_values, table

SEED = re.compile(r"^\.option seed=(\d+)", re.MULTILINE)
MISSING = "missing"


def spread(values):
    """(mean, sigma, 3 sigma) from the two 3-sigma values about the mean."""
    if len(values) != 2:
        raise ValueError(f"expected the two 3-sigma values, got {len(values)}")
    low, high = min(values), max(values)
    mean = 0.5 * (low + high)
    sigma = (high - low) / 6
    return mean, sigma, 3 * sigma


def margins(values, edge_low, edge_high):
    """Distance from the 3-sigma values to each window edge; negative outside."""
    low, high = min(values), max(values)
    return low - edge_low, edge_high - high


def gather(values, rows, corners):
    """{row: {corner: [values]}} for the sampled rows; absent entries stay absent."""
    names = {row["name"] for row in rows}
    found = {}
    for row, where, value in values:
        if row not in names:
            continue
        corner = corner_of(where)
        if corner not in corners:
            raise ValueError(f"unknown corner {corner!r} for {row}")
        if "sample" not in where and "3sigma" not in where:
            continue
        found.setdefault(row, {}).setdefault(corner, []).append(value)
    return found


def seeds(out):
    """{(bench, corner): [seeds]} from the decks of the sample runs."""
    found = {}
    for deck in sorted(Path(out, "spec").glob("*/*_sample_*/run.sp")):
        bench = deck.parent.parent.name
        corner = deck.parent.name.split("_sample_")[0]
        match = SEED.search(deck.read_text())
        if not match:
            raise ValueError(f"{deck}: no seed")
        found.setdefault((bench, corner), []).append(int(match.group(1)))
    return {key: sorted(value) for key, value in found.items()}


def seed_text(numbers):
    if not numbers:
        return "none found"
    if numbers == list(range(numbers[0], numbers[-1] + 1)):
        return f"{numbers[0]} to {numbers[-1]}"
    return ", ".join(str(n) for n in numbers)


def record(config, runs, seconds, commit):
    """Return (text, problems) of the mismatch record from [(out, log)] runs."""
    rows, corners = load_config(config)
    corner_names = [c["name"] for c in corners]
    sampled = [row for row in rows if "samples" in row]
    benches = {row["figure"].split(".")[0] for row in sampled}
    problems = []

    values = []
    statuses = {}
    seed_lists = {}
    for out, log_path in runs:
        values_path = Path(out, "spec", "values.csv")
        if values_path.exists():
            values += read_values(values_path)
        else:
            problems.append(f"{values_path} was not written")
        if Path(log_path).exists():
            statuses.update(read_log(log_path, benches)[0])
        else:
            problems.append(f"{log_path} was not written")
        if Path(out, "spec").exists():
            seed_lists.update(seeds(out))
    found = gather(values, sampled, corner_names)

    def cell(name, corner):
        entry = found.get(name, {}).get(corner)
        if entry is None:
            problems.append(f"{name} at {corner}: no value")
        return entry

    by_name = {row["name"]: row for row in sampled}
    run_corners = [c for c in corner_names if any(c in v for v in found.values())] or corner_names[:3]
    edges = {c["name"]: (c["params"]["vthl"], c["params"]["vthh"]) for c in corners}

    text = [
        ".. " + "-" * 78,
        ".. mismatch.rst             written by scripts/mismatch.py (make mismatch)",
        ".. " + "-" * 78,
        "",
        "khucap mismatch",
        "===============",
        "",
        "Device mismatch moves the output offset of a conversion, the trip points of",
        "the two StrongARM latches and the level of the self-test's zero step. These",
        "figures come from fixed-seed samples at tt and at the two extreme corners.",
        "",
        "1 Run",
        "-----",
        "",
        f"The figures were made on commit {commit} by ``signoff sim",
        "build/mismatch.toml BENCH --corner tt,ss_cold,ff_hot``, run for offset and",
        "selftest and then for comparator as ``make mismatch`` runs it, on the",
        "extracted ``ota`` and ``bias`` and the schematics of the other cells, in",
        f"{seconds} s of wall time.",
        "The configuration is ``signoff/khucap.toml`` with the rows of",
        "``benches/mismatch.toml`` appended. ``signoff sim`` runs the samples of a",
        "row at each corner named by ``--corner``, and sample k uses seed k at every",
        "corner, as the decks of the runs show.",
        "",
        "The seeds found in the decks of the sample runs are listed below.",
        "",
    ]
    seed_lines = []
    for bench in sorted(benches):
        for corner in run_corners:
            numbers = seed_lists.get((bench, corner), [])
            if not numbers:
                problems.append(f"{bench} at {corner}: no sample run")
            seed_lines.append([bench, corner, seed_text(numbers)])
    text += [table(["Bench", "Corner", "Seeds"], seed_lines), ""]

    def spread_lines(names):
        lines = []
        for name in names:
            row = by_name[name]
            for corner in run_corners:
                entry = cell(name, corner)
                label = [name, corner, row["samples"]]
                if entry is None:
                    lines.append(label + [MISSING] * 3)
                    continue
                mean, sigma, three = spread(entry)
                lines.append(label + [number(mean), number(sigma), number(three)])
        return lines

    text += [
        "2 Output offset",
        "---------------",
        "",
        "The offset is the output at Cs = 3 pF less 0.9 V (``offset`` bench). Its",
        "mean, sigma and 3 sigma in mV are given below.",
        "",
        table(["Row", "Corner", "Samples", "Mean", "Sigma", "3 sigma"], spread_lines(["offset_mismatch"])),
        "",
        "3 Comparator trip points",
        "------------------------",
        "",
        "Each trip point is the level of ``vout`` at which the latch's decision",
        "changes, less its threshold (vthh for ``cmp_hi``, vthl for ``cmp_lo``),",
        "found by the ``comparator`` bench inside the front end at the zero step.",
        "A 1 pF bench capacitor on the sense plate sets ``vout``, and one fixture",
        "strobe a conversion makes each decision. The search brackets the trip",
        "point to 1 mV and takes the middle of the bracket.",
        "Mean, sigma and 3 sigma in mV are",
        "given below.",
        "",
        table(["Row", "Corner", "Samples", "Mean", "Sigma", "3 sigma"],
              spread_lines(["comparator_hi_mismatch", "comparator_lo_mismatch"])),
        "",
        "4 Self-test zero step",
        "---------------------",
        "",
        "The zero step must keep 15 mV to each window edge at 3 sigma, which is",
        "the range of the row selftest_zero_window. The table gives its sampled",
        "level at the ADC sample and the distance from the 3-sigma values to each",
        "edge, in mV.",
        "",
    ]
    zero_lines = []
    for corner in run_corners:
        entry = cell("selftest_zero_window", corner)
        if entry is None:
            zero_lines.append([corner] + [MISSING] * 5)
            continue
        mean, sigma, three = spread(entry)
        low_margin, high_margin = margins(entry, *edges[corner])
        zero_lines.append([corner, number(mean, 5), number(1000 * sigma), number(1000 * three),
                           number(1000 * low_margin), number(1000 * high_margin)])
    text += [table(["Corner", "Mean (V)", "Sigma", "3 sigma", "To vthl", "To vthh"], zero_lines), ""]

    text += [
        "5 Verdicts",
        "----------",
        "",
        "The verdict of ``signoff sim`` on each sampled row, at its worst corner, is",
        "listed below. The self-test verdict must hold in every sample.",
        "",
    ]
    verdict_lines = []
    for row in sampled:
        status, detail = statuses.get(row["name"], ("not reported", ""))
        if status == "not reported":
            problems.append(f"{row['name']}: no verdict in the log")
        verdict_lines.append([row["name"], status, detail.replace("|", "/")])
    text += [table(["Row", "Verdict", "Figure"], verdict_lines), ""]

    failed_runs = [(key, detail) for key, (status, detail) in statuses.items() if status == "run failed"]
    text += ["6 Failures", "----------", ""]
    if failed_runs or problems:
        text += ["The following runs failed or left figures out.", ""]
        text += [table(["Item", "Message"], [[key, detail] for key, detail in failed_runs]
                       + [[p, "missing from the record"] for p in problems])]
    else:
        text += ["Every run finished and every sampled figure was recorded."]
    return "\n".join(text) + "\n", problems + [key for key, _ in failed_runs]


def main(argv):
    if len(argv) < 5 or len(argv) % 2 == 0:
        print("usage: mismatch.py CONFIG SECONDS COMMIT OUT LOG [OUT LOG ...]", file=sys.stderr)
        return 2
    config, seconds, commit = argv[:3]
    runs = list(zip(argv[3::2], argv[4::2]))
    text, problems = record(config, runs, seconds, commit)
    print(text, end="")
    for problem in problems:
        print(f"mismatch.py: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
