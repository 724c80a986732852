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
       python3 -m model histogram RUNS RST PNG RUN
       python3 -m model table RUNS RST RUN"""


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
    """{corner: run folder} of a model bench run, tt, ss_cold and ff_hot first."""
    runs = {label(path.name): path for path in sorted(Path(folder).iterdir()) if (path/"params.json").exists()}
    if not runs:
        raise ValueError(f"{folder}: no run folder holds params.json")
    first = ["tt", "ss_cold", "ff_hot"]
    order = sorted(runs, key=lambda name: (first.index(name.split(",")[0]) if name.split(",")[0] in first
                                           else len(first), name))
    return {name: runs[name] for name in order}


def label(folder_name):
    """Corner of a run folder, with the temperature that --at gave it (tt_temp_85.0: tt, 85 C)."""
    if "_temp_" not in folder_name:
        return folder_name
    corner, temp = folder_name.split("_temp_")
    return f"{corner}, {float(temp):g} C"


def row_limit(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    matches = [row for row in rows if row["name"] == name]
    if len(matches) != 1 or "max" not in matches[0]:
        raise ValueError(f"{LIMITS}: no single row {name} with a max")
    return matches[0]["max"]


def transfer(arguments):
    from model import sweep_histogram
    runs, png, caption = arguments
    results, checks = {}, {}
    for corner, folder in corner_runs(runs).items():
        p = sweep_histogram.load_params(folder/"params.json")
        results[corner] = sweep_histogram.sweep(p)
        checks[corner] = sweep_histogram.load_check(folder/"check.json")
        print(f"{corner}: gain error {results[corner]['gain_error_pct']:.3f} %, "
              f"INL {results[corner]['inl_pct']:.4f} %")
        print(f"{'Cs (pF)':>8} {'model (V)':>10}")
        for cs, vout in zip(results[corner]["cs"], results[corner]["vout"]):
            print(f"{1e12*cs:8.1f} {vout:10.5f}")
        print(f"{'Cs (pF)':>8} {'transistors (V)':>16}")
        for cs, vout in zip(*checks[corner]):
            print(f"{1e12*cs:8.1f} {vout:16.5f}")
    sweep_histogram.plot_sweep(results, png, caption, checks)
    return 0


def sweep(arguments):
    from model import sweep_histogram
    runs, rst, png, run = arguments
    results, checks, params = {}, {}, {}
    for corner, folder in corner_runs(runs).items():
        params[corner] = sweep_histogram.load_params(folder/"params.json")
        results[corner] = sweep_histogram.sweep(params[corner])
        checks[corner] = sweep_histogram.load_check(folder/"check.json")
    sweep_histogram.plot_sweep(results, png, f"41-point sweep of the model ({run})", checks)
    Path(rst).write_text(sweep_histogram.sweep_record(results, checks, params, run, Path(png).name))
    return 0


def histogram(arguments):
    from model import sweep_histogram
    runs, rst, png, run = arguments
    limit = row_limit("noise")
    samples, params = {}, {}
    for corner, folder in corner_runs(runs).items():
        params[corner] = sweep_histogram.load_params(folder/"params.json")
        samples[corner] = 1e15*sweep_histogram.to_farads(params[corner], sweep_histogram.noise_samples(params[corner]))
    sweep_histogram.plot_histogram(samples, limit, png, f"{sweep_histogram.NOISE_SAMPLES} conversions a corner ({run})")
    Path(rst).write_text(sweep_histogram.histogram_record(samples, params, limit, run, Path(png).name))
    return 0


# figure, label, unit, as the model bench prints them
TABLE_FIGURES = [
    ("error_mv",       "Settled output, model less transistors, worst of 1 to 5 pF", "mV"),
    ("gm_us",          "OTA Gm at vrst", "uS"),
    ("gm_loop_us",     "Gm that gives the loop's time constant", "uS"),
    ("iout_50mv_ua",   "OTA output current at Vid = 50 mV", "uA"),
    ("tau_ns",         "Closed-loop time constant, Cs = 5 pF", "ns"),
    ("settle_us",      "Settling to 0.05%, Cs = 5 pF", "us"),
    ("slew_v_per_us",  "Slew, 20 to 80%, Cs = 5 pF", "V/us"),
    ("q_inj_fc",       "Charge injected into sns when ph1e opens", "fC"),
    ("q_ph1_fc",       "Charge injected into vout when ph1 opens, which the OTA removes", "fC"),
    ("s_in_nv_rthz",   "OTA input noise density at 1 MHz", "nV/rtHz"),
    ("noise_ff",       "Noise a sample, Cs = 5 pF, at the corner's temperature", "fF rms"),
    ("cf_pf",          "Cf", "pF"),
]


def table(arguments):
    from model import blocks, sweep_histogram
    runs, rst, run = arguments
    corners = corner_runs(runs)
    names = [name for name, _, _ in TABLE_FIGURES]
    values = {corner: blocks.parse_figures((folder/"command.log").read_text(), names)
              for corner, folder in corners.items()}
    rows = [[label, unit] + [f"{values[corner][name]:.4g}" for corner in corners]
            for name, label, unit in TABLE_FIGURES]
    Path(rst).write_text(f".. Written by model/__main__.py from the model bench of {run}. Do not edit.\n\n"
                         + sweep_histogram.table(["Figure", "Unit"] + list(corners), rows) + "\n")
    return 0


COMMANDS = {"levels": levels, "bench": bench, "transfer": transfer, "sweep": sweep,
            "histogram": histogram, "table": table}
ARGUMENTS = {"levels": 0, "bench": 0, "transfer": 3, "sweep": 4, "histogram": 4, "table": 3}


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
