* dfe_summer bench: gain, bandwidth, tap weight and settling of both signs, common mode, supply current, kickback
.param vcm=1.3 ckl={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0
Iib vdd ib 20u

* input from the CTLE, 50 ohm a side, 200 mV differential step with 80 ps edges at 0.3 ns
Vip sp 0 dc {vcm} ac 0.5 pwl(0 {vcm} 0.3n {vcm} 0.38n {vcm+0.1})
Vin sn 0 dc {vcm} ac -0.5 pwl(0 {vcm} 0.3n {vcm} 0.38n {vcm-0.1})
Rip sp inp 50
Rin sn inn 50

* held decision, 60 ps CMOS edges from the slicer latch (100 ohm driver)
Vdp sdp 0 dc 0 pwl(0 0 1.5n 0 1.56n {vdd} 3n {vdd} 3.06n 0)
Vdn sdn 0 dc {vdd} pwl(0 {vdd} 1.5n {vdd} 1.56n 0 3n 0 3.06n {vdd})
Rdp sdp dp 100
Rdn sdn dn 100

* tap code, static
Vt0 tap0 0 0
Vt1 tap1 0 0
Vt2 tap2 0 0
Vt3 tap3 0 0
Vt4 tap4 0 0
Vt5 tap5 0 0
Vts tap_sign 0 0

X1 inp inn dp dn tap0 tap1 tap2 tap3 tap4 tap5 tap_sign outp outn ib vdd vss dfe_summer

* even half load: data and error slicers
* Their clock is held high because the tap settles while ck0 is high, and the slicers load
* the summer more after evaluation than in reset. They run from their own supply, so idd_ma
* is the summer alone. The last run clocks them at 625 MHz (ckl=0), edges at 4.0, 5.6 and 7.2 ns.
Vddl vddl 0 {vdd}
Vck ck 0 PULSE({ckl} {vdd} 3.97n 60p 60p 740p 1.6n)
Xd0 outp outn vss vss ck d0q d0qb vddl vss slicer
Xer outp outn thp thn ck erq erqb vddl vss slicer
Vthr thr 0 0
Ithr vddl ibt 20u
Xthr thr thr thr thr thr thr thp thn ibt vddl vss thr_dac

.control
op
setplot const
let vh = op1.vdd

* gain and bandwidth at code 0
ac dec 40 1e6 30e9
let hd = mag(v(outp)-v(outn))
let h0 = hd[0]
let gain_db = db(h0)
let above = hd ge 0.7071*h0
let k = mean(above)*length(above)
let fr = frequency
let f1 = real(fr[k-1])
let f2 = real(fr[k])
let g1 = hd[k-1]/h0
let g2 = hd[k]/h0
let bw_ghz = f1*(f2/f1)^((g1-0.7071)/(g1-g2))/1e9
print gain_db
print bw_ghz

* tap weight over every code and both signs, inputs at the common mode
* weight is half the output change when the decision flips, positive when the tap subtracts
setplot const
let weight = vector(128)
let upw = vector(2)
let sign = 0
while sign < 2
  let xs = sign*vh
  alter vts dc = $&xs
  let code = 0
  while code < 64
    let b0 = code - 2*floor(code/2)
    let b1 = floor(code/2) - 2*floor(code/4)
    let b2 = floor(code/4) - 2*floor(code/8)
    let b3 = floor(code/8) - 2*floor(code/16)
    let b4 = floor(code/16) - 2*floor(code/32)
    let b5 = floor(code/32)
    let x0 = b0*vh
    let x1 = b1*vh
    let x2 = b2*vh
    let x3 = b3*vh
    let x4 = b4*vh
    let x5 = b5*vh
    alter vt0 dc = $&x0
    alter vt1 dc = $&x1
    alter vt2 dc = $&x2
    alter vt3 dc = $&x3
    alter vt4 dc = $&x4
    alter vt5 dc = $&x5
    alter vdp dc = 0
    alter vdn dc = $&vh
    op
    let upw[0] = v(outp)-v(outn)
    alter vdp dc = $&vh
    alter vdn dc = 0
    op
    let index = 64*sign + code
    let weight[index] = (upw[0] - v(outp) + v(outn))/2
    let code = code + 1
  end
  let sign = sign + 1
end

setplot const
let tap_full_mv = 1000*weight[63]
let tap_lsb_mv = tap_full_mv/63
let steps = weight[1,63] - weight[0,62]
let tap_dnl_lsb = vecmax(abs(1000*steps/tap_lsb_mv - 1))
let tap_full_neg_mv = 1000*weight[127]
let tap_lsb_neg_mv = tap_full_neg_mv/63
let steps_neg = weight[65,127] - weight[64,126]
let tap_dnl_neg_lsb = vecmax(abs(1000*steps_neg/tap_lsb_neg_mv - 1))
print tap_lsb_mv
print tap_full_mv
print tap_dnl_lsb
print tap_lsb_neg_mv
print tap_full_neg_mv
print tap_dnl_neg_lsb

* common mode and supply at code 32, sign 0, decision low, inputs at the common mode
alter vts dc = 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $&vh
alter vdp dc = 0
alter vdn dc = $&vh
op
let vcm_out_v = (v(outp)+v(outn))/2
let idd_ma = -1000*i(vdd)
print vcm_out_v
print idd_ma

* tap settling at code 32: dp rises at 1.5 ns and falls at 3 ns, both 60 ps edges
* Both edges are timed from the midpoint of the dp edge (1.53 ns and 3.03 ns), to the last
* sample short of 90% of the step in its own direction.
tran 2p 4.5n
linearize v(outp) v(outn) v(dp)
let dt = 2p
let diff = v(outp)-v(outn)
let pre = diff[1450/2]
let mid = diff[2950/2]
let post = diff[4450/2]
let win1 = diff[750,1474]
let lvl1 = pre + 0.9*(mid-pre)
let n1 = mean((win1 - lvl1)*(mid - pre) lt 0)*length(win1)
let win2 = diff[1500,2224]
let lvl2 = mid + 0.9*(post-mid)
let n2 = mean((win2 - lvl2)*(post - mid) lt 0)*length(win2)
let settle1 = 1500p + n1*dt - 1530p
let settle2 = 3000p + n2*dt - 3030p
let tap_settle_ps = 1e12*max(settle1, settle2)
print tap_settle_ps

* the same with the sign reversed
alter vts dc = $&const.vh
tran 2p 4.5n
linearize v(outp) v(outn) v(dp)
let dt = 2p
let diff = v(outp)-v(outn)
let pre = diff[1450/2]
let mid = diff[2950/2]
let post = diff[4450/2]
let win1 = diff[750,1474]
let lvl1 = pre + 0.9*(mid-pre)
let n1 = mean((win1 - lvl1)*(mid - pre) lt 0)*length(win1)
let win2 = diff[1500,2224]
let lvl2 = mid + 0.9*(post-mid)
let n2 = mean((win2 - lvl2)*(post - mid) lt 0)*length(win2)
let settle1 = 1500p + n1*dt - 1530p
let settle2 = 3000p + n2*dt - 3030p
let tap_settle_neg_ps = 1e12*max(settle1, settle2)
print tap_settle_neg_ps

* kickback: tap off, 200 mV held at the input, dip of the output after the 7.2 ns edge
alterparam ckl=0
reset
tran 2p 7.6n
linearize v(outp) v(outn)
let diff = v(outp)-v(outn)
let level = diff[3600]
let lowest = vecmin(diff[3600,3750])
let kick_dip_pct = 100*(level - lowest)/level
print kick_dip_pct
.endc
.end
