#!/usr/bin/env python3
"""Writes benches/bbpd.sp: held decisions timed as the slicers give them."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "circuits" / "gen"))
from netlist import save

T0, TP, EDGE = 1.0, 1.6, 0.06
DLY = 0.25
segments = [
    # (periods, d0, e0, d1, e1) per period; lambdas of the period index
    ("late",  10, lambda n: (0, 1, 1, 0)),
    ("early", 10, lambda n: (0, 0, 1, 1)),
    ("quiet", 10, lambda n: (1, 1, 1, 1)),
    # data 0 0 1 1 repeating with late edge samples: one transition every other UI
    ("mixed", 10, lambda n: (n % 2, n % 2, n % 2, 1 - n % 2)),
]
bits = []
for name, count, fn in segments:
    for k in range(count):
        bits.append(fn(k))
bits.append(bits[-1])
total = len(bits)

def pwl(index):
    offset = [0.0, 0.4, 0.8, 1.2][index]
    pts = [(0.0, bits[0][index])]
    level = bits[0][index]
    for n, b in enumerate(bits):
        t = T0 + n * TP + offset + DLY
        if b[index] != level:
            pts.append((t, level))
            pts.append((t + EDGE, b[index]))
            level = b[index]
    body = " ".join(f"{t:.3f}n {'{vh}' if v else 0}" for t, v in pts)
    return body

out = []
out.append("* bbpd bench: late, early, quiet and mixed patterns on held decisions")
out.append("")
out.append(".param vh = {vdd}")
out.append("Vdd vdd 0 {vdd}")
out.append("Vcp vcp 0 {vdd}")
out.append("Vbias vbias 0 {vdd}")
out.append("Iib vbias ib 20u")
out.append("")
out.append("* clocks, 625 MHz, 60 ps edges, ck0 rising at 1 ns, ck4 its inverse")
out.append("Vck0 ck0i 0 pulse(0 {vh} 1n 60p 60p 740p 1.6n)")
out.append("Vck4 ck4i 0 pulse({vh} 0 1n 60p 60p 740p 1.6n)")
out.append("Rck0 ck0i ck0 50")
out.append("Rck4 ck4i ck4 50")
out.append("")
out.append("* decisions change 250 ps after their clock (d0 at ck0, e0 at ck2, d1 at ck4, e1 at ck6),")
out.append("* hold for a period and come through 200 ohm like a slicer latch output; 10 periods each\n* of late, early, quiet and mixed patterns")
for i, s in enumerate(["d0", "e0", "d1", "e1"]):
    body = pwl(i)
    words = body.split(" ")
    lines = []
    chunk = []
    for j in range(0, len(words), 2):
        chunk.append(words[j] + " " + words[j + 1])
        if len(chunk) == 8:
            lines.append(" ".join(chunk))
            chunk = []
    if chunk:
        lines.append(" ".join(chunk))
    out.append(f"V{s} {s}i 0 pwl(" + lines[0])
    for ln in lines[1:]:
        out.append("+ " + ln)
    out[-1] += ")"
    out.append(f"R{s} {s}i {s} 200")
out.append("")
out.append("X1 d0 d1 e0 e1 ck0 ck4 up dn vdd 0 bbpd")
out.append("")
out.append("* load: the charge pump's up and dn inputs, with its filter at 0.9 V")
out.append("Vlow low 0 0")
out.append("X2 up dn low low low low low vctrl hi lo ib vcp 0 cp")
out.append(".ic v(vctrl)=0.9 v(x2.vc1)=0.9")
out.append("")

def T(n):
    return T0 + n * TP

# windows clear of the segment boundaries (output lags its pair by 1 to 1.5 periods)
win = {}
start = 0
for name, count, fn in segments:
    win[name] = (T(start + 2), T(start + count + 1))
    start += count
stop = T(total + 1)
out.append(".control")
out.append(f"tran 5p {stop:.2f}n")
out.append("let vh = v(vdd)[0]")
out.append("let overlap = (v(up) gt vh/2)*(v(dn) gt vh/2)")
for name, (a, b) in win.items():
    out.append(f"meas tran up_time_{name} integ v(up) from={a:.2f}n to={b:.2f}n > meas.log")
    out.append(f"meas tran dn_time_{name} integ v(dn) from={a:.2f}n to={b:.2f}n > meas.log")
    out.append(f"let up_ratio_{name} = up_time_{name}/({b - a:.2f}e-9*vh)")
    out.append(f"let dn_ratio_{name} = dn_time_{name}/({b - a:.2f}e-9*vh)")
out.append("meas tran up_min_late min v(up) from=%.2fn to=%.2fn > meas.log" % win["late"])
out.append("meas tran dn_min_early min v(dn) from=%.2fn to=%.2fn > meas.log" % win["early"])
out.append("meas tran up_max_quiet max v(up) from=%.2fn to=%.2fn > meas.log" % win["quiet"])
out.append("meas tran dn_max_quiet max v(dn) from=%.2fn to=%.2fn > meas.log" % win["quiet"])
out.append("meas tran idd avg i(Vdd) from=%.2fn to=%.2fn > meas.log" % (T(1), stop))
out.append("meas tran both_time integ overlap from=%.2fn to=%.2fn > meas.log" % (T(1), stop))
# first dn slot: the early segment's first even decision, shown from the 12th ck4 rise
out.append("meas tran t_dn when v(dn)=0.9 rise=1 > meas.log")
out.append("meas tran t_upf when v(up)=0.9 fall=1 from=10n > meas.log")
out.append("meas tran t_ck4 when v(ck4)=0.9 rise=12 > meas.log")
out.append("let ck_to_dn_ps = 1e12*(t_dn - t_ck4)")
out.append("let ck_to_up_fall_ps = 1e12*(t_upf - t_ck4)")
out.append("let up_late = (up_ratio_late gt 0.9)*(dn_ratio_late lt 0.02)")
out.append("let dn_early = (dn_ratio_early gt 0.9)*(up_ratio_early lt 0.02)")
out.append("let quiet_no_transition = (up_max_quiet lt 0.45)*(dn_max_quiet lt 0.45)")
out.append("let up_min_late_v = up_min_late")
out.append("let both_high_ps = both_time*1e12")
out.append("let idd_ua = -idd*1e6")
for name in ["up_late", "dn_early", "quiet_no_transition", "up_ratio_late", "dn_ratio_late",
             "dn_ratio_early", "up_ratio_early", "up_ratio_quiet", "dn_ratio_quiet",
             "up_ratio_mixed", "dn_ratio_mixed", "up_min_late_v", "both_high_ps", "ck_to_dn_ps", "ck_to_up_fall_ps", "idd_ua"]:
    out.append(f"print {name}")
out.append(".endc")
out.append(".end")
save(out, "benches/bbpd.sp", __file__)
