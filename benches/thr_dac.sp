* thr_dac bench: step size, full scale, DNL over all codes, common mode, supply current
Vdd vdd 0 {vdd}
Vss vss 0 0
Iib vdd ib 20u

* static code from the logic; the transient steps it from 0 to 63 at 10 ns
Vt0 thr0 0 dc 0 pwl(0 0 10n 0 10.06n {vdd})
Vt1 thr1 0 dc 0 pwl(0 0 10n 0 10.06n {vdd})
Vt2 thr2 0 dc 0 pwl(0 0 10n 0 10.06n {vdd})
Vt3 thr3 0 dc 0 pwl(0 0 10n 0 10.06n {vdd})
Vt4 thr4 0 dc 0 pwl(0 0 10n 0 10.06n {vdd})
Vt5 thr5 0 dc 0 pwl(0 0 10n 0 10.06n {vdd})

X1 thr0 thr1 thr2 thr3 thr4 thr5 thp thn ib vdd vss thr_dac

* threshold pair gates of the error slicer, 10/0.3 with overlaps
Clp thp 0 30f
Cln thn 0 30f

.control
op
setplot const
let vh = op1.vdd
let level = vector(64)
let cm = vector(64)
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
  op
  let level[code] = v(thp) - v(thn)
  let cm[code] = (v(thp) + v(thn))/2
  let code = code + 1
end

setplot const
let zero_mv = 1000*level[0]
let full_scale_mv = 1000*level[63]
let lsb_mv = (full_scale_mv - zero_mv)/63
let steps = 1000*(level[1,63] - level[0,62])
let dnl_max_lsb = vecmax(abs(steps/lsb_mv - 1))
let vcm_v = mean(cm)
let vcm_spread_mv = 1000*(vecmax(cm) - vecmin(cm))
print lsb_mv
print full_scale_mv
print zero_mv
print dnl_max_lsb
print vcm_v
print vcm_spread_mv

* supply at mid code
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $&vh
op
let idd_ma = -1000*i(vdd)
print idd_ma

* settling from code 0 to 63, to within one step of the final level
tran 0.1n 60n
linearize v(thp) v(thn)
let diff = v(thp) - v(thn)
let last = diff[599]
let win = diff[100,599]
let outside = abs(win - last) gt lsb_mv/1000
let settle_ns = 0.1*mean(outside)*length(win) - 0.06
print settle_ns
.endc
.end
