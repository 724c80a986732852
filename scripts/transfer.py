# ------------------------------------------------------------------------------
# transfer.py                sensor value check and transfer-curve plot
# ------------------------------------------------------------------------------

import math
import re
import sys

CS_MIN_PF = 0.5
CS_MAX_PF = 6.0

ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s*$")


def check_cs(text):
    """Return the sensor value in pF, or None for the full sweep."""
    if text.strip() == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"CS={text!r} is not a number; give the sensor value in pF, such as CS=2.5")
    if not math.isfinite(value) or not CS_MIN_PF <= value <= CS_MAX_PF:
        raise ValueError(f"CS={text} is outside {CS_MIN_PF} to {CS_MAX_PF} pF")
    return value


def read_transfer(path):
    """Read the cs_v, vo_v table that the linearity bench prints; return pF and V lists."""
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = [line for line in lines if line.startswith("Index")]
    if len(header) != 1 or header[0].split()[1:] != ["cs_v", "vo_v"]:
        raise ValueError(f"{path}: no 'Index cs_v vo_v' header")

    cs_pf, vout = [], []
    start = lines.index(header[0]) + 1
    for line in lines[start:]:
        if line.startswith("-") or not line.strip():
            continue
        match = ROW.match(line)
        if not match or int(match.group(1)) != len(cs_pf):
            raise ValueError(f"{path}: unreadable row {line!r}")
        cap, volt = float(match.group(2)), float(match.group(3))
        if not (math.isfinite(cap) and math.isfinite(volt)):
            raise ValueError(f"{path}: non-finite value in {line!r}")
        cs_pf.append(cap * 1e12)
        vout.append(volt)

    if not cs_pf:
        raise ValueError(f"{path}: no data rows")
    return cs_pf, vout


def plot(cs_pf, vout, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ideal = [0.9 + 0.2 * (c - 3.0) for c in cs_pf]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    top.plot(cs_pf, vout, "o-", label="transistors, tt")
    top.plot(cs_pf, ideal, "--", label="0.9 V + 0.2 V/pF (Cs - 3 pF)")
    top.set_ylabel("vout (V)")
    top.legend(fontsize=8)
    top.grid(True)
    bottom.plot(cs_pf, [1000 * (v - i) for v, i in zip(vout, ideal)], "o-")
    bottom.set_xlabel("Cs (pF)")
    bottom.set_ylabel("error (mV)")
    bottom.grid(True)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def main(argv):
    if len(argv) >= 2 and argv[0] == "check":
        try:
            check_cs(argv[1])
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        return 0

    if len(argv) == 3 and argv[0] == "plot":
        cs_pf, vout = read_transfer(argv[1])
        print(f"{'Cs (pF)':>8} {'vout (V)':>10}")
        for cap, volt in zip(cs_pf, vout):
            print(f"{cap:8.2f} {volt:10.5f}")
        if len(cs_pf) > 1:
            plot(cs_pf, vout, argv[2])
            print(f"wrote {argv[2]}")
        return 0

    print("usage: transfer.py check CS | plot TABLE PNG", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
