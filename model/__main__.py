# ------------------------------------------------------------------------------
# __main__.py                model commands
# ------------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

from model import blocks, frontend

LIMITS = Path(__file__).resolve().parent.parent/"signoff"/"khucap.limits.toml"
USAGE = """usage: python3 -m model levels
       python3 -m model bench
       python3 -m model transfer RUNS PNG CAPTION
       python3 -m model sweep RUNS RST PNG RUN
       python3 -m model histogram RUNS RST PNG RUN"""


# ------------------------------------------------------------------------------
# Self-test levels for the logic bench
# ------------------------------------------------------------------------------

def levels(_arguments):
    down, zero, up = frontend.selftest_levels(frontend.NOMINAL)
    print(f"vout_down_v = {down:.6f}")
    print(f"vout_zero_v = {zero:.6f}")
    print(f"vout_up_v = {up:.6f}")
    return 0


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def bench(_arguments):
    from model import bench as check
    try:
        return check.main()
    except (blocks.SimulationError, ValueError, OSError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1


# ------------------------------------------------------------------------------
# Records from the bench's run folders
# ------------------------------------------------------------------------------

def corner_runs(folder):
    """{corner: run folder} of a model bench run, in the order tt, then the rest."""
    runs = {path.name: path for path in sorted(Path(folder).iterdir()) if (path/"params.json").exists()}
    if not runs:
        raise ValueError(f"{folder}: no run folder holds params.json")
    order = sorted(runs, key=lambda name: (not name.startswith("tt"), name))
    return {name: runs[name] for name in order}


def row_limit(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    matches = [row for row in rows if row["name"] == name]
    if len(matches) != 1 or "max" not in matches[0]:
        raise ValueError(f"{LIMITS}: no single row {name} with a max")
    return matches[0]["max"]


def transfer(arguments):
    from model import records
    runs, png, caption = arguments
    results, checks = {}, {}
    for corner, folder in corner_runs(runs).items():
        p = records.load_params(folder/"params.json")
        results[corner] = records.sweep(p)
        checks[corner] = records.load_check(folder/"check.json")
        print(f"{corner}: gain error {results[corner]['gain_error_pct']:.3f} %, "
              f"INL {results[corner]['inl_pct']:.4f} %")
        print(f"{'Cs (pF)':>8} {'model (V)':>10}")
        for cs, vout in zip(results[corner]["cs"], results[corner]["vout"]):
            print(f"{1e12*cs:8.1f} {vout:10.5f}")
        print(f"{'Cs (pF)':>8} {'transistors (V)':>16}")
        for cs, vout in zip(*checks[corner]):
            print(f"{1e12*cs:8.1f} {vout:16.5f}")
    records.plot_sweep(results, png, caption, checks)
    return 0


def sweep(arguments):
    from model import records
    runs, rst, png, run = arguments
    results, checks, params = {}, {}, {}
    for corner, folder in corner_runs(runs).items():
        params[corner] = records.load_params(folder/"params.json")
        results[corner] = records.sweep(params[corner])
        checks[corner] = records.load_check(folder/"check.json")
    records.plot_sweep(results, png, f"41-point sweep of the model ({run})", checks)
    Path(rst).write_text(records.sweep_record(results, checks, params, run, Path(png).name))
    return 0


def histogram(arguments):
    from model import records
    runs, rst, png, run = arguments
    limit = row_limit("noise")
    samples, params = {}, {}
    for corner, folder in corner_runs(runs).items():
        params[corner] = records.load_params(folder/"params.json")
        samples[corner] = 1e15*records.to_farads(params[corner], records.noise_samples(params[corner]))
    records.plot_histogram(samples, limit, png, f"{records.NOISE_SAMPLES} conversions a corner ({run})")
    Path(rst).write_text(records.histogram_record(samples, params, limit, run, Path(png).name))
    return 0


COMMANDS = {"levels": levels, "bench": bench, "transfer": transfer, "sweep": sweep,
            "histogram": histogram}
ARGUMENTS = {"levels": 0, "bench": 0, "transfer": 3, "sweep": 4, "histogram": 4}


def main(argv):
    if len(argv) < 2 or argv[1] not in COMMANDS or len(argv) - 2 != ARGUMENTS[argv[1]]:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        return COMMANDS[argv[1]](argv[2:])
    except (ValueError, OSError, KeyError) as problem:
        print(f"model {argv[1]}: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
