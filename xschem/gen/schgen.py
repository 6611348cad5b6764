#!/usr/bin/env python3
"""Writes the leaf schematics xschem/CELL.sch and their symbols xschem/CELL.sym from device tables.

    python3 xschem/gen/schgen.py OUTDIR [CELL ...]      (every cell in CELLS when none is named)

Each block's table is xschem/gen/CELL.py. It holds TITLE (one line), NOTES (how the block works, a few
lines), PORTS (name and direction, in the order of the .subckt) and DEVICES: the devices in netlist order,
each with its model, sizes, nets and the reason for its sizes, and section() headings between them.

Placement is plain: the ports in a column on the left; each section a heading and then its devices on a
grid, a new row every NCOL devices. Every device terminal carries a lab_pin label at the end of a short
wire stub, so the nets the table names are the nets of the netlist. The reason for a device's
sizes is printed under it, beginning with the device's name unless the reason already does.
The symbol is a box: inputs and inout pins on the left, outputs on the right, in port order.

The generated files are committed; `make schematics` writes them into build/gen/ to compare with the
committed ones, `make schematics-update` into xschem/. A file is rewritten only when its text changes.
Python 3 standard library only.
"""
import importlib
import os
import sys
import textwrap
from collections import namedtuple

sys.dont_write_bytecode = True   # leave no __pycache__ in xschem/gen/

CELLS = ["rect", "limiter", "ripple", "ref", "ldo", "por", "demod_core"]
HERE = "xschem/gen"              # as the generated files name it, from the repository root
HEADER = "v {xschem version=3.4.5 file_version=1.2}"

# kit device symbols (sky130_fd_pr) used by the tables
N5, P5, NVT = "nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt"
N18, P18 = "nfet_01v8", "pfet_01v8"
RES, CAP = "res_high_po", "cap_mim_m3_1"
WIRE = "capa"                # xschem's plain capacitor: an estimated wire load, not a device
NMOS, PMOS = {N5, NVT, N18}, {P5, P18}

# MOS diffusion areas and perimeters, written out in full on each instance (the kit symbol's own defaults)
MOS_DIFF = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

# terminal offsets from the symbol origin, as the kit symbols draw them
PINS = {
    "n": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
    "p": dict(S=(20, -30), G=(-20, 0), D=(20, 30), B=(20, 0)),
    RES: dict(P=(0, -30), M=(0, 30), B=(-20, 0)),
    CAP: dict(c0=(0, -30), c1=(0, 30)),
    WIRE: dict(p=(0, -30), m=(0, 30)),
}

# a short wire from each pin, so that its label clears the symbol's own texts: (dx, dy) and the side of
# the pin the label's text goes to
STUB = dict(D=((0, -20), "right"), S=((0, 20), "right"), G=((-20, 0), "left"), B=((90, 0), "right"),
            P=((0, -20), "right"), M=((0, 20), "right"), c0=((0, -20), "right"), c1=((0, 20), "right"),
            p=((0, -20), "right"), m=((0, 20), "right"))
STUB_P = dict(D=((0, 20), "right"), S=((0, -20), "right"))     # PMOS: source on top
STUB_R = dict(B=((-20, 0), "left"))                             # resistor body: on its left

# grid (xschem units)
NCOL, DX = 8, 360            # devices a row, column pitch
ROW0 = 170                   # row pitch with no reason text under it
LINE = 9                     # height of one line of 0.15 text
WRAP = 64                    # characters a line of reason text (about 300 units at 0.15)

Dev = namedtuple("Dev", "model name size nets why")
Section = namedtuple("Section", "lines")


# ---- the table entries
def mos(model, name, d, g, s, b, W, L, nf=1, why=""):
    """MOS transistor: drain, gate, source, body; W and L in um, nf fingers."""
    return Dev(model, name, dict(W=W, L=L, nf=nf), dict(D=d, G=g, S=s, B=b), why)


def res(name, p, m, W, L, why="", b="GND"):
    """High-resistance poly resistor from p to m, body b; W and L in um."""
    return Dev(RES, name, dict(W=W, L=L), dict(P=p, M=m, B=b), why)


def cap(name, c0, c1, W, L, why=""):
    """MiM capacitor (metal 3) from c0 to c1; W and L in um."""
    return Dev(CAP, name, dict(W=W, L=L), dict(c0=c0, c1=c1), why)


def wire(net, fF, why=""):
    """Estimated wire load of a long net, to ground: Cw_NET of fF femtofarads. It stands for metal not
    drawn yet; a drawn and extracted block drops it."""
    return Dev(WIRE, f"Cw_{net}", dict(C=fF), dict(p=net, m="GND"), why)


def section(*lines):
    """A heading: starts a new row of devices, with these lines of text above it."""
    return Section(lines)


# ---- placement
def text(s, x, y, size):
    s = s.replace("{", "(").replace("}", ")")     # braces delimit xschem's text field
    return f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}"


def attrs(d):
    if d.model in NMOS | PMOS:
        z = d.size
        return (f"name={d.name} W={z['W']} L={z['L']} nf={z['nf']} mult=1 {MOS_DIFF} "
                f"model={d.model} spiceprefix=X")
    if d.model == RES:
        return f"name={d.name} W={d.size['W']} L={d.size['L']} model={RES} spiceprefix=X mult=1"
    if d.model == CAP:
        return f"name={d.name} model={CAP} W={d.size['W']} L={d.size['L']} MF=1 spiceprefix=X"
    if d.model == WIRE:
        return f"name={d.name} value={d.size['C']}f m=1"
    raise ValueError(f"{d.name}: no symbol for model {d.model}")


def reason(d):
    """The size reason as printed: with the device's name in front unless it already starts with it."""
    if not d.why:
        return []
    w = d.why
    if not (w.startswith(d.name) and not w[len(d.name):len(d.name) + 1].isalnum()):
        w = f"{d.name}: {w}"
    return textwrap.wrap(w, WRAP)


def place(cell, table):
    """The .sch text of one cell."""
    gen = (f"Generated by {HERE}/schgen.py from the device table {HERE}/{cell}.py; "
           f"not edited by hand: change the table, then make schematics-update")
    out = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}",
           text(table.TITLE, 0, -120 - 16 * len(table.NOTES), 0.4),
           text(gen, 0, -80 - 16 * len(table.NOTES), 0.2)]
    for i, line in enumerate(table.NOTES):
        out.append(text(line, 0, -60 - 16 * (len(table.NOTES) - 1 - i), 0.2))
    for i, (p, kind) in enumerate(table.PORTS):
        out.append(f"C {{devices/{kind}pin.sym}} -200 {40 * i} 0 0 {{name=p{i + 1} lab={p}}}")

    # rows: a section heading starts a new one, so does the NCOL-th device
    rows = []
    for e in table.DEVICES:
        if isinstance(e, Section):
            head = list(e.lines)
            rows.append((head, []))
        else:
            if not rows or len(rows[-1][1]) == NCOL:
                rows.append(([], []))
            rows[-1][1].append(e)
    y, lab, seen = 0, 0, set()
    for head, devs in rows:
        for line in head:
            out.append(text(line, 160, y, 0.25))
            y += 14
        y += 50 if head else 0
        lines = 0
        for i, d in enumerate(devs):
            assert d.name not in seen, f"{cell}: {d.name} twice"
            seen.add(d.name)
            x = 200 + DX * i
            lib = "devices" if d.model == WIRE else "sky130_fd_pr"
            out.append(f"C {{{lib}/{d.model}.sym}} {x} {y} 0 0 {{{attrs(d)}}}")
            kind = "n" if d.model in NMOS else "p" if d.model in PMOS else d.model
            pins = PINS[kind]
            assert set(d.nets) == set(pins), (cell, d.name, sorted(d.nets))
            stubs = dict(STUB, **(STUB_P if kind == "p" else STUB_R if d.model == RES else {}))
            for pin, (dx, dy) in pins.items():
                (sx, sy), side = stubs[pin]
                px, py, net = x + dx, y + dy, d.nets[pin]
                lab += 1
                out.append(f"N {px} {py} {px + sx} {py + sy} {{lab={net}}}")
                out.append(f"C {{devices/lab_pin.sym}} {px + sx} {py + sy} 0 {0 if side == 'left' else 1} "
                           f"{{name=l{lab} sig_type=std_logic lab={net}}}")
            r = reason(d)
            for k, line in enumerate(r):
                out.append(text(line, x - 40, y + 70 + LINE * k, 0.15))
            lines = max(lines, len(r))
        y += ROW0 + LINE * lines
    return "\n".join(out) + "\n"


def symbol(cell, table):
    """The .sym text of one cell: a box, inputs and inouts on the left, outputs on the right."""
    left = [p for p, k in table.PORTS if k != "o"]
    right = [p for p, k in table.PORTS if k == "o"]
    h = 20 * max(len(left), len(right), 1)
    out = [HEADER, "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           f"B 4 -100 -20 100 {h} {{}}",
           "T {@symname} -95 -50 0 0 0.3 0.3 {}",
           "T {@name} 95 -50 0 1 0.3 0.3 {}",
           text(f"Generated by {HERE}/schgen.py from {HERE}/{cell}.py; not edited by hand", -95, h + 10, 0.1)]
    direction = {"i": "in", "o": "out", "io": "inout"}
    nl, nr = 0, 0
    for p, k in table.PORTS:   # port order: the order of the .subckt
        if k == "o":
            yy, nr = 20 * nr, nr + 1
            out += [f"B 5 117.5 {yy - 2.5} 122.5 {yy + 2.5} {{name={p} dir={direction[k]}}}",
                    f"L 7 100 {yy} 120 {yy} {{}}",
                    f"T {{{p}}} 95 {yy - 6} 0 1 0.2 0.2 {{}}"]
        else:
            yy, nl = 20 * nl, nl + 1
            out += [f"B 5 -122.5 {yy - 2.5} -117.5 {yy + 2.5} {{name={p} dir={direction[k]}}}",
                    f"L 7 -120 {yy} -100 {yy} {{}}",
                    f"T {{{p}}} -95 {yy - 6} 0 0 0.2 0.2 {{}}"]
    return "\n".join(out) + "\n"


def write(path, s):
    """Writes s to path unless the file already holds it (so make sees no change)."""
    if os.path.exists(path):
        with open(path) as f:
            if f.read() == s:
                return False
    with open(path, "w") as f:
        f.write(s)
    return True


def main(argv):
    if not argv or argv[0].startswith("-"):
        sys.exit(__doc__.split("\n\n")[1])
    outdir, cells = argv[0], argv[1:] or CELLS
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    sys.modules.setdefault("schgen", sys.modules[__name__])   # the tables import this module by name
    os.makedirs(outdir, exist_ok=True)
    for cell in cells:
        table = importlib.import_module(cell)
        for ext, s in (("sch", place(cell, table)), ("sym", symbol(cell, table))):
            path = os.path.join(outdir, f"{cell}.{ext}")
            if write(path, s):
                print("wrote", path)


if __name__ == "__main__":
    main(sys.argv[1:])
