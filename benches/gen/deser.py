#!/usr/bin/env python3
"""Writes benches/deser.sp: patterns, drivers and the checks in .control."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "circuits" / "gen"))
from netlist import save

T = 1.6e-9
TC0 = 0.955e-9          # clock source edge start, ck0 crosses mid-rail near 1.0 ns
NEDGE = 31              # ck0 edges in the pattern run, six words
K80 = 14                # last load edge checked in the 80 ps run, three words
TSTOP = 1.0e-9 + (NEDGE - 0.2) * T
TSTOP80 = 1.0e-9 + (K80 + 4.8) * T
EDGE = 60e-12


def prbs(n, taps, seed, nbits=7):
    s, out = seed, []
    for _ in range(n):
        b = ((s >> (taps[0] - 1)) ^ (s >> (taps[1] - 1))) & 1
        s = ((s << 1) | b) & ((1 << nbits) - 1)
        out.append(b)
    return out


bits = prbs(2 * NEDGE, (7, 6), 0x5b)
errs = prbs(NEDGE, (9, 5), 0x1a7, 9)

# fup / fdn pulses, 1.6 ns, inside the windows of the words loaded at ck0 edges 10..30
fup = [(12.3e-9, 13.9e-9), (24.1e-9, 25.7e-9), (36.9e-9, 38.5e-9), (39.7e-9, 41.3e-9)]
fdn = [(18.7e-9, 20.3e-9), (26.5e-9, 28.1e-9)]


def ns(t):
    return ("%.4f" % (t * 1e9)).rstrip("0").rstrip(".") + "n"


def pwl_levels(times_values, v0):
    """PWL of an inverted bench drive: level 1 -> 0 V at the source."""
    pts = ["0 %s" % ("0" if v0 else "{vdd}")]
    cur = v0
    for t, v in times_values:
        if v == cur:
            continue
        a, b = ("{vdd}", "0") if v else ("0", "{vdd}")
        pts.append("%s %s %s %s" % (ns(t), a, ns(t + EDGE), b))
        cur = v
    return "PWL(" + " ".join(pts) + ")"


def wrap(src, width=100):
    words, out, line = src.split(" "), [], ""
    for w in words:
        if len(line) + len(w) + 1 > width:
            out.append(line)
            line = "+" + w
        else:
            line = (line + " " + w) if line else w
    out.append(line)
    return "\n".join(out)


d0_tv = [(TC0 + k * T, bits[2 * k]) for k in range(NEDGE)]
d1_tv = [(TC0 + T / 2 + k * T, bits[2 * k + 1]) for k in range(NEDGE)]
er_tv = [(TC0 + k * T, errs[k]) for k in range(NEDGE)]
# hold sweep: er toggles every period, 30 ps down to -40 ps after ck0 in 5 ps steps
hold_tv = []
for k in range(2, 17):
    off = 30e-12 - 5e-12 * (k - 2)
    hold_tv.append((TC0 + k * T + off, (k + 1) % 2))
fup_tv = [x for a, b in fup for x in ((a - EDGE / 2, 1), (b - EDGE / 2, 0))]
fdn_tv = [x for a, b in fdn for x in ((a - EDGE / 2, 1), (b - EDGE / 2, 0))]

L = []
L.append("* deser bench: word order, FD flags, word clocks, rank A hold and supply current")
L.append(".param tdel=150p mode=0 tcomp=0")
L.append("")
L.append("Vdd vdd 0 {vdd}")
L.append("Vbench vdb 0 {vdd}")
L.append("")
L.append("* ring buffer stand-ins, 60 ps source edges through bench inverters")
L.append("Vck0 ck0s 0 PULSE({vdd} 0 %s 60p 60p 740p 1.6n)" % ns(TC0))
L.append("Vck4 ck4s 0 PULSE({vdd} 0 %s 60p 60p 740p 1.6n)" % ns(TC0 + T / 2))
L.append("")
L.append("* slicer outputs, new decision tdel after each clock")
L.append(wrap("Vd0 d0s 0 " + pwl_levels(d0_tv, 0) + " td={tdel-tcomp}"))
L.append(wrap("Vd1 d1s 0 " + pwl_levels(d1_tv, 0) + " td={tdel-tcomp}"))
L.append(wrap("Verp erp 0 " + pwl_levels(er_tv, 0) + " td={tdel-tcomp}"))
L.append("* hold sweep on the error input, its flop is the twin of the D0 register")
L.append(wrap("Verh erh 0 " + pwl_levels(hold_tv, 0)))
L.append("Ber ers 0 v = {mode} > 0.5 ? v(erh) : v(erp)")
L.append("")
L.append("* FD pulses, asynchronous to the word")
L.append(wrap("Vfup fups 0 " + pwl_levels(fup_tv, 0)))
L.append(wrap("Vfdn fdns 0 " + pwl_levels(fdn_tv, 0)))
L.append("")
L.append("* bench inverters")
for src, dst in (("ck0s", "ck0"), ("ck4s", "ck4"), ("d0s", "d0"), ("d1s", "d1"), ("ers", "er"),
                 ("fups", "fup"), ("fdns", "fdn")):
    wp, wn = ("6", "3") if dst.startswith("ck") else ("2", "1")
    for kind, w in (("p", wp), ("n", wn)):
        a = "%g" % (float(w) * 0.29)
        p = "%g" % (2 * (float(w) + 0.29))
        rail = "vdb" if kind == "p" else "0"
        L.append("X%s%s %s %s %s %s sky130_fd_pr__%sfet_01v8 w=%s l=0.15 ad=%s as=%s pd=%s ps=%s"
                 % (kind.upper(), dst, dst, src, rail, rail, kind, w, a, a, p, p))
L.append("")
L.append("* other lane loads on the pins, estimated: slicers and bbpd on the clocks, taps and bbpd on data")
L.append("Clck0 ck0 0 25f")
L.append("Clck4 ck4 0 25f")
L.append("Cld0 d0 0 15f")
L.append("Cld1 d1 0 15f")
L.append("Cler er 0 5f")
L.append("Clfup fup 0 5f")
L.append("Clfdn fdn 0 5f")
L.append("")
outs = ["dout%d" % i for i in range(8)] + ["eout%d" % i for i in range(4)] + \
       ["fact_up", "fact_dn", "clk_word", "clk_core"]
L.append("Xdut d0 d1 er ck0 ck4 fup fdn " + " ".join(outs) + " vdd 0 deser")
L.append("")
L.append("* logic inputs")
for o in outs:
    L.append("Cl_%s %s 0 10f" % (o, o))
L.append("")
L.append("* counter start state b2 b1 b0 = 011, so the first checked word loads at edge 6")
L.append(".ic v(xdut.b0_q)={vdd} v(xdut.b0_s)=0 v(xdut.b1_q)={vdd} v(xdut.b1_s)=0 "
         "v(xdut.b2_q)=0 v(xdut.b2_s)={vdd}")
L.append("")

C = []   # control
C.append(".control")
C.append("compose bits values " + " ".join(str(b) for b in bits))
C.append("compose errs values " + " ".join(str(b) for b in errs))
C.append("compose fupc values " + " ".join(ns((a + b) / 2) for a, b in fup))
C.append("compose fdnc values " + " ".join(ns((a + b) / 2) for a, b in fdn))
C.append("let dt = 10p")
C.append("let tp = 1.6n")


def edge_time(vec, start, stop, var, rising=True):
    """Scan for the first mid-rail crossing of vec between start and stop (times)."""
    cmp1, cmp2 = ("lt", "ge") if rising else ("gt", "le")
    return [
        "let %s = -1" % var,
        "let i = floor((%s)/dt)" % start,
        "let iend = floor((%s)/dt)" % stop,
        "while i < iend",
        "  if %s[i] %s hv" % (vec, cmp1),
        "    if %s[i+1] %s hv" % (vec, cmp2),
        "      let %s = (i + (hv - %s[i])/(%s[i+1] - %s[i]))*dt" % (var, vec, vec, vec),
        "      break",
        "    end",
        "  end",
        "  let i = i + 1",
        "end",
    ]


def run_checks(suffix, kmax, errors=True):
    """Word order and FD flag checks on the current linearized plot."""
    c = []
    c.append("let hv = v(vdd)[0]/2")
    c += edge_time("v(ck0)", "0.7n", "1.4n", "t0")
    c.append("let nwords = 0")
    c.append("let nbad = 0")
    c.append("let nfact = 0")
    c.append("let k = 6")
    c.append("while k <= %d" % kmax)
    c.append("  let ia = floor((t0 + k*tp - 0.3n)/dt)")
    c.append("  let ib = floor((t0 + k*tp + 0.7n)/dt)")
    c.append("  if v(clk_word)[ia] gt hv")
    c.append("    if v(clk_word)[ib] lt hv")
    c += ["      " + x for x in edge_time("v(clk_word)", "t0 + k*tp - 0.3n", "t0 + k*tp + 0.7n",
                                         "tf", rising=False)]
    c.append("      let i1 = floor((tf + 1.0n)/dt + 0.5)")
    c.append("      let i2 = floor((t0 + (k+2)*tp + 0.3n)/dt + 0.5)")
    c.append("      let i3 = floor((t0 + (k+4)*tp)/dt + 0.5)")
    c.append("      let bad = 0")
    for i in range(8):
        c.append("      let ex = bits[2*(k-6) + %d]" % i)
        for s in ("i1", "i2", "i3"):
            c.append("      let bad = bad + ((v(dout%d)[%s] gt hv) ne ex)" % (i, s))
    for i in range(4 if errors else 0):
        c.append("      let ex = errs[k-6+%d]" % i)
        for s in ("i1", "i2", "i3"):
            c.append("      let bad = bad + ((v(eout%d)[%s] gt hv) ne ex)" % (i, s))
    c.append("      let nbad = nbad + (bad gt 0)")
    c.append("      let nwords = nwords + 1")
    if not errors:
        c += ["    end", "  end", "  let k = k + 1", "end",
              "let word_errors%s = nbad" % suffix, "print word_errors%s" % suffix]
        return c
    # fact flags
    c.append("      let ws = t0 + (k-4)*tp - 0.4n")
    c.append("      let we = t0 + k*tp - 0.4n")
    for x in ("up", "dn"):
        c.append("      let ex = 0")
        c.append("      let j = 0")
        c.append("      while j < length(f%sc)" % x)
        c.append("        if f%sc[j] ge ws" % x)
        c.append("          if f%sc[j] lt we" % x)
        c.append("            let ex = 1")
        c.append("          end")
        c.append("        end")
        c.append("        let j = j + 1")
        c.append("      end")
        c.append("      let fb = 0")
        for s in ("i1", "i2", "i3"):
            c.append("      let fb = fb + ((v(fact_%s)[%s] gt hv) ne ex)" % (x, s))
        c.append("      let nfact = nfact + (fb gt 0)")
    c.append("    end")
    c.append("  end")
    c.append("  let k = k + 1")
    c.append("end")
    c.append("let word_errors%s = nbad" % suffix)
    c.append("print word_errors%s" % suffix)
    return c


LIN = "linearize v(vdd) v(ck0) v(d0) v(clk_word) v(clk_core) qdd " + \
      " ".join("v(%s)" % o for o in outs[:14])

# main run
C.append("")
C.append("* pattern with the slicer's 150 ps clock to q")
C.append("tran 10p %s 0 100p" % ns(TSTOP))
C.append("let qdd = integ(-i(vdd))")
C.append(LIN)
C += run_checks("", NEDGE - 5)
C.append("let words_checked = nwords")
C.append("print words_checked")
C.append("let fact_ok = (nfact eq 0)*(nwords gt 5)")
C.append("print fact_ok")

C.append("")
C.append("* word clock frequencies over four clk_word periods from 8 ns, and clk_core skew")


def clock_mhz(clock, first_by, span, tag):
    """Rising edges of clock over span from its first edge between 8 ns and first_by, in MHz."""
    vec, t1, t2 = f"v({clock})", f"{tag}1", f"{tag}2"
    out = edge_time(vec, "8n", first_by, t1)
    out += edge_time(vec, f"{t1} + {span} - 1n", f"{t1} + {span} + 2n", t2)
    out += [f"let i1 = floor({t1}/dt) + 1",
            f"let i2 = floor({t2}/dt) + 1",
            f"let r = ({vec}[i1,i2-1] lt hv) * ({vec}[i1+1,i2] ge hv)",
            f"let {clock}_mhz = mean(r)*length(r)/({t2} - {t1})/1e6",
            f"print {clock}_mhz"]
    return out


C += clock_mhz("clk_word", "15n", "4*6.4n", "tw")
C += clock_mhz("clk_core", "22n", "2*12.8n", "tc")
C += edge_time("v(clk_word)", "tc1 - 0.5n", "tc1 + 0.5n", "tws")
C.append("let clk_skew_ps = (tc1 - tws)*1e12")
C.append("print clk_skew_ps")

C.append("")
C.append("* supply current over two clk_core periods")
C.append("let ia = floor((t0 + 8*tp)/dt + 0.5)")
C.append("let ib = floor((t0 + 24*tp)/dt + 0.5)")
C.append("let idd_ma = (qdd[ib] - qdd[ia])/((ib - ia)*dt)*1e3")
C.append("print idd_ma")

C.append("")
C.append("* d0 change after ck0, at the first data change from edge 9")
C.append("let kk = 9")
C.append("while kk < 20")
C.append("  if bits[2*kk] ne bits[2*kk-2]")
C.append("    break")
C.append("  end")
C.append("  let kk = kk + 1")
C.append("end")
C += edge_time("v(ck0)", "t0 + kk*tp - 0.2n", "t0 + kk*tp + 0.3n", "tck")
C.append("let tdat = -1")
C.append("let i = floor(tck/dt)")
C.append("let iend = floor((tck + 0.6n)/dt)")
C.append("while i < iend")
C.append("  if (v(d0)[i] - hv)*(v(d0)[i+1] - hv) le 0")
C.append("    let tdat = (i + (hv - v(d0)[i])/(v(d0)[i+1] - v(d0)[i]))*dt")
C.append("    break")
C.append("  end")
C.append("  let i = i + 1")
C.append("end")
C.append("let d0_change_ps = (tdat - tck)*1e12")
C.append("print d0_change_ps")
C.append("set d0_change = \"$&d0_change_ps\"")

C.append("")
C.append("* d0 and d1 only 80 ps after their clocks, data bits checked, er sweeps the rank A hold time")
C.append("alterparam mode=1")
C.append("alterparam tdel=80p")
C.append("reset")
C.append("tran 10p %s 0 100p" % ns(TSTOP80))
C.append(LIN.replace(" qdd", "") + " v(er) v(xdut.ar_q)")
C += run_checks("_80ps", K80, errors=False)
C.append("let need = 1")
C.append("let failed = 0")
C.append("let k = 2")
C.append("while k < 17")
C += ["  " + x for x in edge_time("v(ck0)", "t0 + k*tp - 0.2n", "t0 + k*tp + 0.3n", "tck")]
C.append("  let tdat = -1")
C.append("  let i = floor((tck - 0.3n)/dt)")
C.append("  let iend = floor((tck + 0.3n)/dt)")
C.append("  while i < iend")
C.append("    if (v(er)[i] - hv)*(v(er)[i+1] - hv) le 0")
C.append("      let tdat = (i + (hv - v(er)[i])/(v(er)[i+1] - v(er)[i]))*dt")
C.append("      break")
C.append("    end")
C.append("    let i = i + 1")
C.append("  end")
C.append("  let iq = floor((tck + 0.7n)/dt + 0.5)")
C.append("  let good = (v(xdut.ar_q)[iq] gt hv) eq (k - 2*floor(k/2))")
C.append("  if failed eq 0")
C.append("    if good")
C.append("      let need = tdat - tck")
C.append("    else")
C.append("      let failed = 1")
C.append("    end")
C.append("  end")
C.append("  let k = k + 1")
C.append("end")
C.append("let hold_need_ps = need*1e12")
C.append("print hold_need_ps")
C.append("let hold_margin_ps = $d0_change - hold_need_ps")
C.append("print hold_margin_ps")
C.append(".endc")
C.append("")
C.append(".end")

save(L + C, "benches/deser.sp", __file__)
