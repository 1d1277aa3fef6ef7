#!/usr/bin/env python3
"""Draw the COEVA leaf schematics"""
import os
import sys

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")
GENERATED = "Typed out by tools/draw_cells.py. Edit the script and rerun it, not this file."

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"p": (0, -30), "m": (0, 30)},
    "diode": {"cathode": (0, -30), "anode": (0, 30)},
}

MOS_SYM = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", "nfet"),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet"),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", "pfet"),
}


def tf(px, py, rot, flip):
    if flip:
        px = -px
    if rot == 0:
        return px, py
    if rot == 1:
        return -py, px
    if rot == 2:
        return -px, -py
    return py, -px


class Sch:
    def __init__(self, title):
        self.items = []
        self.wires = []
        self.texts = []
        self.count = 0
        self.title = title

    def next_name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def wire(self, *pts):
        for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
            self.wires.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def place(self, sym, kind, x, y, rot, flip, attrs):
        self.items.append(f"C {{{sym}}} {x} {y} {rot} {flip} {{{attrs}}}")
        return {k: (x + dx, y + dy) for k, (dx, dy) in
                ((k, tf(px, py, rot, flip)) for k, (px, py) in PINS[kind].items())}

    def mos(self, model, name, x, y, W, L, nf, flip=0):
        sym, kind = MOS_SYM[model]
        attrs = (f"name={name}\nL={L}\nW={W}\nnf={nf}\nmult=1\n"
                 "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
                 "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                 "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
                 "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                 "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
                 f"sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n")
        return self.place(sym, kind, x, y, 0, flip, attrs)

    def res(self, name, x, y, W, L, rot=0, flip=0):
        attrs = f"name={name}\nW={W}\nL={L}\nmodel=res_high_po\nspiceprefix=X\nmult=1\n"
        return self.place("sky130_fd_pr/res_high_po.sym", "res", x, y, rot, flip, attrs)

    def cap(self, name, x, y, value):
        attrs = f"name={name}\nm=1\nvalue={value}\nfootprint=1206\ndevice=\"ceramic capacitor\""
        return self.place("devices/capa.sym", "cap", x, y, 0, 0, attrs)

    # text direction of a label or pin seen from its connection point
    def lab(self, pt, net, side):
        rot, flip = {"l": (0, 0), "r": (0, 1), "u": (1, 0), "d": (3, 0)}[side]
        x, y = pt
        self.items.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} {flip} "
                          f"{{name={self.next_name('l')} sig_type=std_logic lab={net}}}")

    def port(self, kind, pt, net, side):
        table = {
            "ipin": {"l": (0, 0), "r": (0, 1), "u": (1, 0), "d": (3, 0)},
            "opin": {"r": (0, 0), "l": (0, 1), "u": (3, 0), "d": (1, 0)},
            "iopin": {"r": (0, 0), "l": (0, 1), "u": (3, 0), "d": (1, 0)},
        }
        rot, flip = table[kind][side]
        x, y = pt
        self.items.append(f"C {{devices/{kind}.sym}} {x} {y} {rot} {flip} "
                          f"{{name={self.next_name('p')} lab={net}}}")

    def text(self, x, y, s, size=0.25, right=False, layer=None):
        props = f"layer={layer}" if layer is not None else ""
        self.texts.append(f"T {{{s}}} {x} {y} 0 {1 if right else 0} {size} {size} {{{props}}}")

    def note(self, x, y, s, right=False):
        self.text(x, y, s, 0.22, right, layer=4)

    def write(self, path):
        xs = [float(w.split(" ")[1]) for w in self.wires]
        ys = [float(w.split(" ")[2]) for w in self.wires] + [float(w.split(" ")[4]) for w in self.wires]
        self.texts.insert(0, f"T {{{self.title}}} {int(min(xs))} {int(min(ys)) - 160} 0 0 0.5 0.5 {{}}")
        self.texts.insert(1, f"T {{{GENERATED}}} {int(min(xs))} {int(min(ys)) - 95} 0 0 0.2 0.2 {{layer=4}}")
        with open(path, "w") as f:
            f.write(HEADER)
            for t in self.texts:
                f.write(t + "\n")
            for w in self.wires:
                f.write(w + "\n")
            for c in self.items:
                f.write(c + "\n")


def body_loop(s, dev, side):
    """Tie B to S with a small loop drawn on the given side."""
    bx, by = dev["B"]
    sx, sy = dev["S"]
    ox = bx + (40 if side == "r" else -40)
    oy = sy + (30 if sy > by else -30)
    s.wire((bx, by), (ox, by), (ox, oy), (sx, oy))
    s.wire((sx, sy), (sx, oy))
    return (sx, oy)


def body_label(s, dev, net, side):
    bx, by = dev["B"]
    ox = bx + (40 if side == "r" else -40)
    s.wire((bx, by), (ox, by))
    s.lab((ox, by), net, side)


def stub(s, pt, net, side, length=20):
    x, y = pt
    end = {"l": (x - length, y), "r": (x + length, y),
           "u": (x, y - length), "d": (x, y + length)}[side]
    s.wire(pt, end)
    s.lab(end, net, side)


# ---------------------------------------------------------------- bias
def bias():
    s = Sch("coeva_bias: reference mirror and bias diodes")
    vdd_y, vss_y = -720, -80

    d0 = s.mos("nfet_01v8", "D0", 300, -240, 4, 1, 1, flip=1)
    m0 = s.mos("nfet_01v8", "M0", 480, -240, 4, 1, 1)
    p0 = s.mos("pfet_01v8", "P0", 520, -600, 8, 1, 1, flip=1)

    s.wire(d0["G"], (400, -240), m0["G"])
    s.wire((400, -240), (400, -320), (280, -320))
    s.wire(d0["D"], (280, -320))
    s.wire((160, -320), (280, -320))
    s.port("ipin", (160, -320), "iref", "l")
    d0_gnd = body_loop(s, d0, "l")
    m0_gnd = body_loop(s, m0, "r")

    s.wire(p0["G"], (580, -600), (580, -500), (500, -500))
    s.wire(p0["D"], (500, -500), (500, -420), m0["D"])
    s.lab((500, -420), "pmir", "l")
    p0_top = body_loop(s, p0, "l")
    c1 = s.cap("C1", 640, -390, "5f")
    s.wire((500, -420), c1["p"])
    stub(s, c1["m"], "vss", "d")
    s.note(655, -345, "estimated wire load")

    s.text(150, -265, "reference diode,;20 uA from the testbench".replace(";", "\n"), 0.22, right=True)
    s.text(610, -265, "copies 20 uA into;the pfet diode".replace(";", "\n"), 0.22)
    s.text(445, -565, "pfet mirror diode", 0.22, right=True)

    sources = [p0_top]
    grounds = [d0_gnd, m0_gnd]
    column = [
        ("P1", "DG", "bias_gm", "nfet_01v8", 20, 1.5, 2,
         "20 uA into the;gm tail diode", "1/15 of a gm tail,;300 uA per tail"),
        ("P2", "DC", "bias_control", "nfet_01v8_lvt", 10, 1, 1,
         "20 uA into the;control tail diode", "one finger of the;control tail, 160 uA"),
        ("P3", "DB", "bias_buffer", "nfet_01v8", 4, 0.5, 1,
         "20 uA into the;buffer sink diode", "1/50 of a buffer;sink, 1 mA"),
    ]
    for index, (pname, dname, net, model, w, l, nf, preason, dreason) in enumerate(column):
        x = 900 + 400 * index
        p = s.mos("pfet_01v8", pname, x, -600, 8, 1, 1)
        d = s.mos(model, dname, x, -240, w, l, nf)
        stub(s, p["G"], "pmir", "l")
        sources.append(body_loop(s, p, "r"))
        s.wire(p["D"], (x + 20, -440), (x + 20, -340), d["D"])
        s.wire(d["G"], (x - 60, -240), (x - 60, -340), (x + 20, -340))
        s.wire((x + 20, -440), (x + 120, -440))
        s.port("opin", (x + 120, -440), net, "r")
        grounds.append(body_loop(s, d, "r"))
        s.text(x + 150, -625, preason.replace(";", "\n"), 0.22)
        s.text(x + 150, -265, dreason.replace(";", "\n"), 0.22)

    s.wire((160, vdd_y), *[(px, vdd_y) for px, _ in sources])
    for pt in sources:
        s.wire(pt, (pt[0], vdd_y))
    s.port("iopin", (160, vdd_y), "vdd", "l")
    s.wire((160, vss_y), *[(gx, vss_y) for gx, _ in grounds])
    for pt in grounds:
        s.wire(pt, (pt[0], vss_y))
    s.port("iopin", (160, vss_y), "vss", "l")

    s.text(160, -30, "Mirror ratios follow the power budget (core 0.6 mA, control 0.15 mA, "
           "buffers 2 x 1 mA, bias 0.1 mA).\nEvery diode has the L of the sinks it feeds, "
           "so the ratio is set by W alone.", 0.25)
    return s


# ---------------------------------------------------------------- control
def control():
    s = Sch("coeva_control: control pair and drive loads")
    vdd_y, vss_y = -780, -40
    xl, xr = 500, 1200
    xc = (xl + 20 + xr - 20) // 2

    m7 = s.mos("nfet_01v8_lvt", "M7", xl, -420, 60, 2, 6)
    m8 = s.mos("nfet_01v8_lvt", "M8", xr, -420, 60, 2, 6, flip=1)
    rc1 = s.res("RC1", xl + 20, -660, 2.85, 45.3)
    rc2 = s.res("RC2", xr - 20, -660, 2.85, 45.3, flip=1)
    rs = s.res("RS", xc, -560, 2.85, 47.2, rot=1, flip=1)
    re1 = s.res("RE1", xl + 20, -270, 2.85, 7.8)
    re2 = s.res("RE2", xr - 20, -270, 2.85, 7.8, flip=1)
    mt = s.mos("nfet_01v8_lvt", "MT", xc - 20, -130, 80, 1, 8)

    left, right = xl + 20, xr - 20

    # loads and shunt
    s.wire(rc1["P"], (left, vdd_y))
    s.wire(rc2["P"], (right, vdd_y))
    s.wire(rc1["M"], (left, -560), m7["D"])
    s.wire(rc2["M"], (right, -560), m8["D"])
    s.wire((left, -560), rs["M"])
    s.wire(rs["P"], (right, -560))
    stub(s, rc1["B"], "vss", "l")
    stub(s, rc2["B"], "vss", "r")
    stub(s, rs["B"], "vss", "d")
    s.wire((left, -560), (380, -560))
    s.port("opin", (380, -560), "drive_n", "l")
    s.wire((right, -560), (1320, -560))
    s.port("opin", (1320, -560), "drive_p", "r")

    # pair and degeneration
    s.wire((380, -420), m7["G"])
    s.port("ipin", (380, -420), "control_p", "l")
    s.wire((1320, -420), m8["G"])
    s.port("ipin", (1320, -420), "control_n", "r")
    body_label(s, m7, "vss", "r")
    body_label(s, m8, "vss", "l")
    s.wire(m7["S"], (left, -340), re1["P"])
    s.wire(m8["S"], (right, -340), re2["P"])
    s.lab((left, -340), "e_p", "l")
    s.lab((right, -340), "e_n", "r")
    stub(s, re1["B"], "vss", "l")
    stub(s, re2["B"], "vss", "r")

    # tail
    s.wire(re1["M"], (left, -200), (xc, -200), (right, -200), re2["M"])
    s.wire((xc, -200), mt["D"])
    s.lab((xc, -200), "tail", "u")
    s.wire((380, -130), mt["G"])
    s.port("ipin", (380, -130), "bias_control", "l")
    tail_gnd = body_loop(s, mt, "r")

    s.port("iopin", (380, vdd_y), "vdd", "l")
    s.wire((380, vdd_y), (left, vdd_y), (right, vdd_y))
    s.port("iopin", (380, vss_y), "vss", "l")
    s.wire((380, vss_y), (xc, vss_y))
    s.wire(tail_gnd, (xc, vss_y))

    # wire loads
    for index, net in enumerate(["e_p", "e_n", "tail"]):
        c = s.cap(f"C{index + 1}", 1560 + 140 * index, -300, {"tail": "10f"}.get(net, "5f"))
        stub(s, c["p"], net, "u")
        stub(s, c["m"], "vss", "d")
    s.note(1540, -420, "estimated wire loads")

    s.text(left + 140, -690, "5.2 kohm load, common-mode;drop D of about 0.38 V".replace(";", "\n"), 0.22)
    s.text(right - 140, -690, "5.2 kohm load, matches RC1", 0.22, right=True)
    s.text(xc + 30, -520, "5.4 kohm shunt, full-scale drive;2A near 0.27 V, D - A about 0.25 V".replace(";", "\n"), 0.22)
    s.text(left + 130, -470, "lvt, switches at the 0.9 V;control common mode;120 um2 for a small offset;at the null".replace(";", "\n"), 0.22)
    s.text(right - 140, -440, "matched to M7", 0.22, right=True)
    s.text(left + 120, -290, "1.0 kohm degeneration", 0.22)
    s.text(right - 120, -290, "1.0 kohm degeneration", 0.22, right=True)
    s.text(xc + 150, -150, "one common 150 uA tail, lvt and wide;for a low Vdsat (near 0.15 V at the null;at ss_cold)".replace(";", "\n"), 0.22)
    return s


# ---------------------------------------------------------------- gm
def gm():
    s = Sch("coeva_gm: degenerated input pair")
    vss_y = -80
    xl, xr = 500, 1200
    left, right = xl + 20, xr - 20
    xc = (left + right) // 2

    m1 = s.mos("nfet_01v8", "M1", xl, -540, 100, 0.6, 10)
    m2 = s.mos("nfet_01v8", "M2", xr, -540, 100, 0.6, 10, flip=1)
    rd = s.res("RD", xc, -400, 2.85, 4, rot=3)
    t1 = s.mos("nfet_01v8", "T1", xl, -240, 300, 1.5, 30)
    t2 = s.mos("nfet_01v8", "T2", xr, -240, 300, 1.5, 30, flip=1)

    s.wire(m1["D"], (left, -660))
    s.port("opin", (left, -660), "c_p", "u")
    s.wire(m2["D"], (right, -660))
    s.port("opin", (right, -660), "c_n", "u")
    s.wire((380, -540), m1["G"])
    s.port("ipin", (380, -540), "in_p", "l")
    s.wire((1320, -540), m2["G"])
    s.port("ipin", (1320, -540), "in_n", "r")
    body_label(s, m1, "vss", "r")
    body_label(s, m2, "vss", "l")

    s.wire(m1["S"], (left, -400), t1["D"])
    s.wire(m2["S"], (right, -400), t2["D"])
    s.wire((left, -400), rd["P"])
    s.wire(rd["M"], (right, -400))
    s.lab((left, -400), "s_p", "l")
    s.lab((right, -400), "s_n", "r")
    stub(s, rd["B"], "vss", "d")

    s.wire((380, -240), t1["G"])
    s.port("ipin", (380, -240), "bias_gm", "l")
    stub(s, t2["G"], "bias_gm", "r")
    g1 = body_loop(s, t1, "r")
    g2 = body_loop(s, t2, "l")
    s.port("iopin", (380, vss_y), "vss", "l")
    s.wire((380, vss_y), (left, vss_y), (right, vss_y))
    s.wire(g1, (left, vss_y))
    s.wire(g2, (right, vss_y))
    s.port("iopin", (380, -760), "vdd", "l")
    s.note(300, -720, "not used inside, kept for a uniform supply pair")

    for index, net in enumerate(["s_p", "s_n"]):
        c = s.cap(f"C{index + 1}", 1560 + 140 * index, -380, "10f")
        stub(s, c["p"], net, "u")
        stub(s, c["m"], "vss", "d")
    s.note(1540, -500, "estimated wire loads")

    reason_m = "wide for a low Vov, so the tails stay;saturated at ss_cold with the 1.0 V input;60 um2 for the offset budget"
    s.text(left + 140, -600, reason_m.replace(";", "\n"), 0.22)
    s.text(right - 140, -575, "matched to M1", 0.22, right=True)
    s.text(xc - 130, -320, "about 580 ohm, with 2/gm it gives;50 % of a tail at 200 mV peak".replace(";", "\n"), 0.22)
    reason_t = "300 uA tail, 450 um2 for the offset;budget, Vov near 0.07 V for headroom"
    s.text(left + 150, -260, reason_t.replace(";", "\n"), 0.22)
    s.text(right - 140, -290, "matched to T1", 0.22, right=True)
    return s


# ---------------------------------------------------------------- quad
def quad():
    s = Sch("coeva_quad: current-steering quad and loads")
    vdd_y = -760
    xs = [300, 700, 1100, 1500]
    spec = [("M3", "load_n", "drive_p", "c_p"), ("M4", "load_p", "drive_n", "c_p"),
            ("M5", "load_p", "drive_p", "c_n"), ("M6", "load_n", "drive_n", "c_n")]
    devs = []
    for x, (name, _drain, _gate, _source) in zip(xs, spec):
        devs.append(s.mos("nfet_01v8_lvt", name, x, -400, 36, 0.7, 6))
    m3, m4, m5, m6 = devs
    d3, d4, d5, d6 = (x + 20 for x in xs)

    # gates
    s.wire((180, -400), m3["G"])
    s.port("ipin", (180, -400), "drive_p", "l")
    stub(s, m4["G"], "drive_n", "l")
    stub(s, m5["G"], "drive_p", "l")
    s.wire((m6["G"][0] - 60, -400), m6["G"])
    s.port("ipin", (m6["G"][0] - 60, -400), "drive_n", "l")
    for m in devs:
        body_label(s, m, "vss", "r")

    # sources
    cp_x, cn_x = (d3 + d4) // 2, (d5 + d6) // 2
    s.wire(m3["S"], (d3, -320), (cp_x, -320), (d4, -320), m4["S"])
    s.wire(m5["S"], (d5, -320), (cn_x, -320), (d6, -320), m6["S"])
    s.wire((cp_x, -320), (cp_x, -220))
    s.port("ipin", (cp_x, -220), "c_p", "d")
    s.wire((cn_x, -320), (cn_x, -220))
    s.port("ipin", (cn_x, -220), "c_n", "d")

    # drains and loads
    lp_x = (d4 + d5) // 2
    rl1 = s.res("RL1", lp_x, -600, 2.85, 12.1)
    rl2 = s.res("RL2", d3, -600, 2.85, 12.1)
    s.wire(m4["D"], (d4, -500), (lp_x, -500), (d5, -500), m5["D"])
    s.wire(rl1["M"], (lp_x, -530), (lp_x, -500))
    s.wire((lp_x, -530), (lp_x + 100, -530))
    s.port("opin", (lp_x + 100, -530), "load_p", "r")
    s.wire(rl2["M"], (d3, -530), m3["D"])
    s.wire((d3, -530), (180, -530))
    s.port("opin", (180, -530), "load_n", "l")
    stub(s, m6["D"], "load_n", "u", length=60)
    stub(s, rl1["B"], "vss", "l")
    stub(s, rl2["B"], "vss", "l")
    s.wire(rl1["P"], (lp_x, vdd_y))
    s.wire(rl2["P"], (d3, vdd_y))
    s.port("iopin", (180, vdd_y), "vdd", "l")
    s.wire((180, vdd_y), (d3, vdd_y), (lp_x, vdd_y))
    s.port("iopin", (180, -160), "vss", "l")

    s.text(d3 + 140, -630, "1.48 kohm, 0.4 V drop at 275 uA", 0.22)
    s.text(lp_x + 140, -630, "matched to RL2", 0.22)
    for x, (name, *_rest) in zip(xs, spec):
        s.text(x + 40, -470, "L=0.7: source pole vs offset;W/L 51: Vov 0.3 V at ss_hot".replace(";", "\n"), 0.2)
    s.text(180, -60, "Drains are cross-coupled: load_n takes M3 and M6, load_p takes M4 and M5.", 0.25)
    return s


# ---------------------------------------------------------------- core
def core():
    s = Sch("coeva_core: gm stage and quad")
    s.items.append("C {coeva_gm.sym} 500 -400 0 0 {name=X1}")
    s.items.append("C {coeva_quad.sym} 1000 -400 0 0 {name=X2}")
    gm_pins = symbol_pin_points("coeva_gm", 500, -400)
    quad_pins = symbol_pin_points("coeva_quad", 1000, -400)

    # inputs and outputs
    for net in ["in_p", "in_n", "bias_gm"]:
        x, y = gm_pins[net]
        s.wire((x - 100, y), (x, y))
        s.port("ipin", (x - 100, y), net, "l")
    for net, bend, row in [("drive_p", 840, -200), ("drive_n", 860, -160)]:
        x, y = quad_pins[net]
        s.wire((280, row), (bend, row), (bend, y), (x, y))
        s.port("ipin", (280, row), net, "l")
    for net in ["load_p", "load_n"]:
        x, y = quad_pins[net]
        s.wire((x, y), (x + 100, y))
        s.port("opin", (x + 100, y), net, "r")

    # gm to quad
    gx, gy = gm_pins["c_p"]
    qx, qy = quad_pins["c_p"]
    s.wire((gx, gy), (720, gy), (720, qy), (qx, qy))
    s.lab((720, qy), "c_p", "u")
    gx, gy = gm_pins["c_n"]
    qx, qy = quad_pins["c_n"]
    s.wire((gx, gy), (780, gy), (780, qy), (qx, qy))
    s.lab((780, gy), "c_n", "d")

    for sym_pins in (gm_pins, quad_pins):
        stub(s, sym_pins["vdd"], "vdd", "u")
        stub(s, sym_pins["vss"], "vss", "d")
    s.port("iopin", (280, -620), "vdd", "l")
    s.port("iopin", (280, -580), "vss", "l")

    # wire loads
    for index, net in enumerate(["c_p", "c_n"]):
        c = s.cap(f"C{index + 1}", 700 + 120 * index, -640, "10f")
        stub(s, c["p"], net, "u")
        stub(s, c["m"], "vss", "d")
    s.note(680, -740, "estimated wire loads")
    return s


# ---------------------------------------------------------------- buffer
def buffer():
    s = Sch("coeva_buffer: source followers")
    vdd_y, vss_y = -660, -100
    halves = [(500, "F1", "S1", "CJ1", "load_p", "out_p"), (1500, "F2", "S2", "CJ2", "load_n", "out_n")]
    sources_top, sinks_bottom = [], []
    for index, (x, fname, sname, wname, gate, out) in enumerate(halves):
        col = x + 20
        f = s.mos("nfet_01v8", fname, x, -500, 40, 0.18, 4)
        k = s.mos("nfet_01v8", sname, x, -250, 200, 0.5, 8)
        w = s.cap(wname, col + 260, -450, "125f")
        s.wire((x - 120, -500), f["G"])
        s.port("ipin", (x - 120, -500), gate, "l")
        s.wire(f["D"], (col, vdd_y))
        sources_top.append(col)
        out_node = body_loop(s, f, "r")
        s.wire(f["S"], out_node)
        s.wire(out_node, (col, -380), k["D"])
        s.wire((col, -380), (col + 260, -380), (col + 380, -380))
        s.wire(w["m"], (col + 260, -380))
        s.wire(w["p"], (col + 260, vdd_y))
        sources_top.append(col + 260)
        s.port("opin", (col + 380, -380), out, "r")
        if index == 0:
            s.wire((x - 120, -250), k["G"])
            s.port("ipin", (x - 120, -250), "bias_buffer", "l")
        else:
            stub(s, k["G"], "bias_buffer", "l")
        sinks_bottom.append(body_loop(s, k, "r"))
        s.text(col + 130, -560, "own isolated p-well, body at;the source, 1 mA at Vov 0.15 V;puts the pole above 3 GHz;into 0.5 pF".replace(";", "\n"), 0.2)
        s.text(col + 275, -355, "estimated p-well to;deep n-well junction,;deep n-well at vdd".replace(";", "\n"), 0.2)
        s.text(col + 130, -270, "1 mA sink", 0.22)
    s.port("iopin", (300, vdd_y), "vdd", "l")
    s.wire((300, vdd_y), *[(x, vdd_y) for x in sorted(sources_top)])
    s.port("iopin", (300, vss_y), "vss", "l")
    s.wire((300, vss_y), *[(pt[0], vss_y) for pt in sinks_bottom])
    for pt in sinks_bottom:
        s.wire(pt, (pt[0], vss_y))
    return s


# ---------------------------------------------------------------- symbols
SYMBOLS = {
    "coeva_bias": (["iref", "bias_gm", "bias_control", "bias_buffer", "vdd", "vss"],
                   {"iref": "l", "bias_gm": "r", "bias_control": "r", "bias_buffer": "r"}),
    "coeva_control": (["control_p", "control_n", "drive_p", "drive_n", "bias_control", "vdd", "vss"],
                      {"control_p": "l", "control_n": "l", "bias_control": "l",
                       "drive_p": "r", "drive_n": "r"}),
    "coeva_gm": (["in_p", "in_n", "c_p", "c_n", "bias_gm", "vdd", "vss"],
                 {"in_p": "l", "in_n": "l", "bias_gm": "l", "c_p": "r", "c_n": "r"}),
    "coeva_quad": (["c_p", "c_n", "drive_p", "drive_n", "load_p", "load_n", "vdd", "vss"],
                   {"c_p": "l", "c_n": "l", "drive_p": "l", "drive_n": "l",
                    "load_p": "r", "load_n": "r"}),
    "coeva_core": (["in_p", "in_n", "drive_p", "drive_n", "load_p", "load_n", "bias_gm", "vdd", "vss"],
                   {"in_p": "l", "in_n": "l", "drive_p": "l", "drive_n": "l", "bias_gm": "l",
                    "load_p": "r", "load_n": "r"}),
    "coeva_buffer": (["load_p", "load_n", "out_p", "out_n", "bias_buffer", "vdd", "vss"],
                     {"load_p": "l", "load_n": "l", "bias_buffer": "l",
                      "out_p": "r", "out_n": "r"}),
}

DIRS = {"l": "in", "r": "out"}


def symbol_geometry(cell):
    ports, sides = SYMBOLS[cell]
    left = [p for p in ports if sides.get(p) == "l"]
    right = [p for p in ports if sides.get(p) == "r"]
    rows = max(len(left), len(right))
    half = 20 * rows + 20
    points = {}
    for group, x in ((left, -120), (right, 120)):
        top = -20 * (len(group) - 1)
        for index, p in enumerate(group):
            points[p] = (x, top + 40 * index)
    points["vdd"] = (0, -half - 20)
    points["vss"] = (0, half + 20)
    return half, points


def symbol_pin_points(cell, x, y):
    _half, points = symbol_geometry(cell)
    return {p: (x + px, y + py) for p, (px, py) in points.items()}


def write_symbol(cell, path):
    ports, sides = SYMBOLS[cell]
    half, points = symbol_geometry(cell)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"T {{{GENERATED}}} -100 {-half - 60} 0 0 0.1 0.1 {{layer=4}}"]
    for x1, y1, x2, y2 in ((-100, -half, 100, -half), (100, -half, 100, half),
                           (100, half, -100, half), (-100, half, -100, -half)):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")
    for p in ports:
        px, py = points[p]
        side = sides.get(p)
        if side == "l":
            lines.append(f"L 4 -120 {py} -100 {py} {{}}")
        elif side == "r":
            lines.append(f"L 4 100 {py} 120 {py} {{}}")
        else:
            edge = -half if py < 0 else half
            lines.append(f"L 4 0 {py} 0 {edge} {{}}")
    for p in ports:
        px, py = points[p]
        direction = DIRS.get(sides.get(p), "inout")
        lines.append(f"B 5 {px - 2.5} {py - 2.5} {px + 2.5} {py + 2.5} "
                     f"{{name={p} dir={direction}}}")
    for p in ports:
        px, py = points[p]
        side = sides.get(p)
        if side == "l":
            lines.append(f"T {{{p}}} -95 {py - 6} 0 0 0.2 0.2 {{}}")
        elif side == "r":
            lines.append(f"T {{{p}}} 95 {py - 6} 0 1 0.2 0.2 {{}}")
        elif py < 0:
            lines.append(f"T {{{p}}} 4 {-half + 2} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{p}}} 4 {half - 16} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -100 {-half - 30} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} 100 {-half - 25} 0 1 0.2 0.2 {{}}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    for cell in SYMBOLS:
        write_symbol(cell, os.path.join(OUT, cell + ".sym"))
    for cell, build in [("coeva_bias", bias), ("coeva_control", control), ("coeva_gm", gm),
                        ("coeva_quad", quad), ("coeva_core", core), ("coeva_buffer", buffer)]:
        build().write(os.path.join(OUT, cell + ".sch"))
        print(f"drew {cell}")
