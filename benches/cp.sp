* cp bench: pump currents over Vctrl, preset level, window thresholds, supply current

.param vh = {vdd}

* supplies; the instance measured for idd has its own
Vdd1 vdd1 0 {vdd}
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Iib1 vbias ib1 20u
Iib2 vbias ib2 20u
Iib3 vbias ib3 20u
Iib4 vbias ib4 20u
Iib5 vbias ib5 20u

* pump inputs, 60 ps edges through 100 ohm: up, dn, fup, fdn in turn, then a 1.25 Gb/s up/dn pattern
Vup upi 0 pwl(0 0 20n 0 20.06n {vh} 40n {vh} 40.06n 0
+ 140n 0 140.06n {vh} 140.8n {vh} 140.86n 0 142.4n 0 142.46n {vh} 143.2n {vh} 143.26n 0)
Vdn dni 0 pwl(0 0 50n 0 50.06n {vh} 70n {vh} 70.06n 0
+ 141.6n 0 141.66n {vh} 142.4n {vh} 142.46n 0 144n 0 144.06n {vh} 144.8n {vh} 144.86n 0)
Vfup fupi 0 pwl(0 0 80n 0 80.06n {vh} 100n {vh} 100.06n 0)
Vfdn fdni 0 pwl(0 0 110n 0 110.06n {vh} 130n {vh} 130.06n 0)
Rup upi up 100
Rdn dni dn 100
Rfup fupi fup 100
Rfdn fdni fdn 100
Vfden fd_en 0 {vh}
Vlow low 0 0

* Vctrl held at 0.9, 0.45 and 1.35 V; the pump current flows into these sources
V09 vc09 0 0.9
V045 vc045 0 0.45
V135 vc135 0 1.35
X1 up dn fup fdn fd_en low low vc09 hi1 lo1 ib1 vdd1 0 cp
X2 up dn fup fdn fd_en low low vc045 hi2 lo2 ib2 vdd 0 cp
X3 up dn fup fdn fd_en low low vc135 hi3 lo3 ib3 vdd 0 cp

* window sweep: narrow window for the first two ramps, wide for the last two; the
* pump is idle, so vc1 follows Vctrl through R and is read at each trip
Vsw vsw 0 pwl(0 0.6 1.5u 0.6 4u 1.2 6.5u 0.6 6.6u 0.3 9.6u 1.5 12.6u 0.3)
Vnar nari 0 pwl(0 {vh} 6.52u {vh} 6.58u 0)
Rnar nari nar 100
Rsw vsw vcs 1
X4 low low low low low preset nar vcs hi4 lo4 ib4 vdd 0 cp
* synchroniser inputs in the logic, estimated
Chi4 hi4 0 5f
Clo4 lo4 0 5f
Vpre preset 0 0

* clamps: from 1.35 V, FD up held for 0.3 us, then FD down for 0.75 us; Vctrl is free and
* carries 50 fF for the VCO input (the vco cell's tuning gate is about that)
Vfupc fupci 0 pwl(0 0 0.2u 0 0.20006u {vh} 0.5u {vh} 0.50006u 0)
Vfdnc fdnci 0 pwl(0 0 0.55u 0 0.55006u {vh} 1.3u {vh} 1.30006u 0)
Rfupc fupci fupc 100
Rfdnc fdnci fdnc 100
X5 low low fupc fdnc fd_en low low vcc hi5 lo5 ib5 vdd 0 cp
Cvco vcc 0 50f
.ic v(vcc)=1.35 v(x5.vc1)=1.35

.control
* pump currents in the first 146 ns, clamps up to 1.3 us, window ramps after 1.5 us
tran 50p 12.6u 0 20n
meas tran narrow_hi_v find v(x4.vc1) when v(hi4)=0.9 rise=1 > meas.log
meas tran narrow_lo_v find v(x4.vc1) when v(lo4)=0.9 rise=1 > meas.log
meas tran wide_hi_v find v(x4.vc1) when v(hi4)=0.9 rise=2 > meas.log
meas tran wide_lo_v find v(x4.vc1) when v(lo4)=0.9 rise=2 > meas.log
meas tran wide_hi_off find v(x4.vc1) when v(hi4)=0.9 fall=2 > meas.log
meas tran wide_lo_off find v(x4.vc1) when v(lo4)=0.9 fall=3 > meas.log
meas tran clamp_hi avg v(vcc) from=0.35u to=0.5u > meas.log
meas tran clamp_hi_peak max v(vcc) from=0.2u to=0.5u > meas.log
meas tran clamp_lo avg v(vcc) from=1.2u to=1.3u > meas.log
meas tran clamp_lo_peak min v(vcc) from=0.55u to=1.3u > meas.log
let clamp_hi_v = clamp_hi
let clamp_lo_v = clamp_lo
let clamp_hi_peak_v = clamp_hi_peak
let clamp_lo_peak_v = clamp_lo_peak
let trip_spread_mv = 1000*max(wide_hi_v - wide_hi_off, wide_lo_off - wide_lo_v)
print narrow_lo_v
print narrow_hi_v
print wide_lo_v
print wide_hi_v
print trip_spread_mv
print clamp_hi_v
print clamp_lo_v
print clamp_hi_peak_v
print clamp_lo_peak_v

meas tran iup09 avg i(V09) from=30n to=40n > meas.log
meas tran idn09 avg i(V09) from=60n to=70n > meas.log
meas tran ifup09 avg i(V09) from=90n to=100n > meas.log
meas tran ifdn09 avg i(V09) from=120n to=130n > meas.log
meas tran iidle09 avg i(V09) from=10n to=20n > meas.log
meas tran iup045 avg i(V045) from=30n to=40n > meas.log
meas tran idn045 avg i(V045) from=60n to=70n > meas.log
meas tran iup135 avg i(V135) from=30n to=40n > meas.log
meas tran idn135 avg i(V135) from=60n to=70n > meas.log
meas tran idd1 avg i(Vdd1) from=0n to=146n > meas.log
let i_up_ua = iup09*1e6
let i_dn_ua = -idn09*1e6
let i_up_lo_ua = iup045*1e6
let i_dn_lo_ua = -idn045*1e6
let i_up_hi_ua = iup135*1e6
let i_dn_hi_ua = -idn135*1e6
let i_fup_ua = ifup09*1e6
let i_fdn_ua = -ifdn09*1e6
let i_idle_ua = iidle09*1e6
let mismatch_pct = 200*(i_up_ua - i_dn_ua)/(i_up_ua + i_dn_ua)
let mismatch_lo = 200*(i_up_lo_ua - i_dn_lo_ua)/(i_up_lo_ua + i_dn_lo_ua)
let mismatch_hi = 200*(i_up_hi_ua - i_dn_hi_ua)/(i_up_hi_ua + i_dn_hi_ua)
let mismatch_max_pct = max(abs(mismatch_pct), max(abs(mismatch_lo), abs(mismatch_hi)))
let fd_mismatch_pct = 200*(i_fup_ua - i_fdn_ua)/(i_fup_ua + i_fdn_ua)
let idd_ua = -idd1*1e6
print i_up_ua
print i_dn_ua
print i_up_lo_ua
print i_dn_lo_ua
print i_up_hi_ua
print i_dn_hi_ua
print i_fup_ua
print i_fdn_ua
print i_idle_ua
print mismatch_pct
print mismatch_max_pct
print fd_mismatch_pct
print idd_ua

* preset: Vctrl released, vc_preset high
alter Rsw 1e12
alter Vpre dc=1.8
op
let preset_v = v(x4.vc1)
print preset_v
.endc
.end
