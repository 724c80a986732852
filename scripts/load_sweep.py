#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# load_sweep.py              settling, slew and noise against load at vout
# ------------------------------------------------------------------------------

import argparse
import subprocess
import sys

from run_records import parse_log

CONFIG = "signoff/khucap.toml"


def run(bench, corner, *at):
    cmd = ["signoff", "sim", "-j", "2", CONFIG, bench, "--corner", corner]
    for a in at:
        cmd += ["--at", a]
    out = subprocess.run(cmd, capture_output=True, text=True).stdout
    try:
        return figures(out, bench)
    except ValueError as error:
        sys.exit(f"{error} from {' '.join(cmd)}:\n{out}")


def figures(text, bench):
    """{where: {figure: value}} of one bench's runs in signoff sim output."""
    _, runs = parse_log(text, {bench})
    found = {}
    for (_, where), printed in runs.items():
        if printed is None:
            raise ValueError(f"{bench} {where}: run failed")
        found[where] = {key: float(value) for key, value in printed.items()}
    if not found:
        raise ValueError(f"no {bench} figures")
    return found


def one(runs, key):
    """Figures of the single run at the nominal reference whose where names key."""
    matches = [printed for where, printed in runs.items()
               if key in where.split() and not any(word.startswith("iref=") for word in where.split())]
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} runs match {key}")
    return matches[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--temp", default="-20")
    parser.add_argument("loads", nargs="+", type=float)
    args = parser.parse_args()

    header = ["Added load", "f-3dB", "tau", "tau 85 C", "Slew 1p fall", "Slew 5p rise",
              "Settling 1p", "Settling 5p", "Noise 85 C", "Transfer", "Below 100 kHz"]
    units = ["pF", "MHz", "ns", "ns", "V/us", "V/us", "us", "us", "fF", "fF", "fF"]
    table = []
    for load in args.loads:
        cxl = f"cxl={load:g}p"
        settle = run("settling", args.corner, cxl)
        s1, s5 = one(settle, "cs=1p"), one(settle, "cs=5p")
        cold = one(run("noise", args.corner, cxl, f"temp={args.temp}"), "cs=5p")
        hot = one(run("noise", args.corner, cxl), "cs=5p")
        table.append([f"{load:g}", f"{cold['f3db'] / 1e6:.2f}", f"{cold['tau_ns']:.0f}",
                      f"{hot['tau_ns']:.0f}",
                      f"{s1['slew_v_per_us']:.2f}", f"{s5['slew_v_per_us']:.2f}",
                      f"{s1['settle_us']:.2f}", f"{s5['settle_us']:.2f}",
                      f"{hot['noise_ff']:.3f}", f"{hot['noise_transfer_ff']:.3f}",
                      f"{hot['noise_lf_ff']:.3f}"])
        print(" ".join(table[-1]), file=sys.stderr, flush=True)

    cols = [header, units] + table
    widths = [max(len(row[i]) for row in cols) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    print(rule)
    print("  ".join(h.ljust(w) for h, w in zip(header, widths)))
    print("  ".join(u.ljust(w) for u, w in zip(units, widths)))
    print(rule)
    for row in table:
        print("  ".join(v.ljust(w) for v, w in zip(row, widths)))
    print(rule)


if __name__ == "__main__":
    main()
