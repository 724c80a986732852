# ------------------------------------------------------------------------------
# sweep_histogram.py         linearity sweep and noise histogram from the model
# ------------------------------------------------------------------------------

import json
import math
from dataclasses import fields
from pathlib import Path

import numpy as np

from model import frontend
from model.plotting import finish, pyplot

CS_SWEEP = np.round(np.arange(1.0, 5.0001, 0.1), 1)*1e-12
CF_NOMINAL = 4e-12
NOISE_CS = 5e-12
NOISE_SAMPLES = 4096
NOISE_SEED = 1


# ------------------------------------------------------------------------------
# Run folders of the model bench
# ------------------------------------------------------------------------------

def load_params(path):
    """Params from a params.json that the model bench wrote; every field must be there."""
    data = json.loads(Path(path).read_text())
    names = [field.name for field in fields(frontend.Params)]
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    values = {}
    for name in names:
        value = data[name]
        items = value if isinstance(value, list) else [value]
        if not items or not all(isinstance(item, (int, float)) and math.isfinite(item) for item in items):
            raise ValueError(f"{path}: {name} is not a finite number")
        values[name] = tuple(value) if isinstance(value, list) else float(value)
    return frontend.Params(**values)


def load_check(path):
    """(cs, transistor vout) of the conversions that the model bench ran."""
    data = json.loads(Path(path).read_text())
    cs = np.asarray(data["cs"], dtype=float)
    vout = np.asarray(data["transistor_vout"], dtype=float)
    if cs.size == 0 or cs.shape != vout.shape or not np.all(np.isfinite(vout)):
        raise ValueError(f"{path}: unreadable conversions")
    return cs, vout


# ------------------------------------------------------------------------------
# Linearity: 41 points, best-fit line, INL and gain error as the linearity bench
# ------------------------------------------------------------------------------

def sweep(p, cs=CS_SWEEP):
    vout = np.array([frontend.settled(p, value) for value in cs])
    slope, intercept = np.polyfit(cs, vout, 1)
    fit = intercept + slope*cs
    return {
        "cs": cs,
        "vout": vout,
        "residual": vout - fit,
        "inl_pct": 100*float(np.max(np.abs(vout - fit)))/p.vexc,
        "gain_error_pct": 100*(slope/(p.vexc/CF_NOMINAL) - 1),
        "span_v": float(vout[-1] - vout[0]),
    }


# ------------------------------------------------------------------------------
# Noise: seeded normal draws of the three terms, one a conversion
# ------------------------------------------------------------------------------

def noise_samples(p, cs=NOISE_CS, samples=NOISE_SAMPLES, seed=NOISE_SEED):
    """Output noise of each conversion in volts, transfer + reset + plates."""
    generator = np.random.default_rng(seed)
    sigmas = np.sqrt(noise_terms_checked(p, cs))
    return sum(sigma*generator.standard_normal(samples) for sigma in sigmas)


def noise_terms_checked(p, cs):
    terms = frontend.noise_terms(p, cs)
    if not all(math.isfinite(term) and term >= 0 for term in terms):
        raise ValueError("a noise term is negative or not finite")
    return terms


def to_farads(p, volts):
    return np.asarray(volts)*p.cf/p.vexc


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values**2)))


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_sweep(results, png, caption, checks=None):
    """Transfer and INL at each corner; checks maps corner to transistor (cs, vout)."""
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for corner, result in results.items():
        cs_pf = 1e12*result["cs"]
        line, = top.plot(cs_pf, result["vout"], "-", label=f"model, {corner}")
        bottom.plot(cs_pf, 1e3*result["residual"], "-", color=line.get_color(), label=corner)
        if checks and corner in checks:
            cs, vout = checks[corner]
            top.plot(1e12*cs, vout, "o", color=line.get_color(), label=f"transistors, {corner}")
    finish(plt, figure, [top, bottom], "Cs (pF)", ["vout (V)", "vout - best fit (mV)"], png, caption)


def plot_histogram(samples_ff, limit_ff, png, caption):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.5))
    bins = np.linspace(-4*limit_ff, 4*limit_ff, 81)
    for corner, samples in samples_ff.items():
        axes.hist(samples, bins=bins, histtype="step", label=f"{corner}, rms {rms(samples):.3f} fF")
    axes.axvline(limit_ff, color="k", linestyle="--", linewidth=0.8)
    axes.axvline(-limit_ff, color="k", linestyle="--", linewidth=0.8, label=f"noise row, {limit_ff:g} fF rms")
    finish(plt, figure, [axes], "noise referred to the sensor (fF)", [f"conversions of {NOISE_SAMPLES}"],
           png, caption)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def table(header, rows):
    """reStructuredText simple table."""
    cells = [header] + rows
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("="*width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def sweep_record(results, checks, params, run, png):
    rows = []
    for corner, result in results.items():
        p = params[corner]
        cs, transistor = checks[corner]
        model = np.array([frontend.settled(p, value) for value in cs])
        rows.append([corner, f"{result['gain_error_pct']:.3f}", f"{result['inl_pct']:.4f}",
                     f"{result['span_v']:.4f}", f"{1e3*np.max(np.abs(model - transistor)):.3f}"])
    parameter_rows = []
    for corner, p in params.items():
        parameter_rows.append([corner, f"{1e12*p.cf:.3f}", f"{1e12*p.cb:.3f}", f"{1e12*p.ct:.3f}",
                               f"{1e15*(p.c_sns + p.c_in):.0f}", f"{1e12*p.c_out:.2f}",
                               f"{1e6*p.gm:.0f}", f"{1e6*p.gm_loop:.0f}", f"{1e15*p.q_inj:.3f}",
                               f"{1e9*p.s_white:.1f}"])
    return "\n".join([
        ".. Written by model/sweep_histogram.py (make linearity_sweep). Do not edit.",
        "",
        "Linearity sweep of the model",
        "============================",
        "",
        f"This record was made by ``make linearity_sweep`` on {run}.",
        "The model's settled output was computed at 41 sensor values, 1 to 5 pF in 0.1 pF",
        "steps, at each corner, with the parameters that the model bench took from block",
        "simulations at that corner. INL is the largest distance from the best-fit line as",
        "a percentage of vexc, and gain error is the slope against 0.2 V/pF, as in the",
        "linearity bench. The last column is the model against the five conversions on",
        "transistors that the same run made.",
        "",
        "The results at each corner are given in the following table.",
        "",
        table(["Corner", "Gain error (%)", "INL (%)", "Span (V)", "Model - transistors (mV)"], rows),
        "",
        "The fitted parameters are given in the following table (capacitors in pF, sense-node",
        "parasitic in fF, Gm in uS, injected charge in fC, OTA input noise in nV/rtHz).",
        "",
        table(["Corner", "Cf", "Cb", "Ct", "Parasitic", "C out", "Gm", "Gm loop", "q inj", "Noise"],
              parameter_rows),
        "",
        f".. image:: {png}",
        "",
    ])


def histogram_record(samples, params, limit, run, png):
    rows = []
    for corner, values in samples.items():
        p = params[corner]
        terms = [1e15*float(to_farads(p, math.sqrt(term))) for term in noise_terms_checked(p, NOISE_CS)]
        model = math.sqrt(sum(term**2 for term in terms))
        sample = rms(values)
        rows.append([corner, f"{terms[0]:.3f}", f"{terms[1]:.3f}", f"{terms[2]:.3f}",
                     f"{model:.3f}", f"{sample:.3f}", "met" if sample <= limit else "missed"])
    return "\n".join([
        ".. Written by model/sweep_histogram.py (make noise_histogram). Do not edit.",
        "",
        "Noise histogram of the model",
        "============================",
        "",
        f"This record was made by ``make noise_histogram`` on {run}.",
        "At each corner the model bench ran at 85 C, as the noise row does, and",
        f"{NOISE_SAMPLES} conversions at Cs = 5 pF were drawn with seed {NOISE_SEED}, one",
        "normal draw for each of the transfer, reset and plate terms, sized by the model's",
        "noise. Charges are referred to the sensor in fF. The model's noise is an estimate",
        "from .noise of the blocks and kT/C, as the noise bench's is.",
        "",
        f"The results are given in the following table, against the noise row of {limit:g} fF rms.",
        "",
        table(["Corner", "Transfer", "Reset", "Plates", "Model rms", "Sample rms", "Row"], rows),
        "",
        f".. image:: {png}",
        "",
    ])
