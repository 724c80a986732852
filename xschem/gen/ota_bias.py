#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ota_bias.py                types out ota.sch and bias.sch
# ------------------------------------------------------------------------------

import math
import os
import sys
from collections import namedtuple

GENERATOR = "xschem/gen/ota_bias.py"
TABLE_NAME = "xschem/gen/core_devices.txt"
TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "core_devices.txt")
RULE = "-" * 64

MODELS = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt", "res_high_po"}

Device = namedtuple("Device", "cell name model w l units drain gate source bulk reason")

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

def is_resistor(model):
    return model.startswith("res")


def size(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{text} is not a positive size")
    return value


def read_devices(path):
    """Sections of each cell from the device table, in file order:
    {cell: [(title, [Device, ...]), ...]}."""
    cells = {}
    names = set()
    with open(path) as f:
        lines = f.read().splitlines()
    for line_number, line in enumerate(lines, 1):
        where = f"{path}:{line_number}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue

        if fields[0] == "section":
            if len(fields) < 3:
                raise ValueError(f"{where}: a section needs a cell and a title")
            cells.setdefault(fields[1], []).append((" ".join(fields[2:]), []))
            continue

        if len(fields) < 11:
            raise ValueError(f"{where}: expected 10 columns and a reason, got {line!r}")
        cell, name, model, w, l, units, drain, gate, source, bulk = fields[:10]
        reason = line.split(None, 10)[10].strip()
        if not cells.get(cell):
            raise ValueError(f"{where}: {name} comes before any section of {cell}")
        if model not in MODELS:
            raise ValueError(f"{where}: unknown model {model}")
        try:
            size(w)
            size(l)
        except ValueError:
            raise ValueError(f"{where}: W and L must be positive numbers, got {w} and {l}") from None
        if not units.isdigit() or int(units) < 1:
            raise ValueError(f"{where}: units must be a positive integer, got {units}")
        if (gate == "-") != is_resistor(model):
            raise ValueError(f"{where}: a resistor and only a resistor has '-' for its gate")
        if name in names:
            raise ValueError(f"{where}: {name} is listed twice")
        names.add(name)
        cells[cell][-1][1].append(Device(cell, name, model, w, l, int(units), drain, gate, source, bulk,
                                         reason))

    for cell, sections in cells.items():
        for title, devices in sections:
            if not devices:
                raise ValueError(f"{path}: section {title!r} of {cell} holds no device")
    if not cells:
        raise ValueError(f"{path}: no devices")
    return cells

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

OTA_PINS = [
    ("iopin", "vdd"), ("iopin", "vss"),
    ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"),
    ("ipin", "nb"), ("ipin", "pb"), ("iopin", "vw"),
    ("ipin", "pd"), ("ipin", "pd_n"),
]

BIAS_PINS = [
    ("iopin", "vdd"), ("iopin", "vss"),
    ("ipin", "iref"), ("opin", "nb"), ("opin", "pb"),
    ("ipin", "pd"), ("opin", "pd_n"),
]

CELLS = [
    ("ota", "complementary FVF class-AB OTA", OTA_PINS),
    ("bias", "gate lines from the reference current", BIAS_PINS),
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
        f"T {{Typed out by {GENERATOR} from {TABLE_NAME}. Edit those, not this file.}} "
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
            texts.append(f"T {{{device.reason}}} {x + 210} {y - 10} 0 0 0.2 0.2 {{}}")
            if is_resistor(device.model):
                instances.append(f"C {{sky130_fd_pr/{device.model}.sym}} {x} {y} 0 0 {{name={device.name} "
                                 f"W={device.w} L={device.l} model={device.model} spiceprefix=X mult=1}}")
                wire(x, y - 30, x, y - 60)
                label(x, y - 60, device.drain, True)
                wire(x, y + 30, x, y + 60)
                label(x, y + 60, device.source, True)
                label(x - 20, y, device.bulk, False)
                continue
            instances.append(f"C {{sky130_fd_pr/{device.model}.sym}} {x} {y} 0 0 {{name={device.name} "
                             f"W={device.w} L={device.l} nf=1 mult=1 model={device.model} spiceprefix=X}}")
            if device.model.startswith("nfet"):
                top, bottom = device.drain, device.source
            else:
                top, bottom = device.source, device.drain
            label(x - 20, y, device.gate, False)
            wire(x + 20, y - 30, x + 20, y - 60)
            label(x + 20, y - 60, top, True)
            wire(x + 20, y + 30, x + 20, y + 60)
            label(x + 20, y + 60, bottom, True)
            wire(x + 20, y, x + 150, y)
            label(x + 150, y, device.bulk, True)

    return "\n".join(header + texts + instances) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} OUTDIR")
    try:
        cells = read_devices(TABLE)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    if sorted(cells) != sorted(cell for cell, _, _ in CELLS):
        sys.exit(f"error: {TABLE} holds cells {sorted(cells)}")
    os.makedirs(argv[1], exist_ok=True)
    for cell, description, pins in CELLS:
        text = schematic(f"{cell}.sch", description, pins, cells[cell])
        with open(os.path.join(argv[1], f"{cell}.sch"), "w") as f:
            f.write(text)


if __name__ == "__main__":
    main(sys.argv)
