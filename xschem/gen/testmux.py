#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# testmux.py                 types out testmux.sch
# ------------------------------------------------------------------------------

import sys

from schgen import Schematic, inverter, nand2, nand3, output_folder

folder = output_folder(sys.argv)
sch = Schematic("testmux.sch", "analog test multiplexer to atest", "xschem/gen/testmux.py")

# ports
for kind, net in [
    ("iopin", "vdd"), ("iopin", "vss"),
    ("ipin", "vout"), ("ipin", "sns"), ("ipin", "nb"), ("ipin", "pb"), ("ipin", "vcm"),
    ("ipin", "tsel0"), ("ipin", "tsel1"), ("ipin", "ten"),
    ("opin", "atest"), ("ipin", "pd"),
]:
    sch.pin(kind, net)

# ------------------------------------------------------------------------------
# Select decoder
# ------------------------------------------------------------------------------

x0, y0 = 0, 0
sch.title("select decoder", x0, y0 - 120)
inverter(sch, "tsel0_inv", "tsel0", "tsel0_n", x0, y0)
inverter(sch, "tsel1_inv", "tsel1", "tsel1_n", x0 + 400, y0)

# enable, dropped in power-down
inverter(sch, "pd_inv", "pd", "pd_n", x0 + 800, y0)
nand2(sch, "ten_nand", "ten", "pd_n", "ten_n", x0 + 1200, y0)
inverter(sch, "ten_inv", "ten_n", "ten_g", x0 + 2000, y0)

CODES = [
    ("vout", "tsel1_n", "tsel0_n"),
    ("sns", "tsel1_n", "tsel0"),
    ("nb", "tsel1", "tsel0_n"),
    ("pb", "tsel1", "tsel0"),
]
y1 = 500
for i, (node, s1, s0) in enumerate(CODES):
    x = x0 + i * 1300
    sch.text(f"code {i}, {node}", x - 40, y1 - 80)
    nand3(sch, f"sel_{node}_nand", "ten_g", s1, s0, f"sel_{node}_n", x, y1)
    inverter(sch, f"sel_{node}_inv", f"sel_{node}_n", f"sel_{node}", x, y1 + 640)

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

y2 = 1600
sch.title("channels", x0, y2 - 120)
x = x0
for node in ("vout", "nb", "pb"):
    sch.fet("nfet_01v8_lvt", f"M{node}_n", 1, 0.15, node, f"sel_{node}", "atest", "vss",
            "lvt, on up to 1 V at ss_cold", x, y2)
    sch.fet("pfet_01v8_lvt", f"M{node}_p", 1, 0.35, "atest", f"sel_{node}_n", node,
            "vdd", "lvt, on from 0.9 V at ss_cold", x, y2 + 140)
    x += 400

# sense node T-switch, middle node to vcm while off
sch.fet("nfet_01v8", "Msns_in", 0.42, 0.15, "sns", "sel_sns", "sns_mid", "vss",
        "minimum, Vds near 0 while off", x, y2)
sch.fet("nfet_01v8", "Msns_out", 0.42, 0.15, "sns_mid", "sel_sns", "atest", "vss",
        "minimum, Ron 24 k pair at ss_cold", x, y2 + 140)
sch.fet("nfet_01v8", "Msns_shunt", 0.42, 0.15, "sns_mid", "sel_sns_n", "vcm", "vss",
        "minimum, holds middle node", x, y2 + 280)
x += 400

sch.fet("nfet_01v8", "Mpull", 0.84, 0.15, "atest", "ten_n", "vss", "vss",
        "pull-down, 20 pF tau near 25 ns", x, y2)

# ------------------------------------------------------------------------------
# Wire loads
# ------------------------------------------------------------------------------

y3 = 2200
sch.title("wire loads", x0, y3 - 120)
loads = [("Cw_atest", "atest", "10f"), ("Cw_sns_mid", "sns_mid", "1f")]
for net in ("tsel0_n", "tsel1_n", "ten_n", "ten_g", "pd_n"):
    loads.append((f"Cw_{net}", net, "2f"))
for node, _, _ in CODES:
    loads += [(f"Cw_sel_{node}_n", f"sel_{node}_n", "2f"), (f"Cw_sel_{node}", f"sel_{node}", "2f")]
for i, (name, net, value) in enumerate(loads):
    sch.wire_load(name, net, value, x0 + (i % 7) * 400, y3 + (i // 7) * 160)

sch.write(folder)
