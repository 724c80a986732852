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
RES = "res_high_po"

# ------------------------------------------------------------------------------
# Device sizes, W and L in um
# ------------------------------------------------------------------------------

INPUT     = (20,   1)       # Ma Mb M1 M2
SHUNT_P   = (4,    1)       # Msa Msb
SINK      = (2,    4)       # FVF sink units, iref diode units, pb branch unit
DIODE     = (2,    1)       # M3 M4 M7 M8
FOLLOWER  = (4,    0.5)     # M19 M20 M5 M6
SHUNT_N   = (2,    1)       # Mta Mtb
SOURCE    = (2,    4)       # PMOS sources on pb
PULL_UP   = (32,   3)       # P1 P2 Pm Mu1, wide for the rising slew, L 3 for gain at 1.45 V and 1.71 V
PULL_DOWN = (8,    4)       # Nd Md1, L 4 for 60 dB, not degenerated
RUNIT     = (0.35, 50)      # res_high_po unit, about 51 kohm at tt

SINK_UNITS = 3              # units in each FVF sink, Itp = 1.5 iref
NB_UNITS = 2                # units in the iref diode, carries iref
SINK_RES = 3                # resistor units in series under each sink
NB_RES = 4                  # resistor units in series under the iref diode, plus a parallel pair
PB_RES = 3                  # resistor units in series under the pb branch, Ipb about 1.2 iref
DIODE_RES = 3               # resistor units in series under M3 M4 M7 M8


def chain(prefix, top, count, reason, half=False):
    """Resistor units in series from net top to vss, named prefix_1..count;
    with half, a parallel pair of units (half a unit) at the bottom."""
    rows = []
    total = count + (2 if half else 0)
    for i in range(1, count + 1):
        low = "vss" if (i == count and not half) else f"{top}_{i}"
        high = top if i == 1 else f"{top}_{i - 1}"
        rows.append((f"{prefix}_{i}", RES, RUNIT, high, low, "vss", f"{reason}, unit {i} of {total}"))
    if half:
        for i in (count + 1, count + 2):
            rows.append((f"{prefix}_{i}", RES, RUNIT, f"{top}_{count}", "vss", "vss",
                         f"{reason}, unit {i} of {total}, parallel pair"))
    return rows


def units(prefix, model, size, drain, gate, source, count, reason):
    return [(f"{prefix}{i}", model, size, drain, gate, source, "vss",
             f"{reason}, unit {i} of {count}") for i in range(1, count + 1)]

# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

OTA_PINS = [
    ("iopin", "vdd"), ("iopin", "vss"),
    ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"),
    ("ipin", "nb"), ("ipin", "pb"),
]

# MOS rows: name, model, size, drain, gate, source, bulk, size reason
# resistor rows: name, RES, size, plus, minus, body, reason
OTA_SECTIONS = [
    ("PMOS FVF input stage", [
        ("Ma",  PMOS_LVT, INPUT,     "fa",  "inp", "xa",  "vdd", "follower, weak inversion"),
        ("Mb",  PMOS_LVT, INPUT,     "fb",  "inn", "xb",  "vdd", "follower, weak inversion"),
        ("M1",  PMOS_LVT, INPUT,     "g3",  "inp", "xb",  "vdd", "input, weak inversion"),
        ("M2",  PMOS_LVT, INPUT,     "g4",  "inn", "xa",  "vdd", "input, weak inversion"),
        ("Msa", PMOS_HVT, SHUNT_P,   "xa",  "fa",  "vdd", "vdd", "shunt, hvt so the follower keeps Vsd at ff_hot"),
        ("Msb", PMOS_HVT, SHUNT_P,   "xb",  "fb",  "vdd", "vdd", "shunt, hvt so the follower keeps Vsd at ff_hot"),
    ]),
    ("FVF sinks, Itp", units("Mka", NMOS, SINK, "fa", "nb", "ka", SINK_UNITS, "sink Itp")
        + units("Mkb", NMOS, SINK, "fb", "nb", "kb", SINK_UNITS, "sink Itp")
        + chain("Rka", "ka", SINK_RES, "sink degeneration")
        + chain("Rkb", "kb", SINK_RES, "sink degeneration")),
    ("NMOS FVF intermediate stage", [
        ("M3",  NMOS,     DIODE,     "g3",  "g3",  "r3",  "vss", "diode, degenerated for noise"),
        ("M4",  NMOS,     DIODE,     "g4",  "g4",  "r4",  "vss", "diode, degenerated for noise"),
        ("M19", NMOS_LVT, FOLLOWER,  "ha",  "g3",  "ya",  "vss", "follower, weak inversion"),
        ("M20", NMOS_LVT, FOLLOWER,  "hb",  "g4",  "yb",  "vss", "follower, weak inversion"),
        ("Mta", NMOS,     SHUNT_N,   "ya",  "ha",  "vss", "vss", "shunt, wide for low Vdsat at Ya"),
        ("Mtb", NMOS,     SHUNT_N,   "yb",  "hb",  "vss", "vss", "shunt, wide for low Vdsat at Ya"),
        ("Mqa", PMOS,     SOURCE,    "ha",  "pb",  "vdd", "vdd", "source Itn, long for noise"),
        ("Mqb", PMOS,     SOURCE,    "hb",  "pb",  "vdd", "vdd", "source Itn, long for noise"),
    ] + chain("R3", "r3", DIODE_RES, "M3 degeneration")
      + chain("R4", "r4", DIODE_RES, "M4 degeneration")),
    ("summing branches", [
        ("M5",  NMOS_LVT, FOLLOWER,  "s1",  "g3",  "yb",  "vss", "matched to M20"),
        ("M6",  NMOS_LVT, FOLLOWER,  "s2",  "g4",  "ya",  "vss", "matched to M19"),
        ("M7",  NMOS,     DIODE,     "s1",  "g3",  "r7",  "vss", "1:1 mirror of M3"),
        ("M8",  NMOS,     DIODE,     "s2",  "g4",  "r8",  "vss", "1:1 mirror of M4"),
        ("P1",  PMOS,     PULL_UP,   "s1",  "s1",  "vdd", "vdd", "summing load, L 3 for output resistance"),
        ("P2",  PMOS,     PULL_UP,   "s2",  "s2",  "vdd", "vdd", "summing load, L 3 for output resistance"),
    ] + chain("R7", "r7", DIODE_RES, "M7 degeneration, as M3")
      + chain("R8", "r8", DIODE_RES, "M8 degeneration, as M4")),
    ("push-pull output, K = 1", [
        ("Pm",  PMOS,     PULL_UP,   "nd",  "s1",  "vdd", "vdd", "1:1 copy of P1"),
        ("Nd",  NMOS,     PULL_DOWN, "nd",  "nd",  "vss", "vss", "pull-down diode, not degenerated for the falling slew"),
        ("Mu1", PMOS,     PULL_UP,   "out", "s2",  "vdd", "vdd", "pull-up, 1:1 copy of P2"),
        ("Md1", NMOS,     PULL_DOWN, "out", "nd",  "vss", "vss", "pull-down, 1:1 copy of Nd"),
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
    ("reference mirror",
        units("Mnb", NMOS, SINK, "iref", "iref", "rnb", NB_UNITS, "iref diode, as the OTA sink units")
        + units("Mn", NMOS, SINK, "pb", "iref", "rn", 1, "pb branch, sets Itn")
        + [(f"Mp{i}", PMOS, SOURCE, "pb", "pb", "vdd", "vdd", f"pb diode unit {i} of 2, as the OTA sources, Itn = Ipb / 2, Gm above 200 uS at ff_hot") for i in (1, 2)]
        + chain("Rnb", "rnb", NB_RES, "iref diode degeneration", half=True)
        + chain("Rn", "rn", PB_RES, "pb branch degeneration")
        + [("Rf", RES, RUNIT, "iref", "nb", "vss", "nb line from the iref diode, no DC current, filters its noise")]),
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
        for row, device in enumerate(devices):
            y = ROW_Y + ROW_PITCH * row
            if device[1] == RES:
                name, model, (width, length), plus, minus, body, reason = device
                instances.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={width} "
                                 f"L={length} model={model} spiceprefix=X mult=1}}")
                wire(x, y - 30, x, y - 60)
                label(x, y - 60, plus, True)
                wire(x, y + 30, x, y + 60)
                label(x, y + 60, minus, True)
                label(x - 20, y, body, False)
                texts.append(f"T {{{reason}}} {x + 210} {y - 10} 0 0 0.2 0.2 {{}}")
                continue
            name, model, (width, length), drain, gate, source, bulk, reason = device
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
