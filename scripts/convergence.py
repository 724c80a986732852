# ------------------------------------------------------------------------------
# convergence.py             figure moves between two solver tolerances
# ------------------------------------------------------------------------------

import sys

import run_records

# row: (kind of move, bound)
BOUNDS = {
    "settling":     ("relative", 2.0),     # percent of the figure
    "nonlinearity": ("absolute", 0.005),   # percentage points of the span
}


def read_values(path):
    """Return {(row, where): value} from a values.csv table."""
    return {(row, where): value for row, where, value in run_records.read_values(path)}


def moves(base, tight):
    """Return (row, where, base, tight, move, bound, kind) for every bounded figure in base."""
    result = []
    for (row, where), value in sorted(base.items()):
        if row not in BOUNDS:
            continue
        if (row, where) not in tight:
            raise ValueError(f"{row} at {where} is missing from the tight run")
        kind, bound = BOUNDS[row]
        other = tight[(row, where)]
        if kind == "relative":
            move = 100 * abs(other - value) / abs(value)
        else:
            move = abs(other - value)
        result.append((row, where, value, other, move, bound, kind))
    if not result:
        raise ValueError("no settling or nonlinearity figure in the base run")
    return result


def worst(table, row):
    """Largest move of one row."""
    return max(entry[4] for entry in table if entry[0] == row)


def main(argv):
    if len(argv) != 2:
        print("usage: convergence.py BASE_VALUES.csv TIGHT_VALUES.csv", file=sys.stderr)
        return 2
    table = moves(read_values(argv[0]), read_values(argv[1]))
    failed = False
    for row, where, value, other, move, bound, kind in table:
        unit = "%" if kind == "relative" else "points"
        verdict = "ok" if move < bound else "too large"
        failed |= move >= bound
        print(f"{row:<13} {where:<16} {value:12.6g} {other:12.6g}  move {move:.4g} {unit} (bound {bound}) {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
