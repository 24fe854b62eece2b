#!/usr/bin/env python3
# ==============================================================================
# gen_expbias_lownoise.py   Low-noise expbias candidate schematic
# ==============================================================================
import ast
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PITCH_X, PITCH_Y = 260, 220
STEP = 1.121

# ---- sizing ------------------------------------------------------------------
P = dict(
    ref_w=1.0, ref_n=16,          # ibias stack, L = 20 per device
    k=4,                        # I_N over ibias
    scale=1.03,                  # IR at index 0 over ibias
    a_w=0.5, a_n=3,               # group A unit width and stack depth
    b_w=0.5, b_l=8.0, b_kind="plvt",
    c_w=0.5, c_l=1.0,
    e_w=0.5, e_l=1.0,
    trim_a=0.955, trim_b=0.9725, trim_c=1.0, trim_e=1.0,
    c_out=(301, 337, 378, 423),
    sg_a=1.0, sg_b=2.0, sg_c=4.0, sg_e=20.0,
    e_dio=(21, 13, 8, 5), e_out=(825, 930, 1049, 1183),
    follower_w=4.0, rep_w=0.42, rep_l=1.4, pullup_n=1, cx=32, logic_pl=0.5, loop=1,
    sink_ref_w=1.0, sink_l=4.0, sink_ratio=4,
    start_det_n=2, start_pull_n=0,          # start_pull_n=4 adds the gref start-up
)
for arg in sys.argv[1:]:
    key, value = arg.split("=")
    P[key] = ast.literal_eval(value)

out = []


def title(text, x, y):
    out.append("T {%s\n----------------------------} %d %d 0 0 0.4 0.4 {}" % (text, x, y - 200))


class Grid:
    def __init__(self, x0, y0, columns):
        self.x0, self.y0, self.columns, self.n = x0, y0, columns, 0

    def next(self):
        x = self.x0 + (self.n % self.columns) * PITCH_X
        y = self.y0 + (self.n // self.columns) * PITCH_Y
        self.n += 1
        return x, y

    def end(self):
        rows = (self.n + self.columns - 1) // self.columns
        return self.y0 + rows * PITCH_Y


def pin_label(name, x, y, lab, side, rot=0):
    flip = 1 if side == "r" else 0
    out.append("C {lab_pin.sym} %d %d %d %d {name=l_%s sig_type=std_logic lab=%s}" % (x, y, rot, flip, name, lab))


MOS_AREAS = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


def fmt(value):
    return ("%.3f" % value).rstrip("0").rstrip(".")


def mos(grid, name, kind, d, g, s, b, w, l, note, nf=1, mult=1):
    x, y = grid.next()
    model = {"n": "nfet_01v8", "p": "pfet_01v8", "plvt": "pfet_01v8_lvt"}[kind]
    out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s\nW=%s\nL=%s\nnf=%d\nmult=%d\n%s\nmodel=%s\nspiceprefix=X}"
               % (model, x, y, name, fmt(w), fmt(l), nf, mult, MOS_AREAS, model))
    dy = -30 if kind.startswith("n") else 30
    out.append("N %d %d %d %d {lab=%s}" % (x + 20, y + dy, x + 40, y + dy, d))
    pin_label(name + "_D", x + 40, y + dy, d, "r")
    out.append("N %d %d %d %d {lab=%s}" % (x - 20, y, x - 40, y, g))
    pin_label(name + "_G", x - 40, y, g, "l")
    out.append("N %d %d %d %d {lab=%s}" % (x + 20, y - dy, x + 40, y - dy, s))
    pin_label(name + "_S", x + 40, y - dy, s, "r")
    out.append("N %d %d %d %d {lab=%s}" % (x + 20, y, x + 40, y, b))
    pin_label(name + "_B", x + 40, y, b, "r")
    if note:
        out.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (note, x - 40, y + 70))


def stack(grid, name, kind, d, g, s, b, w, n, note, l=20, nf=1, mult=1):
    """n devices of length l in series with one gate, drain end first."""
    nodes = [d] + ["%s_%d" % (name.lower(), i) for i in range(1, n)] + [s]
    for i in range(n):
        mos(grid, "%s_%d" % (name, i + 1) if n > 1 else name, kind, nodes[i], g, nodes[i + 1], b, w, l,
            note if i == 0 else "stack device %d of %d" % (i + 1, n), nf, mult)


def two_pin(grid, symbol, name, body, p, m, note):
    x, y = grid.next()
    out.append("C {%s} %d %d 0 0 {name=%s\n%s}" % (symbol, x, y, name, body))
    out.append("N %d %d %d %d {lab=%s}" % (x, y - 30, x, y - 50, p))
    pin_label(name + "_P", x, y - 50, p, "l", 3)
    out.append("N %d %d %d %d {lab=%s}" % (x, y + 30, x, y + 50, m))
    pin_label(name + "_M", x, y + 50, m, "l", 1)
    if note:
        out.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (note, x - 40, y + 70))


def mim(grid, name, p, m, side, note):
    two_pin(grid, "sky130_fd_pr/cap_mim_m3_1.sym", name,
            "W=%s\nL=%s\nMF=1\nmodel=cap_mim_m3_1\nspiceprefix=X" % (side, side), p, m, note)


def wire_cap(grid, net, value):
    two_pin(grid, "capa.sym", "cwire_" + net,
            "m=1\nvalue=%s\nfootprint=1206\ndevice=\"ceramic capacitor\"" % value, net, "vss", "wire load estimate")


PL_NOTE = "L = %s cuts the off leakage in pd"
N_NOTE = "minimum logic device"


def inverter(grid, name, a, y, note):
    mos(grid, "MP" + name, "p", y, a, "vdd", "vdd", 0.84, P["logic_pl"], note or PL_NOTE % fmt(P["logic_pl"]))
    mos(grid, "MN" + name, "n", y, a, "vss", "vss", 0.42, 0.15, N_NOTE)


def nand2(grid, name, a, b, y, note):
    mos(grid, "MPA" + name, "p", y, a, "vdd", "vdd", 0.84, P["logic_pl"], note)
    mos(grid, "MPB" + name, "p", y, b, "vdd", "vdd", 0.84, P["logic_pl"], PL_NOTE % fmt(P["logic_pl"]))
    mos(grid, "MNA" + name, "n", y, a, name.lower() + "_m", "vss", 0.42, 0.15, N_NOTE)
    mos(grid, "MNB" + name, "n", name.lower() + "_m", b, "vss", "vss", 0.42, 0.15, N_NOTE)


def nor(grid, name, inputs, y, note):
    nodes = ["vdd"] + ["%s_m%d" % (name.lower(), i) for i in range(1, len(inputs))] + [y]
    for i, a in enumerate(inputs):
        mos(grid, "MP%s%d" % (name, i + 1), "p", nodes[i + 1], a, nodes[i], "vdd", 0.84, P["logic_pl"],
            note if i == 0 and note else PL_NOTE % fmt(P["logic_pl"]))
    for i, a in enumerate(inputs):
        mos(grid, "MN%s%d" % (name, i + 1), "n", y, a, "vss", "vss", 0.42, 0.15, N_NOTE)


# ---- pins --------------------------------------------------------------------
PINS = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "ibias"), ("ipin", "pd")] + \
       [("ipin", "bias[%d]" % k) for k in range(6, -1, -1)] + \
       [("opin", "sens"), ("iopin", "ib_dac"), ("iopin", "ib_gm"), ("iopin", "ib_amp")]

rule = "-" * 60
out.append("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}")
out.append("T {%s\nexpbias_lownoise.sch\nLow-noise expbias candidate, generated by\nscripts/gen_expbias_lownoise.py\n%s} -40 -420 0 0 0.5 0.5 {}" % (rule, rule))
for i, (kind, name) in enumerate(PINS):
    out.append("C {%s.sym} -300 %d 0 0 {name=p%d lab=%s}" % (kind, i * 40, i + 1, name))

# ---- control logic -----------------------------------------------------------
x0 = 0
title("Control logic", x0, 0)
g = Grid(x0, 0, 8)
inverter(g, "INVPD", "pd", "pd_b", "pd inverter")
inverter(g, "INV6", "bias[6]", "b6_b", "coarse bit inverters")
inverter(g, "INV5", "bias[5]", "b5_b", "")
inverter(g, "INV4", "bias[4]", "b4_b", "")
nand2(g, "ND01", "bias[1]", "bias[0]", "n01", "fine pair 1:0, thermometer of three")
inverter(g, "INV1", "bias[1]", "i1", "")
nor(g, "NR01", ["bias[1]", "bias[0]"], "r01", "")
inverter(g, "INVO01", "r01", "o01", "")
inverter(g, "INVA01", "n01", "a01", "")
nand2(g, "ND23", "bias[3]", "bias[2]", "n23", "fine pair 3:2, thermometer of three")
inverter(g, "INV3", "bias[3]", "i3", "")
nor(g, "NR23", ["bias[3]", "bias[2]"], "r23", "")
inverter(g, "INVO23", "r23", "o23", "")
inverter(g, "INVA23", "n23", "a23", "")
GROUP_INPUTS = {"A": ["pd", "bias[6]", "bias[5]"], "B": ["pd", "bias[6]", "b5_b"],
                "C": ["pd", "b6_b", "bias[4]"], "E": ["pd", "b6_b", "b4_b"]}
for name, inputs in GROUP_INPUTS.items():
    nor(g, "NRS" + name, inputs, "sel_" + name.lower(), "group %s select" % name)
    inverter(g, "INVS" + name, "sel_" + name.lower(), "sel_%s_b" % name.lower(), "")
y_next = g.end() + 300

# ---- reference ---------------------------------------------------------------
title("ibias reference and its gate line", x0, y_next)
g = Grid(x0, y_next, 8)
stack(g, "MNREF", "n", "nref", "gref", "vss", "vss", P["ref_w"], P["ref_n"],
      "ibias stack, L = %d um in strong inversion sets the 1/f floor of IR" % (20 * P["ref_n"]))
mos(g, "MSIN", "n", "ibias", "pd_b", "nref", "vss", 0.42, 0.5, "passes ibias to the stack when on")
mos(g, "MSDIODE", "p", "gref", "pd_b", "ibias", "vdd", 0.42, 0.5, "steers ibias into gref in pd")
mos(g, "MPFOL", "plvt", "fd", "nref", "gref", "gref", P["follower_w"], 1.0,
    "gate line follower, drives the large gref line so it settles in a few us")
mos(g, "MSFOL", "n", "fd", "pd_b", "vss", "vss", 1.0, 0.5, "opens the follower in pd")
mos(g, "MPREP", "plvt", "rd", "nref", "gref", "gref", P["rep_w"], P["rep_l"],
    "follower replica at the follower current density, holds nref at its active level in pd")
mos(g, "MSREP", "n", "rd", "pd", "nref", "vss", 0.42, 0.5, "closes the replica diode in pd")
stack(g, "MPFBIAS", "p", "gref", "pd", "vdd", "vdd", 0.42, P["pullup_n"],
      "follower bias, about 0.5 uA at tt, off in pd")
mim(g, "CCOMP", "nref", "vss", P["cx"], "sets the gref loop crossover well below the follower pole")

# start-up: lifts gref while gref sits well below its working level
if P["start_pull_n"]:
    stack(g, "MPSTART", "p", "st", "pd", "vdd", "vdd", 0.42, P["start_pull_n"],
          "detector load, about 0.1 uA, off in pd")
    stack(g, "MNSTDET", "n", "st", "gref", "vss", "vss", P["ref_w"], P["start_det_n"],
          "%d times the ibias stack density, holds st low once gref is near its working level"
          % (P["ref_n"] // P["start_det_n"]))
    mos(g, "MNSTINJ", "n", "vdd", "st", "gref", "vss", 0.42, 0.5,
        "lifts gref while st is high, reverse biased in normal operation")
    mos(g, "MNSTPD", "n", "st", "pd", "vss", "vss", 0.42, 0.15, "parks st at vss in pd")
stack(g, "MNO", "n", "no", "gref", "vss", "vss", P["ref_w"] * P["k"], P["ref_n"], nf=P["k"], note=
      ("IR reference, %s times ibias at the same density, so its own 1/f noise counts %s times less"
      % (fmt(P["k"]), fmt(P["k"]))))
y_next = g.end() + 300

# ---- bias sinks --------------------------------------------------------------
title("Bias sinks", x0, y_next)
g = Grid(x0, y_next, 8)
stack(g, "MNSREF", "n", "ns_d", "gref", "vss", "vss", P["ref_w"], P["ref_n"], "sink reference, one ibias copy")
mos(g, "MSNS", "n", "sp", "pd_b", "ns_d", "vss", 0.42, 0.5, "opens the sink reference in pd")
mos(g, "MSPD", "p", "sp", "sp", "vdd", "vdd", 1.0, P["sink_l"], "sink turn-around diode")
mos(g, "MSPO", "p", "sn", "sp", "vdd", "vdd", 1.0 * P["sink_ratio"], P["sink_l"],
    "%d times, keeps the sink line fast" % P["sink_ratio"], nf=P["sink_ratio"])
mos(g, "MSPUP", "p", "sp", "pd_b", "vdd", "vdd", 0.42, 0.5, "parks sp at vdd in pd")
mos(g, "MSND", "n", "sn", "sn", "vss", "vss", 1.0, P["sink_l"], "sink diode, %d x 60 nA" % P["sink_ratio"])
mos(g, "MSNDN", "n", "sn", "pd", "vss", "vss", 0.42, 0.5, "parks sn at vss in pd")
sink_w = 4.0
for net in ("ib_dac", "ib_gm", "ib_amp"):
    mos(g, "MS" + net.upper().replace("_", ""), "n", net, "sn", "vss", "vss", sink_w, P["sink_l"], "1.0 uA sink",
        nf=round(sink_w))
y_next = g.end() + 300

# ---- groups ------------------------------------------------------------------
# Each group is one PMOS mirror built from identical unit devices, so its ratios are
# unit counts.  The diode bank takes one fine pair as a thermometer, the output bank
# the other.  Segments are switched at the gate, so no switch carries mirror current.
T01 = ("o01", "bias[1]", "a01")    # state >= 1, 2, 3 of bias[1:0]
T23 = ("o23", "bias[3]", "a23")
C01 = ("r01", "i1", "n01")         # their complements
C23 = ("r23", "i3", "n23")
GROUPS = [
    # name, kind, unit width, length, depth, diode counts, output counts, diode pair
    ("A", "plvt", P["a_w"], 20.0, P["a_n"], (44, 39, 35, 31), (12, 19, 30, 48), "01"),
    ("B", P["b_kind"], P["b_w"], P["b_l"], 1, (47, 30, 19, 12), (62, 70, 78, 87), "23"),
    ("C", "p", P["c_w"], P["c_l"], 1, (47, 30, 19, 12), P["c_out"], "23"),
    ("E", "p", P["e_w"], P["e_l"], 1, P["e_dio"], P["e_out"], "23"),
]


def switched_segment(grid, name, kind, drain, line, gate, on, off, w, l, depth, count, note):
    """Unit devices whose gate is tied to the mirror line when on is high, to vdd otherwise."""
    kw = dict(l=l) if depth == 1 else {}
    stack(grid, name, kind, drain, gate, "vdd", "vdd", w, depth, note, mult=count, **kw)
    mos(grid, "MTN" + name[1:], "n", gate, on, line, "vss", 0.42, 0.15, "gate switch, minimum, no DC current")
    mos(grid, "MTP" + name[1:], "p", gate, off, line, "vdd", 0.42, 0.15, "gate switch, minimum, no DC current")
    mos(grid, "MPU" + name[1:], "p", gate, on, "vdd", "vdd", 0.42, 0.15, "parks the segment gates at vdd")


for name, kind, unit, length, depth, dio, outc, dpair in GROUPS:
    low = name.lower()
    line = "pg_" + low
    out_node = "o_" + low
    title("Group %s" % name, x0, y_next)
    g = Grid(x0, y_next, 8)
    trim = P["trim_" + low]
    w_out = unit * trim
    d_on, d_off = (T01, C01) if dpair == "01" else (T23, C23)
    o_on, o_off = (T23, C23) if dpair == "01" else (T01, C01)
    kw = dict(l=length) if depth == 1 else {}
    mos(g, "MST" + name, "n", line, "sel_" + low, "no", "vss", 0.42, 0.5, "steers I_N into this group")
    mos(g, "MUP" + name, "p", line, "sel_" + low, "vdd", "vdd", 0.42, 0.15, "holds the line at vdd when not selected")
    stack(g, "MD%s0" % name, kind, line, line, "vdd", "vdd", unit, depth,
          "diode base, %d units" % dio[3], mult=dio[3], **kw)
    for k in (1, 2, 3):
        # diode segment k is on while the state is below k
        switched_segment(g, "MD%s%d" % (name, k), kind, line, line, "gd%s%d" % (low, k), d_off[k - 1],
                         d_on[k - 1], unit, length, depth, dio[k - 1] - dio[k],
                         "diode segment, %d units, on below state %d" % (dio[k - 1] - dio[k], k))
    stack(g, "MO%s0" % name, kind, out_node, line, "vdd", "vdd", w_out, depth,
          "output base, %d units" % outc[0], mult=outc[0], **kw)
    for k in (1, 2, 3):
        switched_segment(g, "MO%s%d" % (name, k), kind, out_node, line, "go%s%d" % (low, k), o_on[k - 1],
                         o_off[k - 1], w_out, length, depth, outc[k] - outc[k - 1],
                         "output segment, %d units, on from state %d" % (outc[k] - outc[k - 1], k))
    mos(g, "MUO" + name, "p", out_node, "sel_" + low, "vdd", "vdd", 0.42, 0.5, "parks the idle output at vdd")
    mos(g, "MSG" + name, "p", "sens", "sel_%s_b" % low, out_node, "vdd", P["sg_" + low], 0.5,
        "group output switch")
    y_next = g.end() + 300

title("Wire loads", x0, y_next)
g = Grid(x0, y_next, 8)
WIRES = [("ibias", "20f"), ("nref", "10f"), ("gref", "50f"), ("no", "20f"), ("pg_a", "20f"), ("pg_b", "10f"),
         ("pg_c", "10f"), ("pg_e", "20f"), ("sens", "20f"), ("sn", "10f"), ("sp", "5f")]
if P["start_pull_n"]:
    WIRES.append(("st", "5f"))
for net, value in WIRES:
    wire_cap(g, net, value)

Path(os.environ.get("EXPBIAS_SCH", ROOT / "xschem" / "expbias_lownoise.sch")).write_text("\n".join(out) + "\n")
