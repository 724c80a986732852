#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# switches.py                types out switches.sch
# ------------------------------------------------------------------------------

import os
import sys

from schgen import Schematic, aoi21, inverter, nand2, nand3, output_folder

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
]:
    sch.pin(kind, net)

# sizes
RESET_LVT_W = 30
RESET_NMOS_W = 2
RESET_PMOS_W = 20
SENSE_W = 0.64
PLATE = {                     # hi nmos lvt W, hi pmos lvt W, lo nmos W
    "exc": (10, 4, 12),        # lo as fast as Cb's high side, so the plates step together
    "cb":  (10, 4, 4),
    "ctp": (3, 1, 1),
    "ctn": (3, 1, 1),
}

# ------------------------------------------------------------------------------
# Clock buffers and control inverters
# ------------------------------------------------------------------------------

x0, y0 = 0, 0
sch.title("clock buffers and control inverters", x0, y0 - 120)
inverter(sch, "ph1_inv1", "ph1", "ph1_n", x0, y0)
inverter(sch, "ph1_inv2", "ph1_n", "ph1_buf", x0 + 400, y0, nmos_width=1, pmos_width=2,
         note="drives 32 um of reset gate")
inverter(sch, "ph1e_inv1", "ph1e", "ph1e_n", x0 + 800, y0)
inverter(sch, "ph1e_inv2", "ph1e_n", "ph1e_buf", x0 + 1200, y0)
inverter(sch, "st_en_inv", "st_en", "st_en_n", x0 + 1600, y0)
inverter(sch, "st_up_inv", "st_up", "st_up_n", x0 + 2000, y0)
inverter(sch, "st_dn_inv", "st_dn", "st_dn_n", x0 + 2400, y0)

# ------------------------------------------------------------------------------
# Plate decode
# ------------------------------------------------------------------------------

y1 = 500

# Sensor and baseline plates: high side nand2, low side aoi21, each with an inverter.
DECODE = {
    "exc": (("ph1", "st_en_n"), ("ph2", "ph1", "st_en")),
    "cb":  (("ph2", "st_en_n"), ("ph1", "ph2", "st_en")),
}
sch.title("plate decode", x0, y1 - 120)
for i, (plate, (hi_in, lo_in)) in enumerate(DECODE.items()):
    x = x0 + i * 1700
    sch.text(f"{plate}_hi = {hi_in[0]} & {hi_in[1]}", x - 40, y1 - 80)
    sch.text(f"{plate}_lo = {lo_in[0]} | {lo_in[1]} & {lo_in[2]}", x + 760, y1 - 80)
    nand2(sch, f"{plate}_hi_nand", *hi_in, f"{plate}_hi_n", x, y1)
    inverter(sch, f"{plate}_hi_inv", f"{plate}_hi_n", f"{plate}_hi", x, y1 + 500)
    aoi21(sch, f"{plate}_lo_aoi", *lo_in, f"{plate}_lo_n", x + 800, y1)
    inverter(sch, f"{plate}_lo_inv", f"{plate}_lo_n", f"{plate}_lo", x + 800, y1 + 640)

# Test plates: outside self-test the low side stays on through both phases, so
# each plate is held at vss and never opened. A floating plate drifted with the
# leakage of its off switches after power-up and after the self-test.
TEST_DECODE = {
    "ctp": (("ph1", "st_up", "st_en"), ("ph2", "ph1", "st_up_n")),
    "ctn": (("ph2", "st_dn", "st_en"), ("ph1", "ph2", "st_dn_n")),
}
for i, (plate, (hi_in, lo_in)) in enumerate(TEST_DECODE.items()):
    x = x0 + (i + 2) * 1700
    sch.text(f"{plate}_hi = {hi_in[0]} & {hi_in[1]} & {hi_in[2]}", x - 40, y1 - 80)
    sch.text(f"{plate}_lo = st_en_n | {lo_in[0]} | {lo_in[1]} & {lo_in[2]}", x + 760, y1 - 80)
    nand3(sch, f"{plate}_hi_nand", *hi_in, f"{plate}_hi_n", x, y1)
    inverter(sch, f"{plate}_hi_inv", f"{plate}_hi_n", f"{plate}_hi", x, y1 + 640)
    aoi21(sch, f"{plate}_lo_aoi", *lo_in, f"{plate}_lo_any_n", x + 800, y1)
    nand2(sch, f"{plate}_lo_nand", f"{plate}_lo_any_n", "st_en", f"{plate}_lo", x + 800, y1 + 640)

# ------------------------------------------------------------------------------
# Reset switches
# ------------------------------------------------------------------------------

y2 = 1600
sch.title("reset switches", x0, y2 - 120)
sch.fet("nfet_01v8_lvt", "Mrst_lvt", RESET_LVT_W, 0.15, "vout", "ph1_buf", "vrst", "vss",
        "Ron below 800 ohm at 0.9 V, ss_cold", x0, y2)
sch.fet("nfet_01v8", "Mrst_n", RESET_NMOS_W, 0.15, "vout", "ph1_buf", "vrst", "vss",
        "transmission gate, NMOS half, small", x0 + 400, y2)
sch.fet("pfet_01v8_lvt", "Mrst_p", RESET_PMOS_W, 0.35, "vout", "ph1_n", "vrst", "vdd",
        "lvt, still on at 0.9 V, ss_cold", x0 + 800, y2)
sch.fet("nfet_01v8", "Msense", SENSE_W, 0.15, "sns", "ph1e_buf", "vcm", "vss",
        "small, low charge injection", x0 + 1200, y2)

# The OTA's input well is refilled to vdd in every reset and filtered in the
# transfer. The switch opens on ph1e_n, one inverter ahead of the sense switch,
# so its kick lands while sns is still held.
sch.fet("pfet_01v8", "Mwell", 0.42, 0.5, "vw", "ph1e_n", "vdd", "vdd",
        "small, refills the 6.8 pF well within the reset", x0 + 1600, y2)

# ------------------------------------------------------------------------------
# Plate switches
# ------------------------------------------------------------------------------

y3 = 1900
sch.title("plate switches", x0, y3 - 120)
for i, (plate, (high_nmos_w, high_pmos_w, low_w)) in enumerate(PLATE.items()):
    x = x0 + i * 1200
    reason = "plate RC below 10 ns" if plate in ("exc", "cb") else "1 pF plate"
    sch.fet("nfet_01v8_lvt", f"M{plate}_hi_n", high_nmos_w, 0.15, plate, f"{plate}_hi", "vexc", "vss",
            f"lvt for 0.8 V, {reason}", x, y3)
    sch.fet("pfet_01v8_lvt", f"M{plate}_hi_p", high_pmos_w, 0.35, plate, f"{plate}_hi_n", "vexc", "vdd",
            "transmission gate, PMOS half", x, y3 + 140)
    sch.fet("nfet_01v8", f"M{plate}_lo", low_w, 0.15, plate, f"{plate}_lo", "vss", "vss",
            f"to vss, {reason}", x, y3 + 280)

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

y4 = 2400
sch.title("capacitors, 1 pF unit", x0, y4 - 120)
units = [("Cf", "vout", 4), ("Cb", "cb", 3), ("Ctp", "ctp", 1), ("Ctn", "ctn", 1)]
x = x0
for prefix, bottom, count in units:
    for unit in range(1, count + 1):
        sch.mim(f"{prefix}{unit}", "sns", bottom, x, y4, f"{prefix} unit")
        x += 300

# Load at vout: sets the closed-loop time constant (doc/load_sweep.rst). Top
# plate on vss, bottom plate on vout with its parasitic in the wire load.
# KHUCAP_LOAD_UNITS overrides the count for the load sweep only.
LOAD_UNITS = int(os.environ.get("KHUCAP_LOAD_UNITS", "10"))
y4l = y4 + 150
for unit in range(1, LOAD_UNITS + 1):
    sch.mim(f"Cl{unit}", "vss", "vout", x0 + (unit - 1) * 300, y4l, "load unit")

# ------------------------------------------------------------------------------
# Wire loads
# ------------------------------------------------------------------------------

y5 = 2850
sch.title("wire loads", x0, y5 - 120)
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
gate_nets = ["ph1_n", "ph1_buf", "ph1e_n", "ph1e_buf", "st_en_n", "st_up_n", "st_dn_n"]
for plate in PLATE:
    lo_n = f"{plate}_lo_n" if plate in DECODE else f"{plate}_lo_any_n"
    gate_nets += [f"{plate}_hi_n", f"{plate}_hi", lo_n, f"{plate}_lo"]
loads += [(f"Cw_{net}", net, "2f", "wire load") for net in gate_nets]
for i, (name, net, value, note) in enumerate(loads):
    sch.wire_load(name, net, value, x0 + (i % 8) * 400, y5 + (i // 8) * 160, note)

sch.write(folder)
