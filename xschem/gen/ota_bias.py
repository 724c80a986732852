#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ota_bias.py                types out ota.sch and bias.sch
# ------------------------------------------------------------------------------

import os
import sys

GENERATOR = "xschem/gen/ota_bias.py"
RULE = "-" * 64

NMOS = "nfet_01v8"
NMOS_LVT = "nfet_01v8_lvt"
PMOS = "pfet_01v8"
PMOS_LVT = "pfet_01v8_lvt"
PMOS_HVT = "pfet_01v8_hvt"

# ------------------------------------------------------------------------------
# Device sizes, W and L in um
# ------------------------------------------------------------------------------

INPUT     = (20,   1)       # Ma Mb M1 M2
SHUNT_P   = (1,    1)       # Msa Msb
UNIT      = (1,    4)       # reference and pb branch units
SINK      = (1,    12)      # FVF sinks and the nb diode
DIODE     = (0.42, 3)       # M3 M4 M7 M8
FOLLOWER  = (4,    0.5)     # M19 M20 M5 M6
SHUNT_N   = (2,    1)       # Mta Mtb
SOURCE    = (2,    4)       # PMOS sources on pb
PULL_UP   = (8,    2)       # P1 P2 Pm and pull-up units
PULL_DOWN = (1.5,  3)       # Nd and pull-down units

REFERENCE_UNITS = 5
PB_BRANCH_UNITS = 3

# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

OTA_PINS = [
    ("iopin", "vdd"), ("iopin", "vss"),
    ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"),
    ("ipin", "nb"), ("ipin", "pb"),
]

# name, model, size, drain, gate, source, bulk, size reason
OTA_SECTIONS = [
    ("PMOS FVF input stage", [
        ("Ma",  PMOS_LVT, INPUT,     "fa",  "inp", "xa",  "vdd", "follower, weak inversion, gm/Id 18"),
        ("Mb",  PMOS_LVT, INPUT,     "fb",  "inn", "xb",  "vdd", "follower, weak inversion, gm/Id 18"),
        ("M1",  PMOS_LVT, INPUT,     "g3",  "inp", "xb",  "vdd", "input, weak inversion, gm/Id 18"),
        ("M2",  PMOS_LVT, INPUT,     "g4",  "inn", "xa",  "vdd", "input, weak inversion, gm/Id 18"),
        ("Msa", PMOS_HVT, SHUNT_P,   "xa",  "fa",  "vdd", "vdd", "shunt, hvt so the follower keeps Vsd at ff_hot"),
        ("Msb", PMOS_HVT, SHUNT_P,   "xb",  "fb",  "vdd", "vdd", "shunt, hvt so the follower keeps Vsd at ff_hot"),
        ("Mka", NMOS,     SINK,      "fa",  "nb",  "vss", "vss", "sink Itp, long for flicker and matching"),
        ("Mkb", NMOS,     SINK,      "fb",  "nb",  "vss", "vss", "sink Itp, long for flicker and matching"),
    ]),
    ("NMOS FVF intermediate stage", [
        ("M3",  NMOS,     DIODE,     "g3",  "g3",  "vss", "vss", "diode, strong inversion, sets gm5/gm3 and Ya"),
        ("M4",  NMOS,     DIODE,     "g4",  "g4",  "vss", "vss", "diode, strong inversion, sets gm5/gm3 and Ya"),
        ("M19", NMOS_LVT, FOLLOWER,  "ha",  "g3",  "ya",  "vss", "follower, weak inversion, gm/Id 24"),
        ("M20", NMOS_LVT, FOLLOWER,  "hb",  "g4",  "yb",  "vss", "follower, weak inversion, gm/Id 24"),
        ("Mta", NMOS,     SHUNT_N,   "ya",  "ha",  "vss", "vss", "shunt, wide for low Vdsat at Ya"),
        ("Mtb", NMOS,     SHUNT_N,   "yb",  "hb",  "vss", "vss", "shunt, wide for low Vdsat at Ya"),
        ("Mqa", PMOS,     SOURCE,    "ha",  "pb",  "vdd", "vdd", "source Itn, long for noise"),
        ("Mqb", PMOS,     SOURCE,    "hb",  "pb",  "vdd", "vdd", "source Itn, long for noise"),
    ]),
    ("summing branches", [
        ("M5",  NMOS_LVT, FOLLOWER,  "s1",  "g3",  "yb",  "vss", "matched to M20"),
        ("M6",  NMOS_LVT, FOLLOWER,  "s2",  "g4",  "ya",  "vss", "matched to M19"),
        ("M7",  NMOS,     DIODE,     "s1",  "g3",  "vss", "vss", "1:1 mirror of M3"),
        ("M8",  NMOS,     DIODE,     "s2",  "g4",  "vss", "vss", "1:1 mirror of M4"),
        ("P1",  PMOS,     PULL_UP,   "s1",  "s1",  "vdd", "vdd", "summing load, L 2 for output resistance"),
        ("P2",  PMOS,     PULL_UP,   "s2",  "s2",  "vdd", "vdd", "summing load, L 2 for output resistance"),
    ]),
    ("push-pull output, K = 2", [
        ("Pm",  PMOS,     PULL_UP,   "nd",  "s1",  "vdd", "vdd", "1:1 copy of P1"),
        ("Nd",  NMOS,     PULL_DOWN, "nd",  "nd",  "vss", "vss", "pull-down diode, narrow and long for ro"),
        ("Mu1", PMOS,     PULL_UP,   "out", "s2",  "vdd", "vdd", "pull-up unit 1 of 2"),
        ("Mu2", PMOS,     PULL_UP,   "out", "s2",  "vdd", "vdd", "pull-up unit 2 of 2"),
        ("Md1", NMOS,     PULL_DOWN, "out", "nd",  "vss", "vss", "pull-down unit 1 of 2"),
        ("Md2", NMOS,     PULL_DOWN, "out", "nd",  "vss", "vss", "pull-down unit 2 of 2"),
    ]),
]

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

BIAS_PINS = [
    ("iopin", "vdd"), ("iopin", "vss"),
    ("ipin", "iref"), ("opin", "nb"), ("opin", "pb"),
]

BIAS_SECTIONS = [
    ("reference mirror", [
        ("Mp",  PMOS, SOURCE, "pb", "pb", "vdd", "vdd", "pb diode, same size as the OTA sources"),
        ("Mq",  PMOS, SOURCE, "nb", "pb", "vdd", "vdd", "copy of the OTA sources"),
        ("Mnb", NMOS, SINK,   "nb", "nb", "vss", "vss", "nb diode, same size as the OTA sinks"),
    ] + [
        (f"Mr{i}", NMOS, UNIT, "iref", "iref", "vss", "vss",
         f"reference unit {i} of {REFERENCE_UNITS}, long for matching")
        for i in range(1, REFERENCE_UNITS + 1)
    ] + [
        (f"Mn{i}", NMOS, UNIT, "pb", "iref", "vss", "vss",
         f"pb branch unit {i} of {PB_BRANCH_UNITS}")
        for i in range(1, PB_BRANCH_UNITS + 1)
    ]),
]

CELLS = [
    ("ota", "complementary FVF class-AB OTA", OTA_PINS, OTA_SECTIONS),
    ("bias", "gate lines from the reference current", BIAS_PINS, BIAS_SECTIONS),
]

# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

# Each section is one column of devices.
COLUMN_X = -300
COLUMN_PITCH = 640
ROW_Y = -700
ROW_PITCH = 200


def schematic(file_name, description, pins, sections):
    header = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    texts = [
        f"T {{{RULE}\n{file_name:<27s}{description}\n{RULE}}} -600 -1000 0 0 0.4 0.4 {{}}",
        f"T {{Typed out by {GENERATOR}. Edit the generator, not this file.}} "
        f"-600 -915 0 0 0.25 0.25 {{}}",
    ]
    instances = []
    labels = 0

    def label(x, y, net, right):
        nonlocal labels
        labels += 1
        flip = 1 if right else 0
        instances.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels} lab={net}}}")

    def wire(x1, y1, x2, y2):
        instances.append(f"N {x1} {y1} {x2} {y2} {{}}")

    # pins in netlist order
    for i, (kind, net) in enumerate(pins):
        instances.append(f"C {{{kind}.sym}} -560 {-800 + 60 * i} 0 0 {{name=p{i + 1} lab={net}}}")

    # devices
    for column, (title, devices) in enumerate(sections):
        x = COLUMN_X + COLUMN_PITCH * column
        texts.append(f"T {{{title}\n{'-' * 30}}} {x - 40} -880 0 0 0.3 0.3 {{}}")
        for row, (name, model, (width, length), drain, gate, source, bulk, reason) in enumerate(devices):
            y = ROW_Y + ROW_PITCH * row
            instances.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={width} "
                             f"L={length} nf=1 mult=1 model={model} spiceprefix=X}}")
            top, bottom = (drain, source) if model.startswith("nfet") else (source, drain)
            label(x - 20, y, gate, False)
            wire(x + 20, y - 30, x + 20, y - 60)
            label(x + 20, y - 60, top, True)
            wire(x + 20, y + 30, x + 20, y + 60)
            label(x + 20, y + 60, bottom, True)
            wire(x + 20, y, x + 150, y)
            label(x + 150, y, bulk, True)
            texts.append(f"T {{{reason}}} {x + 210} {y - 10} 0 0 0.2 0.2 {{}}")

    return "\n".join(header + texts + instances) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} OUTDIR")
    os.makedirs(argv[1], exist_ok=True)
    for cell, description, pins, sections in CELLS:
        text = schematic(f"{cell}.sch", description, pins, sections)
        with open(os.path.join(argv[1], f"{cell}.sch"), "w") as f:
            f.write(text)


if __name__ == "__main__":
    main(sys.argv)
