#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# load_sweep.py              settling, slew and noise against load at vout
# ------------------------------------------------------------------------------
# Runs the settling bench (cs = 1p falling, 5p rising) and the noise bench with a
# bench capacitor cxl added at vout, at one corner, one signoff run at a time,
# and prints an RST table. The time constant and the -3 dB frequency of the
# noise gain come from the noise bench: at the corner's own temperature (the
# settling conditions) and at 85 C (the noise row).
#
#   benches/load_sweep.py [--corner ss_cold] [--temp -20] LOAD ...   (LOAD in pF)

import argparse
import re
import subprocess
import sys

CONFIG = "signoff/khucap.toml"


def run(bench, corner, *at):
    cmd = ["signoff", "sim", "-j", "2", CONFIG, bench, "--corner", corner]
    for a in at:
        cmd += ["--at", a]
    out = subprocess.run(cmd, capture_output=True, text=True).stdout
    rows = {}
    for line in out.splitlines():
        if not line.startswith(bench + " "):
            continue
        head, _, body = line.partition(": ")
        figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", body))
        rows[head] = {k: float(v) for k, v in figures.items()}
    if not rows:
        sys.exit(f"no figures from {' '.join(cmd)}:\n{out}")
    return rows


def one(rows, key):
    for head, figures in rows.items():
        if key in head:
            return figures
    sys.exit(f"no run matching {key}")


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
