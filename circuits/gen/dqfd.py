#!/usr/bin/env python3
"""Writes circuits/dqfd.sp, the flat netlist of the quadricorrelator frequency detector."""
from netlist import save

CKN, CKP = 0.5, 1.5
DX, DO, TGN = 0.5, 1.0, 0.5
TGP = 2 * TGN
out = []
caps = []
count = {'n': 0}

def fet(kind, d, g, s, w, note=None, l=0.15):
    count['n'] += 1
    name = f"XM{count['n']}"
    model = {'n': 'sky130_fd_pr__nfet_01v8', 'p': 'sky130_fd_pr__pfet_01v8'}[kind]
    b = 'vss' if kind == 'n' else 'vdd'
    a = round(w * 0.29, 4)
    p = round(2 * (w + 0.29), 4)
    line = f"{name} {d} {g} {s} {b} {model} w={w} l={l} nf=1 ad={a} as={a} pd={p} ps={p}"
    if note:
        line += f"  $ {note}"
    out.append(line)

def inv(a, y, wn=0.5, wp=1.0, note=None):
    fet('p', y, a, 'vdd', wp, note)
    fet('n', y, a, 'vss', wn)

def tg(a, y, gn, gp, wn=0.5, wp=0.5, note=None):
    fet('n', a, gn, y, wn, note)
    fet('p', a, gp, y, wp)

def cinv(a, y, en, enb, mid, wn=0.42, wp=0.42, note=None):
    # clocked inverter, on when en high (nmos gate en, pmos gate enb)
    fet('p', mid + 'p', a, 'vdd', wp, note)
    fet('p', y, enb, mid + 'p', wp)
    fet('n', y, en, mid + 'n', wn)
    fet('n', mid + 'n', a, 'vss', wn)
    caps.append(mid + 'p'); caps.append(mid + 'n')

def latch(d, x, y, gn, gp, tag):
    # transparent when gn high; y = not d, held by clocked feedback
    tg(d, x, gn, gp, note='pass gate, near min')
    inv(x, y, note='forward inverter')
    cinv(y, x, gp, gn, tag + 'f', note='weak keeper')
    caps.extend([x, y])

def c(s):
    out.append('')
    out.append('* ' + s)

out.append('* Half-rate digital quadricorrelator frequency detector')
out.append('.subckt dqfd din cka ckb ckc ckd fup fdn vdd vss')

c('data edge buffer and phase splitter, drives 16 pass gates and keepers')
out.append('* din_b takes a pass gate where din_t takes an inverter, so both phases cross together. With')
out.append('* one-stage phase buffers this puts the sampling boundary within 20 ps of cka.')
inv('din', 'din_x', DX, 2*DX)
inv('din_x', 'din_t', DO, 2*DO)
tg('din', 'din_y', 'vdd', 'vss', TGN, TGP, note='always on, matches one inverter delay')
inv('din_y', 'din_b', DO, 2*DO)
inv('din_t', 'din_b', 0.42, 0.42, note='weak cross pair pulls the phases together')
inv('din_b', 'din_t', 0.42, 0.42)
caps.extend(['din_x', 'din_y', 'din_b', 'din_t'])

c('phase buffers, one stage each')
for ph in 'abcd':
    inv('ck' + ph, f'ck{ph}_s', CKN, CKP, note='inverted copy, xor of two is unchanged')
    caps.extend([f'ck{ph}_s'])

for ph in 'abcd':
    c(f'double-edge sampler of ck{ph}')
    # rise latch: open while din low, holds the sample taken at the rising data edge
    latch(f'ck{ph}_s', f'r{ph}_x', f'r{ph}_y', 'din_b', 'din_t', f'r{ph}')
    # fall latch: open while din high
    latch(f'ck{ph}_s', f'f{ph}_x', f'f{ph}_y', 'din_t', 'din_b', f'f{ph}')
    tg(f'r{ph}_y', f's{ph}_m', 'din_t', 'din_b', 0.5, 1.0, note='mux picks the closed latch')
    tg(f'f{ph}_y', f's{ph}_m', 'din_b', 'din_t', 0.5, 1.0)
    inv(f's{ph}_m', f's{ph}', 0.84, 1.68, note='only load on the mux node')
    inv(f's{ph}', f's{ph}_n', 0.84, 1.68, note='both phases drive an xor')
    caps.extend([f's{ph}_m', f's{ph}', f's{ph}_n'])

def aoi22_xor(a, an, b, bn, y, mid):
    # y = not(a.b + an.bn) = a xor b
    fet('n', y, a, mid + 'a', 1.0, note='series pairs, 2x')
    fet('n', mid + 'a', b, 'vss', 1.0)
    fet('n', y, an, mid + 'b', 1.0)
    fet('n', mid + 'b', bn, 'vss', 1.0)
    fet('p', mid + 'u', a, 'vdd', 2.0)
    fet('p', mid + 'u', b, 'vdd', 2.0)
    fet('p', y, an, mid + 'u', 2.0)
    fet('p', y, bn, mid + 'u', 2.0)
    caps.extend([mid + 'a', mid + 'b', mid + 'u', y])

c('quadrant bits, i = a xor c, q = b xor d')
aoi22_xor('sa', 'sa_n', 'sc', 'sc_n', 'xor_i', 'xi')
aoi22_xor('sb', 'sb_n', 'sd', 'sd_n', 'xor_q', 'xq')
inv('xor_i', 'iq_i_n', 1.0, 2.0, note='drives four register inputs')
inv('iq_i_n', 'iq_i', 1.0, 2.0)
inv('xor_q', 'iq_q_n', 0.5, 1.0)
inv('iq_q_n', 'iq_q', 1.0, 2.0)
caps.extend(['iq_i_n', 'iq_i', 'iq_q_n', 'iq_q'])

c('register clock from cka')
inv('cka', 'reg_ck_b', 0.84, 1.68, note='drives ten registers')
inv('reg_ck_b', 'reg_ck', 0.84, 1.68)
caps.extend(['reg_ck_b', 'reg_ck'])

def nor4(ins, y, mid):
    fet('p', mid + '1', ins[0], 'vdd', 2.0, note='four in series, 2x width')
    fet('p', mid + '2', ins[1], mid + '1', 2.0)
    fet('p', mid + '3', ins[2], mid + '2', 2.0)
    fet('p', y, ins[3], mid + '3', 2.0)
    for k in ins:
        fet('n', y, k, 'vss', 0.42)
    caps.extend([mid + '1', mid + '2', mid + '3', y])

def nor(ins, y, mid, wp):
    prev = 'vdd'
    for j, k in enumerate(ins):
        nxt = y if j == len(ins) - 1 else f'{mid}{j + 1}'
        fet('p', nxt, k, prev, wp, note=f'{len(ins)} in series' if j == 0 else None)
        prev = nxt
        if nxt != y:
            caps.append(nxt)
    for k in ins:
        fet('n', y, k, 'vss', 0.42)
    caps.append(y)

def dff(d, q, tag, ck='reg_ck', ckb='reg_ck_b'):
    latch(d, tag + '_mx', tag + '_my', ckb, ck, tag + 'm')
    latch(tag + '_my', tag + '_sx', q, ck, ckb, tag + 's')

c('last quadrant, taken on both edges of cka')
dff('iq_i', 'rise_i', 'regri')
dff('iq_q', 'rise_q', 'regrq')
dff('iq_i', 'fall_i', 'regfi', 'reg_ck_b', 'reg_ck')
dff('iq_q', 'fall_q', 'regfq', 'reg_ck_b', 'reg_ck')
inv('rise_i', 'rise_i_n')
inv('fall_i', 'fall_i_n')
caps.extend(['rise_i_n', 'fall_i_n'])

c('rotation seen at cka falling, last state from cka rising, held on cka rising')
# q1 then q4: edges moved early, data fast
nor4(['rise_q', 'fall_q', 'rise_i_n', 'fall_i'], 'slip_fu', 'nfu')
# q4 then q1: edges moved late, data slow
nor4(['rise_q', 'fall_q', 'rise_i', 'fall_i_n'], 'slip_fd', 'nfd')
dff('slip_fu', 'held_fu', 'reghfu')
dff('slip_fd', 'held_fd', 'reghfd')

c('rotation seen at cka rising, held on cka falling')
nor4(['fall_q', 'rise_q', 'fall_i_n', 'rise_i'], 'slip_ru', 'nru')
nor4(['fall_q', 'rise_q', 'fall_i', 'rise_i_n'], 'slip_rd', 'nrd')
dff('slip_ru', 'held_ru', 'reghru', 'reg_ck_b', 'reg_ck')
dff('slip_rd', 'held_rd', 'reghrd', 'reg_ck_b', 'reg_ck')

c('merge both halves, opposite events in one period cancel')
nor(['held_fu', 'held_ru'], 'any_up_n', 'nau', 1.0)
nor(['held_fd', 'held_rd'], 'any_dn_n', 'nad', 1.0)
nor(['any_up_n', 'held_fd', 'held_rd'], 'slip_up', 'nsu', 1.5)
nor(['any_dn_n', 'held_fu', 'held_ru'], 'slip_dn', 'nsd', 1.5)

c('event registers on cka rising, hold each event one period')
dff('slip_up', 'up_q', 'regu')
dff('slip_dn', 'dn_q', 'regd')

c('output drivers, pump and deserialiser load')
inv('up_q', 'up_b', 0.5, 1.0)
inv('up_b', 'fup', 1.0, 2.0, note='about 20 fF load')
inv('dn_q', 'dn_b', 0.5, 1.0)
inv('dn_b', 'fdn', 1.0, 2.0)
caps.extend(['up_b', 'dn_b'])

c('estimated wiring')
seen = set()
for n in caps:
    if n in seen:
        continue
    seen.add(n)
    val = 3 if n.startswith(('din_', 'reg_ck')) else (2 if n.startswith('ck') or n.startswith('iq') else 1)
    out.append(f"Cw_{n} {n} vss {val}f")

out.append('.ends dqfd')
save(out, "circuits/dqfd.sp", __file__)
print(count['n'], 'devices', len(seen), 'caps')
