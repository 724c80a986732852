# ------------------------------------------------------------------------------
# schgen.py                  xschem text writer for flat leaf cells
# ------------------------------------------------------------------------------

import os
import sys

RULE = "-" * 78

# pin coordinates relative to the symbol origin, rotation 0
PIN_OFFSETS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
}

SYMBOLS = {
    "nfet_01v8":      ("sky130_fd_pr/nfet_01v8.sym", "nmos"),
    "nfet_01v8_lvt":  ("sky130_fd_pr/nfet_01v8_lvt.sym", "nmos"),
    "pfet_01v8":      ("sky130_fd_pr/pfet_01v8.sym", "pmos"),
    "pfet_01v8_lvt":  ("sky130_fd_pr/pfet_01v8_lvt.sym", "pmos"),
}


def output_folder(argv):
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} OUTDIR")
    os.makedirs(argv[1], exist_ok=True)
    return argv[1]


class Schematic:
    def __init__(self, file_name, description, generator):
        self.file_name = file_name
        self.lines = [
            "v {xschem version=3.4.5 file_version=1.2}",
            "G {}", "K {}", "V {}", "S {}", "E {}",
        ]
        banner = f"{RULE}\n{file_name:<27}{description}\n{RULE}"
        self.lines.append(f"T {{{banner}}} -600 -900 0 0 0.3 0.3 {{font=monospace}}")
        self.text(f"Typed out by {generator}. Edit the generator, not this file.", -600, -810)
        self.names = set()
        self.labels = 0
        self.pins = 0
        self.pin_y = -700

    def _claim(self, name):
        if name in self.names:
            raise ValueError(f"duplicate instance {name}")
        self.names.add(name)
        return name

    def label(self, x, y, net, right=False):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def text(self, body, x, y, size=0.25):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def title(self, body, x, y):
        self.text(f"{body}\n{'-' * 40}", x, y, 0.35)

    def pin(self, kind, net):
        self.pins += 1
        self.lines.append(f"C {{{kind}.sym}} -600 {self.pin_y} 0 0 {{name=p{self.pins} lab={net}}}")
        self.pin_y += 40

    def fet(self, model, name, w, l, d, g, s, b, reason, x, y):
        symbol, kind = SYMBOLS[model]
        self.lines.append(
            f"C {{{symbol}}} {x} {y} 0 0 {{name={self._claim(name)} W={w} L={l} nf=1 mult=1 "
            f"model={model} spiceprefix=X}}")
        nets = {"d": d, "g": g, "s": s, "b": b}
        for pin, (dx, dy) in PIN_OFFSETS[kind].items():
            self.label(x + dx, y + dy, nets[pin], right=(dx > 0))
        self.text(reason, x + 110, y - 20)

    def mim(self, name, top, bottom, x, y, reason):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={self._claim(name)} "
            f"model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top, right=True)
        self.label(x, y + 30, bottom, right=True)
        self.text(reason, x + 80, y - 10)

    def wire_load(self, name, net, value, x, y, note="wire load"):
        self.lines.append(
            f"C {{capa.sym}} {x} {y} 0 0 {{name={self._claim(name)} m=1 value={value} "
            f"footprint=1206 device=\"wire load\"}}")
        self.label(x, y - 30, net, right=True)
        self.label(x, y + 30, "vss", right=True)
        self.text(note, x + 80, y - 10)

    def write(self, folder):
        with open(os.path.join(folder, self.file_name), "w") as f:
            f.write("\n".join(self.lines) + "\n")


# ------------------------------------------------------------------------------
# Static CMOS gates
# ------------------------------------------------------------------------------

# Logic PMOS are drawn at L = 0.25 because L = 0.15 leaks about 30 nA each at ff_hot.
LOGIC_PMOS_L = 0.25
LOGIC_NMOS_L = 0.15
LOGIC_PMOS_W = 0.84
LOGIC_NMOS_W = 0.42


def pmos_reason(note):
    return f"{note}, L 0.25 for ff_hot leakage"


def nmos_reason(note):
    return f"{note}, minimum"


def logic_pmos(sch, name, y_out, gate, source, note, x, y):
    sch.fet("pfet_01v8", name, LOGIC_PMOS_W, LOGIC_PMOS_L, y_out, gate, source, "vdd",
            pmos_reason(note), x, y)


def logic_nmos(sch, name, y_out, gate, source, note, x, y):
    sch.fet("nfet_01v8", name, LOGIC_NMOS_W, LOGIC_NMOS_L, y_out, gate, source, "vss",
            nmos_reason(note), x, y)


def inverter(sch, name, a, y_out, x, y, nmos_width=LOGIC_NMOS_W, pmos_width=LOGIC_PMOS_W,
             note="static logic"):
    sch.fet("pfet_01v8", f"M{name}_p", pmos_width, LOGIC_PMOS_L, y_out, a, "vdd", "vdd",
            pmos_reason(note), x, y)
    sch.fet("nfet_01v8", f"M{name}_n", nmos_width, LOGIC_NMOS_L, y_out, a, "vss", "vss",
            nmos_reason(note) if nmos_width == LOGIC_NMOS_W else note, x, y + 140)


def nand2(sch, name, a, b, y_out, x, y, note="static logic"):
    stack = f"{y_out}_stack"
    logic_pmos(sch, f"M{name}_pa", y_out, a, "vdd", note, x, y)
    logic_pmos(sch, f"M{name}_pb", y_out, b, "vdd", note, x + 360, y)
    logic_nmos(sch, f"M{name}_na", y_out, a, stack, note, x, y + 140)
    logic_nmos(sch, f"M{name}_nb", stack, b, "vss", note, x, y + 280)


def nand3(sch, name, a, b, c, y_out, x, y, note="static logic"):
    stack1, stack2 = f"{y_out}_stack1", f"{y_out}_stack2"
    logic_pmos(sch, f"M{name}_pa", y_out, a, "vdd", note, x, y)
    logic_pmos(sch, f"M{name}_pb", y_out, b, "vdd", note, x + 360, y)
    logic_pmos(sch, f"M{name}_pc", y_out, c, "vdd", note, x + 720, y)
    logic_nmos(sch, f"M{name}_na", y_out, a, stack1, note, x, y + 140)
    logic_nmos(sch, f"M{name}_nb", stack1, b, stack2, note, x, y + 280)
    logic_nmos(sch, f"M{name}_nc", stack2, c, "vss", note, x, y + 420)


def nor2(sch, name, a, b, y_out, x, y, note="static logic"):
    pull = f"{y_out}_pull"
    logic_pmos(sch, f"M{name}_pa", pull, a, "vdd", note, x, y)
    logic_pmos(sch, f"M{name}_pb", y_out, b, pull, note, x, y + 140)
    logic_nmos(sch, f"M{name}_na", y_out, a, "vss", note, x, y + 280)
    logic_nmos(sch, f"M{name}_nb", y_out, b, "vss", note, x + 360, y + 280)


def nor3(sch, name, a, b, c, y_out, x, y, note="static logic"):
    pull1, pull2 = f"{y_out}_pull1", f"{y_out}_pull2"
    logic_pmos(sch, f"M{name}_pa", pull1, a, "vdd", note, x, y)
    logic_pmos(sch, f"M{name}_pb", pull2, b, pull1, note, x, y + 140)
    logic_pmos(sch, f"M{name}_pc", y_out, c, pull2, note, x, y + 280)
    logic_nmos(sch, f"M{name}_na", y_out, a, "vss", note, x, y + 420)
    logic_nmos(sch, f"M{name}_nb", y_out, b, "vss", note, x + 360, y + 420)
    logic_nmos(sch, f"M{name}_nc", y_out, c, "vss", note, x + 720, y + 420)
