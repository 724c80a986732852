#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py                   logic bench and reset test in Icarus
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ("vout_down_v", "vout_zero_v", "vout_up_v")
SOURCES = {
    "logic_tb": ["rtl/khucap_ctrl.sv", "tb/khucap_model.sv", "tb/khucap_ctrl_tb.sv"],
    "reset_tb": ["rtl/khucap_ctrl.sv", "tb/khucap_ctrl_reset_tb.sv"],
}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_figures(text, names):
    """Values of the lines 'name = number', each name printed exactly once."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"unparsed line: {line.strip()}") from None
        if not math.isfinite(number):
            raise ValueError(f"unparsed line: {line.strip()}")
        found[name] = number
    absent = [name for name in names if name not in found]
    if absent:
        raise ValueError(f"no line for {', '.join(absent)}")
    return found


def read_count(text, name):
    value = read_figures(text, [name])[name]
    if value < 0 or not value.is_integer():
        raise ValueError(f"{name} = {value} is not a count")
    return int(value)


def corner_value(environment, name):
    text = environment.get(name)
    if text is None:
        raise BenchError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name}={text} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{name}={text} is not a positive number")
    return value


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return result.stdout


def main(environment):
    run_dir = Path(environment.get("SIGNOFF_DIR", ""))
    if not environment.get("SIGNOFF_DIR") or not run_dir.is_dir():
        raise BenchError("SIGNOFF_DIR is not a folder")
    fs = corner_value(environment, "SIGNOFF_FS")
    vthl = corner_value(environment, "SIGNOFF_VTHL")
    vthh = corner_value(environment, "SIGNOFF_VTHH")

    text = run([sys.executable, "-m", "model", "levels"], run_dir / "levels.log")
    levels = read_figures(text, LEVELS)

    for bench, sources in SOURCES.items():
        run(["iverilog", "-g2012", "-Wall", "-o", run_dir / f"{bench}.vvp", *sources],
            run_dir / f"{bench}.compile.log")

    period = f"+period_ns={1e9/fs:.6g}"
    plusargs = [period, f"+vthl_v={vthl:.6g}", f"+vthh_v={vthh:.6g}"]
    plusargs += [f"+{name}={levels[name]:.6g}" for name in LEVELS]
    text = run(["vvp", "-n", run_dir / "logic_tb.vvp", *plusargs], run_dir / "logic_tb.log")
    failures = read_count(text, "failures")
    for line in text.splitlines():
        if line.startswith("FAIL "):
            print(line)
    text = run(["vvp", "-n", run_dir / "reset_tb.vvp", period], run_dir / "reset_tb.log")
    unknown = read_count(text, "unknown_outputs")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main(os.environ)
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
