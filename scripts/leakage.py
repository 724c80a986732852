# ------------------------------------------------------------------------------
# leakage.py                 leaking-sensor record
# ------------------------------------------------------------------------------

import math
import sys
import textwrap
from pathlib import Path

from load_sweep import figures
from run_records import number, table

CF = 4e-12
PRINTED = ["rleak_ohm", "vcm_v", "vexc_v", "t_ph1ex_us", "t_ph1x_us", "t_ph2_us", "t_adc_us",
           "t_early_us", "vout_ref_v", "vout_leak_v", "gain_v_per_pf", "shift_mv", "shift_early_mv"]


# ------------------------------------------------------------------------------
# Formula
# ------------------------------------------------------------------------------

def transfer_term_mv(run, cf=CF):
    """Shift from vcm/R drawn off the sense node from the ph2 edge to the ADC sample."""
    seconds = (run["t_adc_us"] - run["t_ph2_us"]) * 1e-6
    return 1e3 * run["vcm_v"] * seconds / (run["rleak_ohm"] * cf)


def interval_term_mv(run, start="t_ph1ex_us", cf=CF):
    """Shift from (vexc - vcm)/R fed into the isolated sense node before the ph2 edge."""
    seconds = (run["t_ph2_us"] - run[start]) * 1e-6
    return -1e3 * (run["vexc_v"] - run["vcm_v"]) * seconds / (run["rleak_ohm"] * cf)


def predicted_mv(run, start="t_ph1ex_us", cf=CF):
    return transfer_term_mv(run, cf) + interval_term_mv(run, start, cf)


def slope_mv_per_us(run):
    """Slope of the shift over the last stretch before the sample."""
    return (run["shift_mv"] - run["shift_early_mv"]) / (run["t_adc_us"] - run["t_early_us"])


def ideal_slope_mv_per_us(run, cf=CF):
    return 1e-3 * run["vcm_v"] / (run["rleak_ohm"] * cf)


def lag_ns(run):
    """Time of ramp by which the run falls short of the formula."""
    return 1e3 * (predicted_mv(run) - run["shift_mv"]) / slope_mv_per_us(run)


def equivalent_ff(run):
    """Sensor change in fF that moves the output as far as the shift."""
    return run["shift_mv"] / run["gain_v_per_pf"]


def lags_by_vexc(runs):
    groups = {}
    for run in runs:
        groups.setdefault(run["vexc_v"], []).append(lag_ns(run))
    return groups


def percent(measured, predicted):
    return 100 * (measured - predicted) / predicted


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_runs(text):
    """[run] from signoff sim output of the leakage bench, largest resistance first."""
    runs = []
    for where, printed in figures(text, "leakage").items():
        missing = [name for name in PRINTED if name not in printed]
        if missing:
            raise ValueError(f"leakage {where}: {', '.join(missing)} not printed")
        if not all(math.isfinite(printed[name]) for name in PRINTED):
            raise ValueError(f"leakage {where}: a figure is not finite")
        if not printed["rleak_ohm"] > 0:
            raise ValueError(f"leakage {where}: no leak in this run")
        if not printed["t_early_us"] < printed["t_adc_us"]:
            raise ValueError(f"leakage {where}: no time between the two samples")
        runs.append(dict(printed, where=where))
    keys = [(run["rleak_ohm"], run["vexc_v"]) for run in runs]
    if len(set(keys)) != len(keys):
        raise ValueError("a resistance and vexc are run twice")
    return sorted(runs, key=lambda run: (-run["rleak_ohm"], -run["vexc_v"]))


def interval_checks(runs):
    """[(R, vexc, measured move, move from the end of ph1e, from the end of ph1)].

    The interval term vanishes at vexc = vcm, so the shift of each other run
    less that of the run at vexc = vcm is the term as the circuit makes it.
    """
    groups = {}
    for run in runs:
        groups.setdefault(run["rleak_ohm"], []).append(run)
    checks = []
    for resistance, group in sorted(groups.items(), reverse=True):
        null = [run for run in group if math.isclose(run["vexc_v"], run["vcm_v"])]
        others = [run for run in group if not math.isclose(run["vexc_v"], run["vcm_v"])]
        if len(null) != 1 or not others:
            raise ValueError(f"{ohms(resistance)}: needs one run at vexc = vcm and one at another vexc")
        for run in others:
            checks.append((resistance, run["vexc_v"], run["shift_mv"] - null[0]["shift_mv"],
                           interval_term_mv(run, "t_ph1ex_us"), interval_term_mv(run, "t_ph1x_us")))
    return checks


def nearer_start(measured, from_ph1e, from_ph1):
    """Which end of reset the measured move points to."""
    return "ph1e" if abs(measured - from_ph1e) <= abs(measured - from_ph1) else "ph1"


def paragraph(text):
    return textwrap.wrap(text, width=78)


def ohms(value):
    for scale, suffix in [(1e9, "Gohm"), (1e6, "Mohm"), (1e3, "kohm")]:
        if value >= scale:
            return f"{value / scale:g} {suffix}"
    return f"{value:g} ohm"


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record(text, seconds, commit, corner):
    runs = read_runs(text)
    checks = interval_checks(runs)
    first = runs[0]
    product = [run for run in runs if not math.isclose(run["vexc_v"], run["vcm_v"])]
    resistances = ", ".join(ohms(r) for r in sorted({run["rleak_ohm"] for run in runs}, reverse=True))
    levels = ", ".join(f"{v:g}" for v in sorted({run["vexc_v"] for run in runs}))
    product_levels = ", ".join(f"{v:g}" for v in sorted({run["vexc_v"] for run in product}))

    shift_lines = [[ohms(run["rleak_ohm"]), f"{run['vexc_v']:g}", number(run["vout_ref_v"], 6),
                    number(run["vout_leak_v"], 6), number(run["shift_mv"]), number(equivalent_ff(run)),
                    number(predicted_mv(run)), f"{percent(run['shift_mv'], predicted_mv(run)):+.2f}"]
                   for run in runs]
    slope_lines = [[ohms(run["rleak_ohm"]), f"{run['vexc_v']:g}", number(slope_mv_per_us(run)),
                    number(ideal_slope_mv_per_us(run)),
                    f"{percent(slope_mv_per_us(run), ideal_slope_mv_per_us(run)):+.2f}",
                    f"{lag_ns(run):.0f}"] for run in runs]
    check_lines = [[ohms(r), f"{vexc:g}", number(measured), number(from_ph1e), number(from_ph1)]
                   for r, vexc, measured, from_ph1e, from_ph1 in checks]
    starts = {nearer_start(*check[2:]) for check in checks}
    moves = [percent(check[2], check[3]) for check in checks]
    slopes = [abs(percent(slope_mv_per_us(run), ideal_slope_mv_per_us(run))) for run in runs]
    shortfalls = [percent(run["shift_mv"], predicted_mv(run)) for run in runs]
    worst = max(abs(percent(run["shift_mv"], predicted_mv(run))) for run in product)
    worst_transfer = max(abs(percent(run["shift_mv"], transfer_term_mv(run))) for run in product)
    lags = [lag_ns(run) for run in runs]
    lag_spread = max(max(group) - min(group) for group in lags_by_vexc(runs).values())
    gains = [run["gain_v_per_pf"] / run["vexc_v"] * 4 for run in runs]

    out = [
        ".. " + "-" * 78,
        ".. leakage.rst              written by scripts/leakage.py (make leakage)",
        ".. " + "-" * 78,
        "",
        "khucap leaking sensor",
        "=====================",
        "",
        "A humidity film or a wet electrode puts a resistance across the sensor,",
        "between ``exc`` and ``sns``. The charge amplifier holds the sense node at",
        "``vcm``, so the current through that resistance ends on the feedback",
        "capacitor and shifts the sampled output. This record gives the shift at a",
        "3 pF sensor beside a formula for it.",
        "",
        "1 Run",
        "-----",
        "",
        f"The figures were made by ``make leakage`` on commit {commit}, which ran",
        f"``signoff sim build/leakage.toml leakage --corner {corner} --at rleak=...",
        f"--at vexc=...`` for R = {resistances} and vexc = {levels} V in {seconds} s",
        "of wall time, on the extracted ``ota`` and ``bias`` and the schematics of",
        "the other cells. The configuration is ``signoff/khucap.toml`` with the bench",
        "of ``benches/leakage.toml`` appended. Each run converts once with the leak",
        "and once with the resistor open (the reference), from the same start, reads",
        f"the output at the ADC sample and {first['t_adc_us'] - first['t_early_us']:g} us before it, and converts once more",
        "without the leak at Cs = 4 pF for the charge gain.",
        "",
        "2 Formula",
        "---------",
        "",
        "The sense switch opens at the end of ``ph1e``, and every charge that the leak",
        "brings to the sense node after that ends on Cf. Up to the ``ph2`` edge",
        "``exc`` is at ``vexc`` (driven during ``ph1``, floating after it), and a",
        "current (vexc - vcm) / R flows in. From the ``ph2`` edge to the ADC sample",
        "``exc`` is at ``vss``, and vcm / R flows out. The shift of the sampled output",
        "is therefore",
        "",
        "    dV = [vcm (t_adc - t_ph2) - (vexc - vcm) (t_ph2 - t_ph1e)] / (R Cf)",
        "",
        f"with Cf = 4 pF, t_ph2 - t_ph1e = {first['t_ph2_us'] - first['t_ph1ex_us']:.3g} us"
        f" and t_adc - t_ph2 = {first['t_adc_us'] - first['t_ph2_us']:.3g} us. The",
        "second term is the interval before the ``ph2`` edge, and it vanishes at",
        "vexc = vcm.",
        "",
        "3 Figures",
        "---------",
        "",
        "The sampled output with and without the leak is given below, with the shift",
        "beside the formula. The shift is also given as the sensor change that would",
        "move the output as far, through the charge gain of the run.",
        "",
        table(["R", "vexc (V)", "Reference (V)", "With leak (V)", "Shift (mV)", "Shift as Cs (fF)",
               "Formula (mV)", "Difference (%)"], shift_lines),
        "",
        *paragraph(f"With vexc away from vcm the formula is within {worst:.2f}% of the run, and the "
                   f"transfer term alone, vcm (t_adc - t_ph2) / (R Cf), is up to {worst_transfer:.2f}% off."),
        "",
        "The interval term is checked below. The shift of each run less that of the",
        "run at vexc = vcm is set beside the term counted from the end of ``ph1e``",
        "and from the end of ``ph1``.",
        "",
        table(["R", "vexc (V)", "Measured (mV)", "From ph1e (mV)", "From ph1 (mV)"], check_lines),
        "",
        *paragraph("The measured move differs from the term counted from the end of ``ph1e`` "
                   f"by {spread(moves, '+.1f')}%."),
    ]
    out += [
        "",
        "The slope of the shift just before the sample is given below beside",
        "vcm / (R Cf), with the time of ramp by which the run falls short of the",
        "formula.",
        "",
        table(["R", "vexc (V)", "Slope (mV/us)", "vcm / (R Cf) (mV/us)", "Difference (%)", "Lag (ns)"],
              slope_lines),
        "",
        *paragraph(f"The slope is within {max(slopes):.2f}% of vcm / (R Cf), so the leak current and Cf "
                   f"are as the formula takes them. The shortfall is {min(lags):.0f} to {max(lags):.0f} ns "
                   f"of ramp and differs by at most {lag_spread:.0f} ns between the resistances at one "
                   "vexc, so the sampled output trails the integrated charge by that time. The charge "
                   f"gain of the runs is {min(gains):.5g} to {max(gains):.5g} of its nominal vexc / 4 pF."),
        "",
        "4 Result",
        "--------",
        "",
    ]
    if starts == {"ph1e"}:
        out += paragraph("The run confirms the formula of section 2, with the interval before the "
                         "``ph2`` edge counted from the end of ``ph1e``. The sampled output falls "
                         f"{-max(shortfalls):.1f} to {-min(shortfalls):.1f}% below it, by the lag "
                         "of the output.")
    elif starts == {"ph1"}:
        out += ["The interval before the ``ph2`` edge is nearer the run when counted from",
                "the end of ``ph1``, against the formula of section 2."]
    else:
        out += ["The nearer start of the interval before the ``ph2`` edge differs between",
                "resistances, so the run does not settle it."]
    out += ["", f"The shifts at vexc = {product_levels} V are listed below.", "",
            table(["R", "vexc (V)", "Shift (mV)", "Shift as Cs (fF)"],
                  [[ohms(run["rleak_ohm"]), f"{run['vexc_v']:g}", number(run["shift_mv"]),
                    number(equivalent_ff(run))] for run in product])]
    return "\n".join(out) + "\n"


def spread(values, form):
    """'a to b', or 'a' alone where the two ends print alike."""
    low, high = format(min(values), form), format(max(values), form)
    return low if low == high else f"{low} to {high}"


def main(argv):
    if len(argv) != 4:
        print("usage: leakage.py LOG SECONDS COMMIT CORNER", file=sys.stderr)
        return 2
    log_path, seconds, commit, corner = argv
    try:
        if not Path(log_path).is_file():
            raise ValueError(f"{log_path} was not written")
        text = record(Path(log_path).read_text(), seconds, commit, corner)
    except ValueError as problem:
        print(f"leakage.py: {problem}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
