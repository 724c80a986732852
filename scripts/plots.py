# ------------------------------------------------------------------------------
# plots.py                   datasheet curves from a signoff run
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

from model.plotting import finish, pyplot

EDGE_US = 10.0


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0].split()
    if any(name not in header for name in names):
        raise ValueError(f"{path}: columns {header}, wanted {names}")
    columns = {name: [] for name in names}
    for line in lines[1:]:
        cells = line.split()
        if len(cells) != len(header):
            raise ValueError(f"{path}: ragged row {line!r}")
        for name in names:
            value = float(cells[header.index(name)])
            if not math.isfinite(value):
                raise ValueError(f"{path}: {name} is not finite")
            columns[name].append(value)
    if len(columns[names[0]]) < 3:
        raise ValueError(f"{path}: fewer than three rows")
    return [columns[name] for name in names]


def runs(spec, bench, filename):
    """{run name: file} of one bench at the nominal reference, tt first."""
    folder = Path(spec)/bench
    found = {path.parent.name: path for path in sorted(folder.glob(f"*/{filename}"))
             if "_iref_" not in path.parent.name}
    if not found:
        raise ValueError(f"{folder}: no run wrote {filename}")
    return dict(sorted(found.items(), key=lambda item: (not item[0].startswith("tt"), item[0])))


def settling(spec, png, caption):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    for name, path in runs(spec, "settling", "settling_wave.txt").items():
        time, vout, sns = read_columns(path, ["time", "v(vout)", "v(sns)"])
        keep = [k for k, t in enumerate(time) if EDGE_US - 0.2 <= t*1e6 <= EDGE_US + 2.0]
        shifted = [time[k]*1e6 - EDGE_US for k in keep]
        top.plot(shifted, [vout[k] for k in keep], label=name.replace("_", " "))
        bottom.plot(shifted, [1e3*(sns[k] - sns[keep[0]]) for k in keep])
    finish(plt, figure, [top, bottom], "time from the transfer edge (us)", ["vout (V)", "sns step (mV)"],
           png, caption)


def loop(spec, png, caption):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    for name, path in runs(spec, "loop", "loop_gain.txt").items():
        frequency, gain, phase = read_columns(path, ["frequency", "tdb", "tph"])
        top.semilogx(frequency, gain, label=name.replace("_", " "))
        bottom.semilogx(frequency, phase)
    top.axhline(0, color="k", linewidth=0.6)
    finish(plt, figure, [top, bottom], "frequency (Hz)", ["loop gain (dB)", "phase (deg)"], png, caption)


def main(argv):
    if len(argv) != 4 or argv[0] not in ("settling", "loop"):
        print("usage: python3 -m scripts.plots settling|loop SPEC_FOLDER PNG CAPTION", file=sys.stderr)
        return 2
    try:
        {"settling": settling, "loop": loop}[argv[0]](*argv[1:])
    except (ValueError, OSError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
