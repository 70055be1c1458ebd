* bbpd bench: late, early, quiet and mixed patterns on held decisions

.param vh = {vdd}
Vdd vdd 0 {vdd}
Vcp vcp 0 {vdd}
Vbias vbias 0 {vdd}
Iib vbias ib 20u

* clocks, 625 MHz, 60 ps edges, ck0 rising at 1 ns, ck4 its inverse
Vck0 ck0i 0 pulse(0 {vh} 1n 60p 60p 740p 1.6n)
Vck4 ck4i 0 pulse({vh} 0 1n 60p 60p 740p 1.6n)
Rck0 ck0i ck0 50
Rck4 ck4i ck4 50

* decisions change 250 ps after their clock (d0 at ck0, e0 at ck2, d1 at ck4, e1 at ck6),
* hold for a period and come through 200 ohm like a slicer latch output; 10 periods each
* of late, early, quiet and mixed patterns
Vd0 d0i 0 pwl(0.000n 0 33.250n 0 33.310n {vh} 49.250n {vh} 49.310n 0 50.850n 0 50.910n {vh} 52.450n {vh}
+ 52.510n 0 54.050n 0 54.110n {vh} 55.650n {vh} 55.710n 0 57.250n 0 57.310n {vh} 58.850n {vh}
+ 58.910n 0 60.450n 0 60.510n {vh} 62.050n {vh} 62.110n 0 63.650n 0 63.710n {vh})
Rd0 d0i d0 200
Ve0 e0i 0 pwl(0.000n {vh} 17.650n {vh} 17.710n 0 33.650n 0 33.710n {vh} 49.650n {vh} 49.710n 0 51.250n 0
+ 51.310n {vh} 52.850n {vh} 52.910n 0 54.450n 0 54.510n {vh} 56.050n {vh} 56.110n 0 57.650n 0
+ 57.710n {vh} 59.250n {vh} 59.310n 0 60.850n 0 60.910n {vh} 62.450n {vh} 62.510n 0 64.050n 0
+ 64.110n {vh})
Re0 e0i e0 200
Vd1 d1i 0 pwl(0.000n {vh} 50.050n {vh} 50.110n 0 51.650n 0 51.710n {vh} 53.250n {vh} 53.310n 0 54.850n 0
+ 54.910n {vh} 56.450n {vh} 56.510n 0 58.050n 0 58.110n {vh} 59.650n {vh} 59.710n 0 61.250n 0
+ 61.310n {vh} 62.850n {vh} 62.910n 0 64.450n 0 64.510n {vh})
Rd1 d1i d1 200
Ve1 e1i 0 pwl(0.000n 0 18.450n 0 18.510n {vh} 52.050n {vh} 52.110n 0 53.650n 0 53.710n {vh} 55.250n {vh}
+ 55.310n 0 56.850n 0 56.910n {vh} 58.450n {vh} 58.510n 0 60.050n 0 60.110n {vh} 61.650n {vh}
+ 61.710n 0 63.250n 0 63.310n {vh} 64.850n {vh} 64.910n 0)
Re1 e1i e1 200

X1 d0 d1 e0 e1 ck0 ck4 up dn vdd 0 bbpd

* load: the charge pump's up and dn inputs, with its filter at 0.9 V
Vlow low 0 0
X2 up dn low low low low low vctrl hi lo ib vcp 0 cp
.ic v(vctrl)=0.9 v(x2.vc1)=0.9

.control
tran 5p 68.20n
let vh = v(vdd)[0]
let overlap = (v(up) gt vh/2)*(v(dn) gt vh/2)
meas tran up_time_late integ v(up) from=4.20n to=18.60n > meas.log
meas tran dn_time_late integ v(dn) from=4.20n to=18.60n > meas.log
let up_ratio_late = up_time_late/(14.40e-9*vh)
let dn_ratio_late = dn_time_late/(14.40e-9*vh)
meas tran up_time_early integ v(up) from=20.20n to=34.60n > meas.log
meas tran dn_time_early integ v(dn) from=20.20n to=34.60n > meas.log
let up_ratio_early = up_time_early/(14.40e-9*vh)
let dn_ratio_early = dn_time_early/(14.40e-9*vh)
meas tran up_time_quiet integ v(up) from=36.20n to=50.60n > meas.log
meas tran dn_time_quiet integ v(dn) from=36.20n to=50.60n > meas.log
let up_ratio_quiet = up_time_quiet/(14.40e-9*vh)
let dn_ratio_quiet = dn_time_quiet/(14.40e-9*vh)
meas tran up_time_mixed integ v(up) from=52.20n to=66.60n > meas.log
meas tran dn_time_mixed integ v(dn) from=52.20n to=66.60n > meas.log
let up_ratio_mixed = up_time_mixed/(14.40e-9*vh)
let dn_ratio_mixed = dn_time_mixed/(14.40e-9*vh)
meas tran up_min_late min v(up) from=4.20n to=18.60n > meas.log
meas tran dn_min_early min v(dn) from=20.20n to=34.60n > meas.log
meas tran up_max_quiet max v(up) from=36.20n to=50.60n > meas.log
meas tran dn_max_quiet max v(dn) from=36.20n to=50.60n > meas.log
meas tran idd avg i(Vdd) from=2.60n to=68.20n > meas.log
meas tran both_time integ overlap from=2.60n to=68.20n > meas.log
meas tran t_dn when v(dn)=0.9 rise=1 > meas.log
meas tran t_upf when v(up)=0.9 fall=1 from=10n > meas.log
meas tran t_ck4 when v(ck4)=0.9 rise=12 > meas.log
let ck_to_dn_ps = 1e12*(t_dn - t_ck4)
let ck_to_up_fall_ps = 1e12*(t_upf - t_ck4)
let up_late = (up_ratio_late gt 0.9)*(dn_ratio_late lt 0.02)
let dn_early = (dn_ratio_early gt 0.9)*(up_ratio_early lt 0.02)
let quiet_no_transition = (up_max_quiet lt 0.45)*(dn_max_quiet lt 0.45)
let up_min_late_v = up_min_late
let both_high_ps = both_time*1e12
let idd_ua = -idd*1e6
print up_late
print dn_early
print quiet_no_transition
print up_ratio_late
print dn_ratio_late
print dn_ratio_early
print up_ratio_early
print up_ratio_quiet
print dn_ratio_quiet
print up_ratio_mixed
print dn_ratio_mixed
print up_min_late_v
print both_high_ps
print ck_to_dn_ps
print ck_to_up_fall_ps
print idd_ua
.endc
.end
