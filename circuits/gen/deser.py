#!/usr/bin/env python3
"""Writes circuits/deser.sp as a flat transistor netlist."""
from netlist import save

PORTS = ("d0 d1 er ck0 ck4 fup fdn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 "
         "eout0 eout1 eout2 eout3 fact_up fact_dn clk_word clk_core vdd vss").split()

lines = []
wire = {}      # net -> fF
count = [0]


def fmt(x):
    s = ("%.4f" % x).rstrip("0").rstrip(".")
    return s


def mos(kind, d, g, s, w, l=0.15, note=None, nf=1):
    count[0] += 1
    name = "XM%d" % count[0]
    if nf == 1:
        a = ad = w * 0.29
        p = pd = 2 * (w + 0.29)
    else:
        # shared diffusion between fingers
        wf = w / nf
        nd, ns = nf // 2, nf // 2 + 1
        ad, pd = nd * wf * 0.29, nd * 2 * (wf + 0.29)
        a, p = ns * wf * 0.29, ns * 2 * (wf + 0.29)
    if kind == "n":
        model, b = "sky130_fd_pr__nfet_01v8", "vss"
    else:
        model, b = "sky130_fd_pr__pfet_01v8", "vdd"
    line = "%s %s %s %s %s %s w=%s l=%s nf=%d ad=%s as=%s pd=%s ps=%s" % (
        name, d, g, s, b, model, fmt(w), fmt(l), nf, fmt(ad), fmt(a), fmt(pd), fmt(p))
    if note:
        line += "  $ " + note
    lines.append(line)
    for n in (d, g, s):
        touch(n)


def touch(n, c=1.0):
    if n in PORTS:
        return
    wire[n] = max(wire.get(n, 0), c)


def comment(text):
    lines.append("")
    lines.append("* " + text)


def inv(a, y, wn=0.42, wp=0.84, l=0.15, note=None, nf=1):
    mos("p", y, a, "vdd", wp, l, note, nf)
    mos("n", y, a, "vss", wn, l, None, nf)


def tg(a, b, gn, gp, wn=0.42, wp=0.42, note=None):
    mos("n", b, gn, a, wn, 0.15, note)
    mos("p", b, gp, a, wp, 0.15)


def cinv(a, y, en, enb, mid, wn=0.42, wp=0.42, note=None):
    """Clocked inverter, drives y when en is high."""
    mos("p", mid + "p", a, "vdd", wp, 0.15, note)
    mos("p", y, enb, mid + "p", wp, 0.15)
    mos("n", y, en, mid + "n", wn, 0.15)
    mos("n", mid + "n", a, "vss", wn, 0.15)


def nand2(a, b, y, mid, note=None):
    mos("p", y, a, "vdd", 0.84, 0.15, note)
    mos("p", y, b, "vdd", 0.84, 0.15)
    mos("n", y, a, mid, 0.84, 0.15)
    mos("n", mid, b, "vss", 0.84, 0.15)


def nor2(a, b, y, mid, wp=1.26, note=None):
    mos("p", mid, a, "vdd", wp, 0.15, note)
    mos("p", y, b, mid, wp, 0.15)
    mos("n", y, a, "vss", 0.42, 0.15)
    mos("n", y, b, "vss", 0.42, 0.15)


def nor3(a, b, c, y, mid, note=None):
    mos("p", mid + "1", a, "vdd", 1.68, 0.15, note)
    mos("p", mid + "2", b, mid + "1", 1.68, 0.15)
    mos("p", y, c, mid + "2", 1.68, 0.15)
    mos("n", y, a, "vss", 0.42, 0.15)
    mos("n", y, b, "vss", 0.42, 0.15)
    mos("n", y, c, "vss", 0.42, 0.15)


def dff(name, d, q, c, cb, drive=False, note=None, drive_note=None):
    """Static transmission-gate master-slave flop, rising edge of c."""
    m, mb, s = name + "_m", name + "_mb", name + "_s"
    tg(d, m, cb, c, note=note)
    inv(m, mb)
    cinv(mb, m, c, cb, name + "_k1")
    tg(mb, s, c, cb)
    if drive:
        inv(s, q, wn=0.84, wp=1.68, note=drive_note)
    else:
        inv(s, q)
    cinv(q, s, cb, c, name + "_k2")


def mux(a, b, y, sel, selb, note=None):
    """y = a when sel is high, else b."""
    tg(a, y, sel, selb, note=note)
    tg(b, y, selb, sel)


lines.append("* Grulock 1:8 deserialiser with word clocks and FD activity flags")
lines.append(".subckt deser " + " ".join(PORTS))

comment("rank A clocks, taken straight from the pins to keep the hold time short")
inv("ck0", "ra_cb", wn=0.84, wp=1.68, note="local complement for the two rank A flops")
inv("ck4", "rd_cb", wn=0.84, wp=1.68, note="local complement for the ck4 flops")

comment("ck0 tree for rank B, shift register, word register and counter")
inv("ck0", "ck0_n", wn=2, wp=4, note="modest load on the ring buffer")
comment("phase splitter, the always-on pass gate matches the inverter so c0 and c0b cross together")
inv("ck0_n", "ck0_p", wn=2, wp=4)
mos("n", "ck0_d", "vdd", "ck0_n", 1, note="delay match for ck0_p")
mos("p", "ck0_d", "vss", "ck0_n", 3)
inv("ck0_d", "c0", wn=10, wp=12, nf=2, note="drives 33 flops")
inv("ck0_p", "c0b", wn=5, wp=7, nf=2, note="drives 33 flops")

comment("rank A, even data and error on ck0, odd data on ck4")
lines.append("* every flop is a transmission-gate master-slave with clocked-inverter keepers, rising edge")
dff("ae", "d0", "ae_q", "ck0", "ra_cb", note="min size, hold set by ra_cb delay")
dff("ar", "er", "ar_q", "ck0", "ra_cb")
dff("ao", "d1", "ao_q", "ck4", "rd_cb", note="min size, 0.8 ns setup into rank B")

comment("hold delay, rank A switches on the pin clock while rank B waits for the ck0 tree")
for src in ("ae", "ar"):
    inv(src + "_q", src + "_h1", wn=0.42, wp=0.84, l=0.35, note="long L to add delay")
    inv(src + "_h1", src + "_h", wn=0.42, wp=0.84, l=0.35)

comment("rank B, first pair of the shift register")
dff("s0e", "ae_h", "s0e_q", "c0", "c0b", note="min size, over 1 ns of setup slack")
dff("s0o", "ao_q", "s0o_q", "c0", "c0b")
dff("s0r", "ar_h", "s0r_q", "c0", "c0b")

comment("shift register, three more pairs")
for k in (1, 2, 3):
    for x in ("e", "o", "r"):
        dff("s%d%s" % (k, x), "s%d%s_q" % (k - 1, x), "s%d%s_q" % (k, x), "c0", "c0b",
            note="min size" if x == "e" else None)

comment("divide by 8 counter, clk_word = not b1, clk_core = not b2")
dff("b0", "b0_n", "b0_q", "c0", "c0b", note="min size")
inv("b0_q", "b0_n", note="min size")
dff("b1", "b1_d", "b1_q", "c0", "c0b", drive=True, drive_note="2x output for clk_word buffer and gates")
inv("b1_q", "b1_n")
mux("b1_n", "b1_q", "b1_d", "b0_q", "b0_n", note="b1 toggles when b0 is high")
dff("b2", "b2_d", "b2_q", "c0", "c0b", drive=True, drive_note="2x output, matches b1 load")
inv("b2_q", "b2_n")
nand2("b0_q", "b1_q", "cy_n", "cy_x", note="2x nmos for the stack")
inv("cy_n", "cy", note="min size")
mux("b2_n", "b2_q", "b2_d", "cy", "cy_n", note="b2 toggles when b0 and b1 are high")
inv("b1_q", "clk_word", wn=1.5, wp=3, note="drives the logic clock pin")
inv("b2_q", "clk_core", wn=1.5, wp=3, note="same as clk_word to match delay")

comment("word load on the edge where clk_word falls, b1 b0 = 01")
nor2("b1_q", "b0_n", "load", "load_x", wp=3.78, note="wide pmos stack, the load must settle within a ck0 period at ss, -40 C")
inv("load", "load_n", wn=1.68, wp=3.36, note="drives 14 mux gates")

comment("word register")
word = [("dout0", "s3e"), ("dout1", "s3o"), ("dout2", "s2e"), ("dout3", "s2o"),
        ("dout4", "s1e"), ("dout5", "s1o"), ("dout6", "s0e"), ("dout7", "s0o"),
        ("eout0", "s3r"), ("eout1", "s2r"), ("eout2", "s1r"), ("eout3", "s0r")]
for out, src in word:
    mux(src + "_q", out, "w_" + out, "load", "load_n", note="min size pass gates")
    dff("w" + out, "w_" + out, out, "c0", "c0b", drive=True, drive_note="2x output for the 10 fF logic pin")

comment("FD activity, fup and fdn sampled on both clocks into flags cleared at each load")
for x in ("up", "dn"):
    dff("u0" + x, "f" + x, "u0" + x + "_q", "c0", "c0b", note="min size")
    dff("u4" + x, "f" + x, "u4" + x + "_q", "ck4", "rd_cb", note="min size")
    nor3("st" + x + "_q", "u0" + x + "_q", "u4" + x + "_q", "any" + x + "_n", "any" + x + "_x", note="4x pmos for the three-high stack")
    inv("any" + x + "_n", "any" + x, note="min size")
    nor2("load", "any" + x + "_n", "st" + x + "_d", "st" + x + "_x", note="sticky flag cleared on load")
    dff("st" + x, "st" + x + "_d", "st" + x + "_q", "c0", "c0b", note="min size")
    mux("any" + x, "fact_" + x, "w_fact_" + x, "load", "load_n")
    dff("wfact_" + x, "w_fact_" + x, "fact_" + x, "c0", "c0b", drive=True, drive_note="2x output for the 10 fF logic pin")

# wire loads
big = {"c0": 30, "c0b": 30, "ra_cb": 5, "rd_cb": 8, "ck0_n": 4, "load": 15, "load_n": 15}
comment("estimated wire loads")
for n in sorted(wire):
    c = big.get(n, 1.0 if n.endswith(("_k1p", "_k1n", "_k2p", "_k2n", "_x", "_x1", "_x2")) else 2.0)
    lines.append("Cw_%s %s vss %sf" % (n, n, fmt(c)))

lines.append("")
lines.append(".ends deser")
save(lines, "circuits/deser.sp", __file__)
print("devices", count[0], "nets", len(wire))
