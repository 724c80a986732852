#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# switches.py                types out switches.sch
# ------------------------------------------------------------------------------

import os
import sys

from schgen import Schematic, inverter, nand2, nand3, nor2, nor3, output_folder

folder = output_folder(sys.argv)
sch = Schematic("switches.sch", "switch network, plate decode and capacitors",
                "xschem/gen/switches.py")

# ports
for kind, net in [
    ("iopin", "vdd"), ("iopin", "vss"),
    ("ipin", "ph1"), ("ipin", "ph1e"), ("ipin", "ph2"),
    ("ipin", "st_en"), ("ipin", "st_up"), ("ipin", "st_dn"),
    ("ipin", "vcm"), ("ipin", "vrst"), ("ipin", "vexc"),
    ("opin", "exc"), ("iopin", "sns"), ("iopin", "vout"), ("iopin", "vw"),
    ("ipin", "pd"),
]:
    sch.pin(kind, net)

# sizes
RESET_LVT_W = 30
RESET_NMOS_W = 2
RESET_PMOS_W = 20
SENSE_W = 0.64
PLATE = {                     # hi nmos lvt W, hi pmos lvt W, lo nmos W
    "exc": (10, 4, 7),         # lo no faster than Cb rises through the vexc source
    "cb":  (10, 4, 4),
    "ctp": (3, 1, 1),
    "ctn": (3, 1, 1),
}

# ------------------------------------------------------------------------------
# Clock buffers
# ------------------------------------------------------------------------------

# The reset clocks are gated by pd's settled low level, so in power-down no
# reset switch closes against the pull-downs, and on wake-up the pull-downs
# open before the reset switches close.
x0, y0 = 0, 0
sch.title("clock buffers", x0, y0 - 120)
nand2(sch, "ph1_nand", "ph1", "pd_low", "ph1_n", x0, y0)
inverter(sch, "ph1_inv2", "ph1_n", "ph1_buf", x0 + 800, y0, nmos_width=1, pmos_width=2,
         note="drives 32 um of reset gate")
nand2(sch, "ph1e_nand", "ph1e", "pd_low", "ph1e_n", x0 + 1200, y0)
inverter(sch, "ph1e_inv2", "ph1e_n", "ph1e_buf", x0 + 2000, y0)

# ------------------------------------------------------------------------------
# Delayed copies and settled levels
# ------------------------------------------------------------------------------

# Each plate input has one delayed copy, shared by the whole array. A side
# turns on only once an input and its copy agree, and off as soon as the
# input moves, so no plate has both sides on and every plate that turns on at
# a ph2 edge takes the same delayed edge.
#
# pd enters ahead of the copies: in power-down ph2, st_up and st_dn read low
# and st_en high, which takes every plate to vss through the same decode.
DELAY_L = 1.5
CONTROLS = ["pd", "ph2", "st_en", "st_up", "st_dn"]
GATED = {"ph2": nand2, "st_en": nor2, "st_up": nand2, "st_dn": nand2}

y1 = 400
sch.title("delayed copies and settled levels", x0, y1 - 120)
for i, net in enumerate(CONTROLS):
    y = y1 + i * 500
    if net in GATED:
        gate = "pd" if GATED[net] is nor2 else "pd_n"
        GATED[net](sch, f"{net}_gate", net, gate, f"{net}_n", x0 - 800, y)
        inverter(sch, f"{net}_g_inv", f"{net}_n", f"{net}_g", x0, y)
        level = f"{net}_g"
    else:
        inverter(sch, f"{net}_inv", net, f"{net}_n", x0, y)
        level = net
    for k, (a, y_out) in enumerate([(f"{net}_n", f"{net}_slow"), (f"{net}_slow", f"{net}_slow_n")]):
        sch.fet("pfet_01v8", f"M{net}_delay{k}_p", 0.42, DELAY_L, y_out, a, "vdd", "vdd",
                "long, about 3 ns a chain at tt", x0 + 400 + k * 400, y)
        sch.fet("nfet_01v8", f"M{net}_delay{k}_n", 0.42, DELAY_L, y_out, a, "vss", "vss",
                "long, about 3 ns a chain at tt", x0 + 400 + k * 400, y + 140)
    inverter(sch, f"{net}_d_inv", f"{net}_slow_n", f"{net}_d", x0 + 1200, y)
    inverter(sch, f"{net}_d_n_inv", f"{net}_d", f"{net}_d_n", x0 + 1600, y)
    nor2(sch, f"{net}_high_nor", f"{net}_n", f"{net}_d_n", f"{net}_high", x0 + 2000, y)
    nor2(sch, f"{net}_low_nor", level, f"{net}_d", f"{net}_low", x0 + 2800, y)

# ------------------------------------------------------------------------------
# Plate decode
# ------------------------------------------------------------------------------

# Every plate is at its reset level while ph2 is low and at its transfer level
# while ph2 is high. Its high side is a nand of settled levels and its low
# side a nor of their opposites, so the two can never be on together.
DECODE = {                    # high side when all settled, low side when any settled
    "exc": (["ph2_low", "st_en_low"], ["ph2_high", "st_en_high"]),
    "cb":  (["ph2_high", "st_en_low"], ["ph2_low", "st_en_high"]),
    "ctp": (["ph2_low", "st_en_high", "st_up_high"], ["ph2_high", "st_en_low", "st_up_low"]),
    "ctn": (["ph2_high", "st_en_high", "st_dn_high"], ["ph2_low", "st_en_low", "st_dn_low"]),
}

y2 = 3100
sch.title("plate decode", x0, y2 - 120)
for i, (plate, (hi_in, lo_in)) in enumerate(DECODE.items()):
    x = x0 + i * 1800
    sch.text(f"{plate}_hi = {' & '.join(hi_in)}", x - 40, y2 - 80)
    sch.text(f"{plate}_lo = {' | '.join(lo_in)}", x + 860, y2 - 80)
    (nand2 if len(hi_in) == 2 else nand3)(sch, f"{plate}_hi_nand", *hi_in, f"{plate}_hi_n", x, y2)
    inverter(sch, f"{plate}_hi_inv", f"{plate}_hi_n", f"{plate}_hi", x, y2 + 640)
    (nor2 if len(lo_in) == 2 else nor3)(sch, f"{plate}_lo_nor", *lo_in, f"{plate}_lo_n", x + 860, y2)
    inverter(sch, f"{plate}_lo_inv", f"{plate}_lo_n", f"{plate}_lo", x + 860, y2 + 640)

# ------------------------------------------------------------------------------
# Reset switches
# ------------------------------------------------------------------------------

y3 = 4000
sch.title("reset switches", x0, y3 - 120)
sch.fet("nfet_01v8_lvt", "Mrst_lvt", RESET_LVT_W, 0.15, "vout", "ph1_buf", "vrst", "vss",
        "Ron below 800 ohm at 0.9 V, ss_cold", x0, y3)
sch.fet("nfet_01v8", "Mrst_n", RESET_NMOS_W, 0.15, "vout", "ph1_buf", "vrst", "vss",
        "transmission gate, NMOS half, small", x0 + 400, y3)
sch.fet("pfet_01v8_lvt", "Mrst_p", RESET_PMOS_W, 0.35, "vout", "ph1_n", "vrst", "vdd",
        "lvt, still on at 0.9 V, ss_cold", x0 + 800, y3)
sch.fet("nfet_01v8", "Msense", SENSE_W, 0.15, "sns", "ph1e_buf", "vcm", "vss",
        "small, low charge injection", x0 + 1200, y3)

# The OTA's input well is refilled to vdd in every reset and filtered in the
# transfer. The switch opens on ph1e_n, one inverter ahead of the sense switch,
# so its kick lands while sns is still held.
sch.fet("pfet_01v8", "Mwell", 0.42, 0.5, "vw", "ph1e_n", "vdd", "vdd",
        "small, refills the 6.8 pF well within the reset", x0 + 1600, y3)

# power-down pull-downs, on pd's settled high level
sch.fet("nfet_01v8", "Mpd_vout", 1, 0.15, "vout", "pd_high", "vss", "vss",
        "vout to vss, 20 ns into the 12 pF load", x0 + 2000, y3)
sch.fet("nfet_01v8", "Mpd_sns", 0.42, 4, "sns", "pd_high", "vss", "vss",
        "sns to vss, below 1 fF on sns, L 4 so its leakage adds no noise at 85 C", x0 + 2400, y3)

# ------------------------------------------------------------------------------
# Plate switches
# ------------------------------------------------------------------------------

y4 = 4300
sch.title("plate switches", x0, y4 - 120)
for i, (plate, (high_nmos_w, high_pmos_w, low_w)) in enumerate(PLATE.items()):
    x = x0 + i * 1200
    reason = "plate RC below 10 ns" if plate in ("exc", "cb") else "1 pF plate"
    sch.fet("nfet_01v8_lvt", f"M{plate}_hi_n", high_nmos_w, 0.15, plate, f"{plate}_hi", "vexc", "vss",
            f"lvt for 0.8 V, {reason}", x, y4)
    sch.fet("pfet_01v8_lvt", f"M{plate}_hi_p", high_pmos_w, 0.35, plate, f"{plate}_hi_n", "vexc", "vdd",
            "transmission gate, PMOS half", x, y4 + 140)
    sch.fet("nfet_01v8", f"M{plate}_lo", low_w, 0.15, plate, f"{plate}_lo", "vss", "vss",
            f"to vss, {reason}", x, y4 + 280)

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

y5 = 4800
sch.title("capacitors, 1 pF unit", x0, y5 - 120)
units = [("Cf", "vout", 4), ("Cb", "cb", 3), ("Ctp", "ctp", 1), ("Ctn", "ctn", 1)]
x = x0
for prefix, bottom, count in units:
    for unit in range(1, count + 1):
        sch.mim(f"{prefix}{unit}", "sns", bottom, x, y5, f"{prefix} unit")
        x += 300

# Load at vout: sets the closed-loop time constant (doc/load_sweep.rst). Top
# plate on vss, bottom plate on vout with its parasitic in the wire load.
# KHUCAP_LOAD_UNITS overrides the count for the load sweep only.
LOAD_UNITS = int(os.environ.get("KHUCAP_LOAD_UNITS", "10"))
for unit in range(1, LOAD_UNITS + 1):
    sch.mim(f"Cl{unit}", "vss", "vout", x0 + (unit - 1) * 300, y5 + 150, "load unit")

# ------------------------------------------------------------------------------
# Wire loads
# ------------------------------------------------------------------------------

y6 = 5250
sch.title("wire loads", x0, y6 - 120)
loads = [
    ("Cw_vout_plate", "vout", "80f", "MIM bottom plate, wire load"),
] + ([("Cw_load_plate", "vout", f"{20 * LOAD_UNITS}f", "load MIM bottom plates, wire load")]
     if LOAD_UNITS else []) + [
    ("Cw_cb_plate", "cb", "60f", "MIM bottom plate, wire load"),
    ("Cw_ctp_plate", "ctp", "20f", "MIM bottom plate, wire load"),
    ("Cw_ctn_plate", "ctn", "20f", "MIM bottom plate, wire load"),
    ("Cw_sns", "sns", "10f", "wire load"),
    ("Cw_vw", "vw", "5f", "wire load to the OTA"),
    ("Cw_vout", "vout", "5f", "wire load"),
    ("Cw_exc", "exc", "5f", "wire load"),
    ("Cw_cb", "cb", "3f", "wire load"),
    ("Cw_ctp", "ctp", "2f", "wire load"),
    ("Cw_ctn", "ctn", "2f", "wire load"),
]
gate_nets = ["ph1_n", "ph1_buf", "ph1e_n", "ph1e_buf"]
for net in CONTROLS:
    gate_nets += [f"{net}_n", f"{net}_slow", f"{net}_slow_n", f"{net}_d", f"{net}_d_n",
                  f"{net}_high", f"{net}_low"] + ([f"{net}_g"] if net in GATED else [])
for plate in PLATE:
    gate_nets += [f"{plate}_hi_n", f"{plate}_hi", f"{plate}_lo_n", f"{plate}_lo"]
loads += [(f"Cw_{net}", net, "2f", "wire load") for net in gate_nets]
for i, (name, net, value, note) in enumerate(loads):
    sch.wire_load(name, net, value, x0 + (i % 8) * 400, y6 + (i // 8) * 160, note)

sch.write(folder)
