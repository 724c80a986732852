# ------------------------------------------------------------------------------
# blocks.py                  block simulations for the model's parameters
# ------------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SIMULATOR_FAULT = re.compile(r"error|failed|aborted|singular|timestep too small", re.IGNORECASE)

CS_LOOP = 5e-12
CS_INJECTION = 3e-12
SENSOR_STRAY = 0.5e-12
LEVEL_SOURCE = 200.0


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Running ngspice and reading what it prints
# ------------------------------------------------------------------------------

def parse_figures(text, names):
    """Return {name: value} of 'name = value' lines; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise SimulationError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise SimulationError(f"{name} is not a number: {value}") from None
        if not math.isfinite(found[name]):
            raise SimulationError(f"{name} is not finite: {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"missing from the simulation: {', '.join(missing)}")
    return found


def check_log(text):
    for line in text.splitlines():
        if SIMULATOR_FAULT.search(line):
            raise SimulationError(f"simulator: {line.strip()}")


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    if any(name not in header for name in columns):
        raise SimulationError(f"{path}: columns {header}, wanted {columns}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 3 or any(len(row) != len(header) for row in rows):
        raise SimulationError(f"{path}: short or ragged table")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: table holds a value that is not finite")
    return [data[:, header.index(name)] for name in columns]


def read_rows(text, tag):
    """Columns of the 'tag x y' lines that a deck echoes in a loop."""
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith(tag + " ")]
    if len(rows) < 3 or any(len(row) != 2 for row in rows):
        raise SimulationError(f"{tag}: short or ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise SimulationError(f"{tag}: a row is not numbers") from None
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{tag}: a value is not finite")
    return data[:, 0], data[:, 1]


def run_deck(folder, name, text, names):
    folder = Path(folder)
    deck = folder/f"{name}.spice"
    log = folder/f"{name}.log"
    deck.write_text(text)
    (folder/".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log}")
    check_log(output)
    return parse_figures(output, names)


def head(title, corner):
    return (f"{title}\n.include {corner['header']}\n.include {corner['netlist']}\n"
            f"vsup vdd 0 {{vdd}}\n")


# ------------------------------------------------------------------------------
# OTA and bias: balance input against vout, output current against Vid
# ------------------------------------------------------------------------------

OTA_DECK = """
.csparam vcm  = {vcm}
.csparam vrst = {vrst}
iiref  vdd  iref {iref}
xbias  vdd  0    iref nb pb 0 pd_n bias
vinp   inp  0    {vcm}
vinn   inn  0    dc {vcm} ac 0
vout   out  0    dc {vrst}
xota   vdd  0    inp inn out nb pb vw 0 pd_n ota

.control
set wr_singlescale
set wr_vecnames
set noaskquit

* balance: input that holds the output, 0.35 to 1.45 V
let vo  = vector(23)*0.05 + 0.35
let k = 0
while k < 23
  let vnow = vo[k]
  alter vout dc = $&vnow
  let lo = vcm - 4m
  let hi = vcm + 4m
  dc vinn $&lo $&hi 20u
  meas dc vb when i(vout)=0
  let offset = vb - vcm
  echo "balance_row $&vnow $&offset"
  destroy
  let k = k + 1
end

* output current against Vid, out at vrst
alter vout dc = $&vrst
let lo = vcm - 0.25
let hi = vcm + 0.25
dc vinn $&hi $&lo -1m
let vid  = vcm - v(inn)
let iout = i(vout)
wrdata current.txt vid iout

* input capacitance at the inverting input, output held
alter vinn ac = 1
ac lin 1 100k 100k
let c_in = abs(imag(i(vinn)))/(2*pi*100k)
echo "c_in = $&c_in"
.endc
.end
"""


def ota_block(folder, corner):
    figures = run_deck(folder, "ota", head("model ota: balance, output current, input capacitance", corner)
                       + OTA_DECK, ["c_in"])
    vout, balance = read_rows((Path(folder)/"ota.log").read_text(), "balance_row")
    vid, iout = read_table(Path(folder)/"current.txt", ["vid", "iout"])
    order = np.argsort(vid)
    return {"balance_vout": vout, "balance_vin": balance,
            "iout_vid": vid[order], "iout_amp": iout[order],
            "gm": transconductance(vid[order], iout[order]), "c_in": figures["c_in"]}


def transconductance(vid, iout, span=2e-3):
    """Slope of the output current where it crosses zero, from a line over +-span."""
    zero = np.interp(0.0, iout, vid)
    near = np.abs(vid - zero) <= span
    if near.sum() < 3:
        raise SimulationError("too few points near the balance for Gm")
    return np.polyfit(vid[near], iout[near], 1)[0]


# ------------------------------------------------------------------------------
# Switch network: capacitors, reset resistance, charge injection
# ------------------------------------------------------------------------------

SWITCH_DECK = """
.param ph1_on = 0
.param ph2_on = 1
.param st_on  = 0
.param dn_on  = 0
.param ac_exc = 0
.param ac_sns = 0
.param ac_out = 0
.param ac_iin = 0
.param r_sns  = 1m
.param r_out  = 1m
.param cs_inj = 0
.param t_open = 100n
.param ph1_end = {ph1_on}

* clocks and controls, 1.8 V CMOS through 100 ohm
vph1   ph1_s  0 pwl(0 {ph1_on*vdd} {2*t_open} {ph1_on*vdd} {2*t_open + 2n} {ph1_end*vdd})
vph1e  ph1e_s 0 pwl(0 {ph1_on*vdd} {t_open} {ph1_on*vdd} {t_open + 2n} 0)
vph2   ph2_s  0 {ph2_on*vdd}
rph1   ph1_s  ph1  100
rph1e  ph1e_s ph1e 100
rph2   ph2_s  ph2  100
vst_en st_en  0 {st_on*vdd}
vst_up st_up  0 0
vst_dn st_dn  0 {dn_on*vdd}

* levels; sns and vout held by sources, or left to the switches
vvcm   vcm    0 {vcm}
vvrst  vrst   0 {vrst}
vvexc  vexc   0 dc {vexc} ac {ac_exc}
vsns   sns_s  0 dc {vcm} ac {ac_sns}
rsns   sns_s  sns {r_sns}
vout   out_s  0 dc {vrst} ac {ac_out}
rout   out_s  vout {r_out}
iin    0      vout dc 0 ac {ac_iin}
csens  exc    sns {cs_inj}
cexc   exc    0 0.5p
cstray sns    0 {cs_inj > 0 ? 0.5p : 0}

xsw    vdd 0 ph1 ph1e ph2 st_en st_up st_dn vcm vrst vexc exc sns vout vw 0 switches

.control
set noaskquit
let w = 2*pi*100k
let c_b = 0
let c_f = 0
let c_t = 0
let c_node = 0
let c_vout = 0
let r_reset = 0
let sns_step = 0
let vout_step = 0

* transfer, normal mode: Cb from vexc, Cf from vout, everything at sns and vout
alterparam ac_exc = 1
reset
ac lin 1 100k 100k
let const.c_b = abs(imag(i(vsns)))/w
alterparam ac_exc = 0
alterparam ac_out = 1
reset
ac lin 1 100k 100k
let const.c_f = abs(imag(i(vsns)))/w
let const.c_vout = abs(imag(i(vout)))/w
alterparam ac_out = 0
alterparam ac_sns = 1
reset
ac lin 1 100k 100k
let const.c_node = abs(imag(i(vsns)))/w

* self-test transfer with st_dn: Ct from vexc
alterparam ac_sns = 0
alterparam ac_exc = 1
alterparam st_on = 1
alterparam dn_on = 1
reset
ac lin 1 100k 100k
let const.c_t = abs(imag(i(vsns)))/w

* reset: resistance at vout to the vrst pin
alterparam ac_exc = 0
alterparam st_on = 0
alterparam dn_on = 0
alterparam ph1_on = 1
alterparam ph2_on = 0
alterparam r_out = 1e15
alterparam ac_iin = 1
reset
ac lin 1 1k 1k
let const.r_reset = abs(real(v(vout)))

* ph1e opens with sns free, sensor at 3 pF: sns step; then ph1 with vout free
alterparam ac_iin = 0
alterparam r_sns = 1e15
alterparam cs_inj = 3p
alterparam ph1_end = 0
reset
tran 0.1n 400n
meas tran v_before find v(sns) at=90n
meas tran v_after find v(sns) at=190n
meas tran vout_before find v(vout) at=190n
meas tran vout_after find v(vout) at=390n
let const.sns_step = v_after - v_before
let const.vout_step = vout_after - vout_before

setplot const
echo "c_b = $&c_b"
echo "c_f = $&c_f"
echo "c_t = $&c_t"
echo "c_node = $&c_node"
echo "c_vout = $&c_vout"
echo "r_reset = $&r_reset"
echo "sns_step = $&sns_step"
echo "vout_step = $&vout_step"
.endc
.end
"""

SWITCH_FIGURES = ["c_b", "c_f", "c_t", "c_node", "c_vout", "r_reset", "sns_step", "vout_step"]


def switch_block(folder, corner):
    figures = run_deck(folder, "switches", head("model switches: capacitors, reset resistance, injection", corner)
                       + SWITCH_DECK, SWITCH_FIGURES)
    c_sns = figures["c_node"] - figures["c_f"] - figures["c_b"] - 2*figures["c_t"]
    c_free = figures["c_node"] + CS_INJECTION + SENSOR_STRAY
    return {"cf": figures["c_f"], "cb": figures["c_b"], "ct": figures["c_t"],
            "c_sns": c_sns, "c_load": figures["c_vout"] - figures["c_f"],
            "r_reset": figures["r_reset"], "q_inj": figures["sns_step"]*c_free,
            "q_ph1": figures["vout_step"]*figures["c_vout"]}


# ------------------------------------------------------------------------------
# Charge-amplifier loop: time constant and input-referred noise density
# ------------------------------------------------------------------------------

LOOP_DECK = """
iiref  vdd  iref {iref}
xbias  vdd  0    iref nb pb 0 pd_n bias
vinp   inp  0    dc {vcm} ac 1
xota   vdd  0    inp sns vout nb pb vw 0 pd_n ota

* transfer-phase capacitors from the switch block, sensor at {cs} F
csns   sns  0    {c_sns_ground}
cf     sns  vout {cf}
cout   vout 0    {c_out}

* DC hold, open above a millihertz
lhold_s sns  hold_s 1e12
vhold_s hold_s 0 {vcm}
lhold_o vout hold_o 1e12
vhold_o hold_o 0 {vout_level}

.control
set noaskquit
let tau = 0
let h_lo = 0
let s_1k = 0
let s_1meg = 0
ac dec 40 1k 100meg
let h = abs(v(vout))
meas ac h_lo_ac find h at=1e3
let h_3db = h_lo_ac/sqrt(2)
meas ac f3db when h=$&h_3db fall=1
let const.tau = 1/(2*pi*f3db)
let const.h_lo = h_lo_ac

* input-referred density, one frequency a run
noise v(vout) vinp lin 1 1k 1k
let const.s_1k = inoise_spectrum
noise v(vout) vinp lin 1 1meg 1meg
let const.s_1meg = inoise_spectrum
setplot const

echo "h_lo = $&h_lo"
echo "tau = $&tau"
echo "s_1k = $&s_1k"
echo "s_1meg = $&s_1meg"
.endc
.end
"""


def loop_block(folder, corner, values):
    text = LOOP_DECK
    for key, value in values.items():
        text = text.replace("{" + key + "}", f"{value:.6e}")
    figures = run_deck(folder, "loop", head("model loop: time constant and noise density", corner) + text,
                       ["h_lo", "tau", "s_1k", "s_1meg"])
    s_white = figures["s_1meg"]
    f_corner = max(0.0, 1e3*((figures["s_1k"]/s_white)**2 - 1))
    return {"tau_loop": figures["tau"], "noise_gain": figures["h_lo"],
            "s_white": s_white, "f_corner": f_corner}


# ------------------------------------------------------------------------------
# Whole front end on transistors, one conversion a sensor value
# ------------------------------------------------------------------------------

CONVERSION_DECK = """
.param  csx = 3p
.include {root}/spice/window.spice
.include {root}/spice/khucap.spice
.include {root}/benches/frontend.spice
.include {root}/benches/conversion.spice

.control
set noaskquit
save vout
let ta    = t_adc
let tstop = t_adc + 50n
let cs_v  = vector({count})*1p + 1p
let k = 0
while k < {count}
  let csnow = cs_v[k]
  alterparam csx = $&csnow
  reset
  tran 5n $&tstop 0 5n
  meas tran vsample find v(vout) at=$&ta
  echo "vout_$&k = $&vsample"
  destroy
  let k = k + 1
end
.endc
.end
"""


def conversions(folder, corner, root, count=5):
    text = CONVERSION_DECK.replace("{root}", str(root)).replace("{count}", str(count))
    names = [f"vout_{k}" for k in range(count)]
    figures = run_deck(folder, "conversions", head("model check: conversions on transistors", corner) + text, names)
    return [figures[name] for name in names]
