# ------------------------------------------------------------------------------
# bench.py                   parameter extraction and check against transistors
# ------------------------------------------------------------------------------

import json
import os
from pathlib import Path

import numpy as np

from model import blocks, frontend

ROOT = Path(__file__).resolve().parent.parent
CS_CHECK = [1e-12, 2e-12, 3e-12, 4e-12, 5e-12]


def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ["HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "VCM", "VRST", "VEXC", "CADC"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise blocks.SimulationError(f"not set: {', '.join('SIGNOFF_' + name for name in missing)}")
    corner = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ["vdd", "temp", "vcm", "vrst", "vexc", "cadc"]:
        corner[name] = float(corner[name])
    return corner


# ------------------------------------------------------------------------------
# Parameters from the block simulations
# ------------------------------------------------------------------------------

def fit(corner, ota, switches, loop):
    return frontend.Params(
        vcm=corner["vcm"], vrst=corner["vrst"], vexc=corner["vexc"],
        cf=switches["cf"], cb=switches["cb"], ct=switches["ct"],
        c_sns=switches["c_sns"], c_in=ota["c_in"],
        c_out=switches["c_load"] + corner["cadc"],
        c_stray=blocks.SENSOR_STRAY,
        balance_vout=tuple(ota["balance_vout"]), balance_vin=tuple(ota["balance_vin"]),
        iout_vid=tuple(ota["iout_vid"]), iout_amp=tuple(ota["iout_amp"]),
        gm=ota["gm"], gm_loop=loop.get("gm_loop", ota["gm"]),
        q_inj=switches["q_inj"], r_reset=switches["r_reset"] + blocks.LEVEL_SOURCE,
        temp_c=corner["temp"], s_white=loop.get("s_white", 20e-9),
        f_corner=loop.get("f_corner", 0.0))


def loop_values(p, cs):
    ctot = frontend.c_total(p, cs)
    return {"cs": cs, "c_sns_ground": ctot - p.cf - p.c_in, "cf": p.cf, "c_out": p.c_out,
            "vout_level": frontend.ideal(p, cs)}


def extract(corner):
    folder = Path(corner["dir"])
    ota = blocks.ota_block(folder, corner)
    switches = blocks.switch_block(folder, corner)
    first = fit(corner, ota, switches, {})
    loop = blocks.loop_block(folder, corner, loop_values(first, blocks.CS_LOOP))
    cs = blocks.CS_LOOP
    loop["gm_loop"] = frontend.c_effective(first, cs)*frontend.c_total(first, cs)/(first.cf*loop["tau_loop"])
    loop["q_ph1"] = switches["q_ph1"]
    return fit(corner, ota, switches, loop), loop


# ------------------------------------------------------------------------------
# Agreement on the settled output
# ------------------------------------------------------------------------------

def worst_error(model_vout, transistor_vout):
    """Largest |model - transistors| in volts."""
    model_vout = np.asarray(model_vout, dtype=float)
    transistor_vout = np.asarray(transistor_vout, dtype=float)
    if model_vout.shape != transistor_vout.shape or model_vout.size == 0:
        raise ValueError("model and transistor outputs differ in length")
    if not np.all(np.isfinite(model_vout)) or not np.all(np.isfinite(transistor_vout)):
        raise ValueError("an output is not finite")
    return float(np.max(np.abs(model_vout - transistor_vout)))


def figures(p, loop, transistor_vout):
    model_vout = [frontend.settled(p, cs) for cs in CS_CHECK]
    time, vout = frontend.transfer(p, 5e-12)
    step = abs(vout[-1] - vout[0])
    slope = np.polyfit(CS_CHECK, model_vout, 1)[0]
    results = {
        "error_mv":        1e3*worst_error(model_vout, transistor_vout),
        "gm_us":           1e6*p.gm,
        "gm_loop_us":      1e6*p.gm_loop,
        "iout_50mv_ua":    1e6*float(p.iout(0.05)),
        "tau_ns":          1e9*frontend.time_constant(p, 5e-12),
        "settle_us":       1e6*frontend.settle_time(time, vout, 0.0005*step),
        "slew_v_per_us":   1e-6*frontend.slew_rate(time, vout),
        "offset_mv":       1e3*(frontend.settled(p, 3e-12) - p.vrst),
        "gain_error_pct":  100*(slope/(p.vexc/p.cf) - 1),
        "q_inj_fc":        1e15*p.q_inj,
        "q_ph1_fc":        1e15*loop["q_ph1"],
        "noise_ff":        1e15*frontend.noise_farads(p, 5e-12),
        "s_in_nv_rthz":    1e9*p.s_white,
        "cf_pf":           1e12*p.cf,
    }
    for k, (model, transistor) in enumerate(zip(model_vout, transistor_vout)):
        results[f"vout_{k + 1}p_model_v"] = model
        results[f"vout_{k + 1}p_transistor_v"] = transistor
    return results


def params_json(p):
    return json.dumps({name: getattr(p, name) for name in p.__dataclass_fields__}, indent=1)


def main():
    corner = environment()
    p, loop = extract(corner)
    Path(corner["dir"], "params.json").write_text(params_json(p))
    transistor_vout = blocks.conversions(corner["dir"], corner, ROOT, count=len(CS_CHECK))
    check = {"cs": CS_CHECK, "transistor_vout": transistor_vout}
    Path(corner["dir"], "check.json").write_text(json.dumps(check, indent=1))
    for name, value in figures(p, loop, transistor_vout).items():
        print(f"{name} = {value:.6g}")
    return 0
