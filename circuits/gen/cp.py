#!/usr/bin/env python3
"""Writes circuits/cp.sp, the charge pump with its loop filter and Vctrl comparators."""
from netlist import NMOS, PMOS, Lines, inv, m, mim, nand, nor, res, save, tg, wires

L = Lines()
c = L.comment
add = L.add

L.append("* Grulock charge pump, loop filter, preset and Vctrl window comparators")
L.append(".subckt cp up dn fup fdn fd_en vc_preset vc_narrow vctrl vc_hi vc_lo ib vdd vss")

c("NMOS bias, low-voltage cascode from ib; Rbn puts the cascode gate 0.2 V above vbn")
add(res("Rbn", "ib", "vbn", 0.35, 9.8, "10 kohm, 0.2 V at 20 uA"))
add(m("Mnc0", "vbn", "ib", "nbs", "vss", NMOS, 4, 0.5, 4, "1 um fingers, as every NMOS cascode"))
add(m("Mn0", "nbs", "vbn", "vss", "vss", NMOS, 8, 1, 4, "2 um fingers, 5 uA each, long L for matching"))

c("PMOS reference, 20 uA taken from the NMOS mirror")
add(m("Mn3", "sn3", "vbn", "vss", "vss", NMOS, 8, 1, 4))
add(m("Mnc3", "vbpc", "ib", "sn3", "vss", NMOS, 4, 0.5, 4))
add(res("Rbp", "vbp", "vbpc", 0.35, 9.8, "same 0.2 V for the PMOS cascodes"))
add(m("Mpc0", "vbp", "vbpc", "pbs", "vdd", PMOS, 20, 0.5, 4, "5 um fingers, as every PMOS cascode"))
add(m("Mp0", "pbs", "vbp", "vdd", "vdd", PMOS, 40, 1, 4, "10 um fingers, 5 uA each, low Vov for headroom"))



def pump_leg(k, units, sources, switches):
    """One pump leg: cascoded up and down sources of `units` 5 uA units (PMOS 10 um, NMOS 2 um a
    unit, cascodes half), and its switches, each with a twin that steers the idle current to vdum.

    sources: (up comment, up node, down comment, down node); switches: (comment, up gate, up twin
    gate, down gate, down twin gate, PMOS width, note on the up switch).
    """
    up_note, xp, dn_note, xn = sources
    c(up_note)
    add(m(f"Mp{k}", f"sp{k}", "vbp", "vdd", "vdd", PMOS, 10 * units, 1, units, f"{units} units"))
    add(m(f"Mpc{k}", xp, "vbpc", f"sp{k}", "vdd", PMOS, 5 * units, 0.5, units))
    c(dn_note)
    add(m(f"Mn{k}", f"sn{k}", "vbn", "vss", "vss", NMOS, 2 * units, 1, units, f"{units} units"))
    add(m(f"Mnc{k}", xn, "ib", f"sn{k}", "vss", NMOS, units, 0.5, units))
    note, upg, upt, dng, dnt, wsw, sw_note, tag = switches
    c(note)
    add(m(f"Ms{tag}u", "vctrl", upg, xp, "vdd", PMOS, wsw, 0.15, note=sw_note))
    add(m(f"Ms{tag}us", "vdum", upt, xp, "vdd", PMOS, wsw, 0.15))
    add(m(f"Ms{tag}d", "vctrl", dng, xn, "vss", NMOS, wsw / 2, 0.15))
    add(m(f"Ms{tag}ds", "vdum", dnt, xn, "vss", NMOS, wsw / 2, 0.15))


pump_leg(1, 3, ("PD up source, 15 uA, cascoded for matching to 1.35 V", "xp",
                "PD down source, 15 uA, cascoded for matching to 0.45 V", "xn"),
         ("PD switches, current steered to vdum while idle", "upb", "upe", "dne", "dnb", 2,
          "small for low charge injection", ""))
pump_leg(2, 8, ("FD up source, 40 uA", "xfp", "FD down source, 40 uA", "xfn"),
         ("FD switches", "fupb", "fupe", "fdne", "fdnb", 4, "twice the PD switch for 40 uA", "f"))

c("switch drive; preset overrides both legs, the clamps stop the leg that would push")
L.append("* Vctrl further out, and fd_en gates the FD leg")
add(nor("Gupen", ["vc_preset", "clamphi"], "upen", wn=0.5, wp=1))
add(nor("Gdnen", ["vc_preset", "clamplo"], "dnen", wn=0.5, wp=1))
c("each switch pair is driven by an inverter and an always-on pass gate, so both")
L.append("* gates move together; the PMOS drivers fall fast and rise slowly, the NMOS ones the")
L.append("* reverse, so the steering switch always makes before the main one breaks")
add(nand("Gup", ["up", "upen"], "upn", wn=2, wp=0.42))
add(tg("Tup", "upn", "upb", "vdd", "vss", wn=1, wp=1))
add(inv("Iup", "upn", "upe", wn=1, wp=0.42))
add(nand("Gdn", ["dn", "dnen"], "dnn", wn=0.42, wp=2))
add(tg("Tdn", "dnn", "dnb", "vdd", "vss", wn=1, wp=1))
add(inv("Idn", "dnn", "dne", wn=0.42, wp=2))
add(nand("Gfup", ["fup", "fd_en", "upen"], "fupn", wn=3, wp=0.42))
add(tg("Tfup", "fupn", "fupb", "vdd", "vss", wn=1, wp=1))
add(inv("Ifup", "fupn", "fupe", wn=1, wp=0.42))
add(nand("Gfdn", ["fdn", "fd_en", "dnen"], "fdnn", wn=0.42, wp=2))
add(tg("Tfdn", "fdnn", "fdnb", "vdd", "vss", wn=1, wp=1))
add(inv("Ifdn", "fdnn", "fdne", wn=0.42, wp=2))

c("mid-rail for the idle current and the preset, 45 uA divider with decoupling")
add(res("Rdh", "vdd", "vdum", 0.35, 20.5, "20 kohm, holds vdum against the steered current"))
add(res("Rdl", "vdum", "vss", 0.35, 20.5))
add(mim("Cdum", "vdum", "vss", 32, 32, "2 pF"))

c("preset holds C1 at vdum")
add(inv("Ipre", "vc_preset", "presetb"))
add(tg("Tpre", "vdum", "vc1", "vc_preset", "presetb", wn=2, wp=4, note="wide, C1 settles in about 0.3 us"))

c("loop filter")
add(res("Rz", "vctrl", "vc1", 1, 11.1, "4 kohm, 60 mV proportional step at 15 uA"))
for i in range(4):
    add(mim(f"C1{'abcd'[i]}", "vc1", "vss", 50, 50, "5 pF each" if i == 0 else ""))
add(mim("C2", "vctrl", "vss", 6.5, 6.5, "0.09 pF, about 0.15 pF with the VCO input, so R C2 stays under one UI at ss"))

c("references, 24 equal 12.5 kohm units: window at 1.35, 1.05, 0.75 and 0.45 V, clamps at 1.425 and 0.375 V")
taps = {5: "r1425", 6: "r135", 10: "r105", 14: "r075", 18: "r045", 19: "r0375"}
prev = "vdd"
ladder = []
for i in range(1, 25):
    nxt = "vss" if i == 24 else taps.get(i, f"rl{i}")
    add(res(f"Rl{i}", prev, nxt, 0.35, 12.6, "equal units for ratio accuracy" if i == 1 else ""))
    if nxt != "vss":
        ladder.append(nxt)
    prev = nxt

c("window select")
add(inv("Inar", "vc_narrow", "narrowb"))
add(tg("Th1", "r105", "refh", "vc_narrow", "narrowb"))
add(tg("Th2", "r135", "refh", "narrowb", "vc_narrow"))
add(tg("Tl1", "r075", "refl", "vc_narrow", "narrowb"))
add(tg("Tl2", "r045", "refl", "narrowb", "vc_narrow"))



def comparator(t, nmos_pair, inp, ref, out, pair_note=None, out_size=None):
    """A 5 uA comparator of inp against ref with a mirror load and two inverters to out.

    An NMOS pair (2/0.5 on a 2/1 tail, 8/0.5 PMOS mirror diode on the inp side) serves references near
    the top of the window, a PMOS pair (4/0.5 on a 10/1 tail, NMOS mirror diode on the ref side)
    those near the bottom; either way out goes high when inp passes ref away from mid-rail.
    """
    a, b, tail = f"{t}a", f"{t}b", f"{t}t"
    if nmos_pair:
        # 8/0.5 loads: at ss and -40 C a 2/0.5 diode took 1.19 V and left the pair in triode
        pair, load, rail, bias, w_pair, w_load, w_tail, diode, sense = NMOS, PMOS, "vss", "vbn", 2, 8, 2, a, b
    else:
        pair, load, rail, bias, w_pair, w_load, w_tail, diode, sense = PMOS, NMOS, "vdd", "vbp", 4, 1, 10, b, a
    other = "vdd" if rail == "vss" else "vss"
    add(m(f"M{t}t", tail, bias, rail, rail, pair, w_tail, 1, note="one unit, 5 uA"))
    add(m(f"M{t}1", a, inp, tail, rail, pair, w_pair, 0.5, note=pair_note))
    add(m(f"M{t}2", b, ref, tail, rail, pair, w_pair, 0.5))
    add(m(f"M{t}3", diode, diode, other, other, load, w_load, 0.5))
    add(m(f"M{t}4", sense, diode, other, other, load, w_load, 0.5))
    add(inv(f"I{t}1", sense, f"{sense}n"))
    add(inv(f"I{t}2", f"{sense}n", out, **(out_size or {})))


c("high comparator, NMOS pair for references near 1.05 to 1.35 V, 5 uA tail")
comparator("h", True, "vc1", "refh", "vc_hi", "L 0.5 for offset", {"wn": 1, "wp": 2})

c("low comparator, PMOS pair for references near 0.45 to 0.75 V, 5 uA tail")
comparator("l", False, "vc1", "refl", "vc_lo", "L 0.5 for offset", {"wn": 1, "wp": 2})

nets = ["vbn", "nbs", "sn3", "vbpc", "vbp", "pbs", "sp1", "xp", "sn1", "xn",
        "sp2", "xfp", "sn2", "xfn", "presetb", "upen", "dnen", "Gupen_0", "Gdnen_0",
        "upn", "dnn", "fupn", "fdnn", "upb", "upe", "dnb", "dne",
        "fupb", "fupe", "fdnb", "fdne", "Gup_0", "Gdn_0", "Gfup_0", "Gfup_1",
        "Gfdn_0", "Gfdn_1", "vdum", "vc1"] + ladder + [
        "narrowb", "refh", "refl", "ht", "ha", "hb", "hbn", "lt", "la", "lb", "lan",
        "ct", "ca", "cb", "cbn", "clamphi", "kt", "ka", "kb", "kan", "clamplo"]
c("Vctrl clamps, the same comparators on Vctrl against 1.425 and 0.375 V")
comparator("c", True, "vctrl", "r1425", "clamphi")
comparator("k", False, "vctrl", "r0375", "clamplo")

c("wire load estimates")
add(wires(nets, 2, {"vc1": 10, "vdum": 5, "vbn": 5, "vbp": 5, "vbpc": 5}))
L.append("")
L.append(".ends cp")
save(L, "circuits/cp.sp", __file__)
