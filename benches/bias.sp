Grulock bias reference bench

* supply ramps 0 to vdd in 1 us to check start-up
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0

Xbias ib_ctle ib_sum0 ib_sum1 ib_thr ib_dbuf ib_cp ib_vco ib_reg vdd vss bias

* each output into a diode-connected nfet as in its block, through a zero-volt meter
Vm1 ib_ctle l1 0
Vm2 ib_sum0 l2 0
Vm3 ib_sum1 l3 0
Vm4 ib_thr l4 0
Vm5 ib_dbuf l5 0
Vm6 ib_cp l6 0
Vm7 ib_vco l7 0
Vm8 ib_reg l8 0
XL1 l1 l1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 l2 l2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3 l3 l3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4 l4 l4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5 l5 l5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL6 l6 l6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL7 l7 l7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8 l8 l8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
tran 10n 3u
let i1 = i(Vm1)*1e6
let i2 = i(Vm2)*1e6
let i3 = i(Vm3)*1e6
let i4 = i(Vm4)*1e6
let i5 = i(Vm5)*1e6
let i6 = i(Vm6)*1e6
let i7 = i(Vm7)*1e6
let i8 = i(Vm8)*1e6
let itot = -i(Vdd)*1e6
meas tran ib_ctle_ua find i1 at=2u
meas tran ib_sum0_ua find i2 at=2u
meas tran ib_sum1_ua find i3 at=2u
meas tran ib_thr_ua find i4 at=2u
meas tran ib_dbuf_ua find i5 at=2u
meas tran ib_cp_ua find i6 at=2u
meas tran ib_vco_ua find i7 at=2u
meas tran ib_reg_ua find i8 at=2u
meas tran idd_ua find itot at=2.9u
meas tran vout_v find v(l1) at=2u
let imax = max(max(max(ib_ctle_ua, ib_sum0_ua), max(ib_sum1_ua, ib_thr_ua)), max(max(ib_dbuf_ua, ib_cp_ua), max(ib_vco_ua, ib_reg_ua)))
let imin = min(min(min(ib_ctle_ua, ib_sum0_ua), min(ib_sum1_ua, ib_thr_ua)), min(min(ib_dbuf_ua, ib_cp_ua), min(ib_vco_ua, ib_reg_ua)))
let spread_pct = 100*(imax-imin)/ib_ctle_ua
print spread_pct
.endc
.end
