#!/usr/bin/env python3
"""Writes circuits/bbpd.sp, the half-rate Alexander phase detector."""
from netlist import NMOS, PMOS, Lines, inv, m, nor, save, tg, wires

L = Lines()
nets = []
c = L.comment
add = L.add

def aoi22(name, a, b, c_, d, y, wn=1.0, wp=2.0):
    # y = !(a b + c d)
    mid = f"{name}_p"
    nets.extend([f"{name}_a", f"{name}_c", mid])
    return [m(f"{name}na", y, a, f"{name}_a", "vss", NMOS, wn, 0.15),
            m(f"{name}nb", f"{name}_a", b, "vss", "vss", NMOS, wn, 0.15),
            m(f"{name}nc", y, c_, f"{name}_c", "vss", NMOS, wn, 0.15),
            m(f"{name}nd", f"{name}_c", d, "vss", "vss", NMOS, wn, 0.15),
            m(f"{name}pa", mid, a, "vdd", "vdd", PMOS, wp, 0.15),
            m(f"{name}pb", mid, b, "vdd", "vdd", PMOS, wp, 0.15),
            m(f"{name}pc", y, c_, mid, "vdd", PMOS, wp, 0.15),
            m(f"{name}pd", y, d, mid, "vdd", PMOS, wp, 0.15)]

def aoi222(name, pairs, y, wn=1.0, wp=3.0):
    out = []
    for i, (a, b) in enumerate(pairs):
        n = f"{name}_n{i}"
        nets.append(n)
        out.append(m(f"{name}n{i}a", y, a, n, "vss", NMOS, wn, 0.15))
        out.append(m(f"{name}n{i}b", n, b, "vss", "vss", NMOS, wn, 0.15))
    top = "vdd"
    for i, (a, b) in enumerate(pairs):
        bot = y if i == len(pairs) - 1 else f"{name}_p{i}"
        if bot != y:
            nets.append(bot)
        out.append(m(f"{name}p{i}a", bot, a, top, "vdd", PMOS, wp, 0.15))
        out.append(m(f"{name}p{i}b", bot, b, top, "vdd", PMOS, wp, 0.15))
        top = bot
    return out

def cinv(name, a, y, en, enb, wn=0.42, wp=0.42):
    # clocked inverter, drives y while en is high
    nets.extend([f"{name}_n", f"{name}_p"])
    return [m(f"{name}n1", y, en, f"{name}_n", "vss", NMOS, wn, 0.15),
            m(f"{name}n0", f"{name}_n", a, "vss", "vss", NMOS, wn, 0.15),
            m(f"{name}p1", y, enb, f"{name}_p", "vdd", PMOS, wp, 0.15),
            m(f"{name}p0", f"{name}_p", a, "vdd", "vdd", PMOS, wp, 0.15)]

def dff(name, d, q, qn, ck, ckb):
    # rising-edge master-slave flip-flop on ck, ckb its complement; qn is the slave node
    m1, m2 = f"{name}_m1", f"{name}_m2"
    nets.extend([m1, m2, qn, q])
    out = []
    out += tg(f"{name}tm", d, m1, ckb, ck, wn=0.5, wp=0.5)
    out += inv(f"{name}im", m1, m2)
    out += [ln + ("  $ weak keeper" if i == 0 and name == "Fa1" else "") for i, ln in enumerate(cinv(f"{name}km", m2, m1, ck, ckb))]
    out += tg(f"{name}ts", m2, qn, ck, ckb, wn=0.5, wp=0.5)
    out += inv(f"{name}is", qn, q)
    out += cinv(f"{name}ks", q, qn, ckb, ck)
    return out

L.append("* Grulock half-rate Alexander phase detector, retimed to ck0 and ck4")
L.append(".subckt bbpd d0 d1 e0 e1 ck0 ck4 up dn vdd vss")

c("local clock buffers, one small gate load on each VCO phase")
add(inv("Ic0a", "ck0", "c0n", wn=0.42, wp=0.84, note="minimum, about 2 fF on the phase"))
add(inv("Ic0b", "c0n", "c0", wn=1, wp=2, note="drives about 20 gates of the registers and slots"))
add(inv("Ic4a", "ck4", "c4n", wn=0.42, wp=0.84))
add(inv("Ic4b", "c4n", "c4", wn=1, wp=2))
nets.extend(["c0n", "c0", "c4n", "c4"])

c("input buffers, true and complement of each held decision")
for s in ["d0", "e0", "d1", "e1"]:
    add(inv(f"I{s}a", s, f"{s}n", wn=0.42, wp=0.84, note="minimum load on the slicer latch" if s == "d0" else ""))
    add(inv(f"I{s}b", f"{s}n", f"{s}t"))
    nets.extend([f"{s}n", f"{s}t"])

c("XOR tests, even pair d0 e0 d1 and odd pair d1 e1 next d0")
add(aoi22("Xa1", "d0t", "e0t", "d0n", "e0n", "xa1"))
add(aoi22("Xa2", "e0t", "d1t", "e0n", "d1n", "xa2"))
add(aoi22("Xb1", "d1t", "e1t", "d1n", "e1n", "xb1"))
add(aoi22("Xb2", "e1t", "d0t", "e1n", "d0n", "xb2"))
nets.extend(["xa1", "xa2", "xb1", "xb2"])

c("even pair retimed at ck0, while d0 is still held and d1 has settled")
add(dff("Fa1", "xa1", "qa1", "qa1n", "c0", "c4"))
add(dff("Fa2", "xa2", "qa2", "qa2n", "c0", "c4"))
c("odd pair retimed at ck4")
add(dff("Fb1", "xb1", "qb1", "qb1n", "c4", "c0"))
add(dff("Fb2", "xb2", "qb2", "qb2n", "c4", "c0"))

c("up when the edge sample differs from the earlier bit only, dn when only from the later one")
add(nor("Ua", ["qa1n", "qa2"], "upa", wn=0.5, wp=1.5))
add(nor("Da", ["qa1", "qa2n"], "dna", wn=0.5, wp=1.5))
add(nor("Ub", ["qb1n", "qb2"], "upb", wn=0.5, wp=1.5))
add(nor("Db", ["qb1", "qb2n"], "dnb", wn=0.5, wp=1.5))
nets.extend(["upa", "dna", "upb", "dnb", "Ua_0", "Da_0", "Ub_0", "Db_0"])

c("output slots: the even decision while ck4 is high, the odd one while ck0 is high")
L.append("* Each register changes only in the half period it is not shown. The third")
L.append("* product holds the output through the clock crossing when both slots agree.")
add(aoi222("Mu", [("c4", "upa"), ("c0", "upb"), ("upa", "upb")], "upn"))
add(inv("Iu", "upn", "up", wn=1.5, wp=1.5, note="falls faster than it rises, so up and dn never overlap at a slot change"))
add(aoi222("Md", [("c4", "dna"), ("c0", "dnb"), ("dna", "dnb")], "dnn"))
add(inv("Id", "dnn", "dn", wn=1.5, wp=1.5))
nets.extend(["upn", "dnn"])

c("wire load estimates")
seen = []
for n in nets:
    if n not in seen:
        seen.append(n)
add(wires(seen, 1, {"c0": 5, "c4": 5, "d0t": 2, "d0n": 2, "d1t": 2, "d1n": 2,
                    "e0t": 2, "e0n": 2, "e1t": 2, "e1n": 2}))
L.append("")
L.append(".ends bbpd")
save(L, "circuits/bbpd.sp", __file__)
