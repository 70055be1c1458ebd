* ring_reg: rail level, line and band steps under the real ring, dropout margin at 105 C and 1.71 V
* The dropout margin is how far vdd can fall below 1.71 V, at 105 C with band 7 and 1.35 V on
* vctrl, before vring falls 1% below its level at 1.71 V.
Vdd vdd0 0 {vdd}
Vss vss 0 0

* 5% supply steps with 10 ns edges, up from nominal, back, then down
Vstep vdd vdd0 dc 0 PWL(0 0 1.05u 0 1.06u {0.05*vdd} 1.25u {0.05*vdd} 1.26u 0 1.45u 0 1.46u {-0.05*vdd})

* reference, the other outputs into diode loads as in the bias bench
Xbias ib_ctle ib_sum0 ib_sum1 ib_thr ib_dbuf ib_cp ib_vco ib_reg vdd vss bias
XLib_ctle ib_ctle ib_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLib_sum0 ib_sum0 ib_sum0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLib_sum1 ib_sum1 ib_sum1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLib_thr ib_thr ib_thr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLib_dbuf ib_dbuf ib_dbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLib_cp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop filter node
Vctrl vctrl 0 0.9

* band code from the logic's flops, 100 ps edges behind 1 kohm
* band 3 to 100 ns, band 0 to 350 ns, band 7 to 600 ns, band 0 to 850 ns, then band 3
Vb0 b0s 0 dc {vdd} PWL(0 {vdd} 100n {vdd} 100.1n 0 350n 0 350.1n {vdd} 600n {vdd} 600.1n 0 850n 0 850.1n {vdd})
Vb1 b1s 0 dc {vdd} PWL(0 {vdd} 100n {vdd} 100.1n 0 350n 0 350.1n {vdd} 600n {vdd} 600.1n 0 850n 0 850.1n {vdd})
Vb2 b2s 0 dc 0 PWL(0 0 350n 0 350.1n {vdd} 600n {vdd} 600.1n 0)
Rb0 b0s band0 1k
Rb1 b1s band1 1k
Rb2 b2s band2 1k
Cw_band0 band0 vss 5f
Cw_band1 band1 vss 5f
Cw_band2 band2 vss 5f

Xreg ib_reg vring vdd vss ring_reg
Xvco vctrl band0 band1 band2 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ib_vco vring vdd vss vco

* lane clock loads, wires and the consumers' gate charge
Cw_ck0 ck0 vss 15f
Cg_ck0 ck0 vss 103.5f  $ slicers D0 and ER, bbpd, deser
Cw_ck1 ck1 vss 10f
Cg_ck1 ck1 vss 5.5f  $ dqfd
Cw_ck2 ck2 vss 10f
Cg_ck2 ck2 vss 46.5f  $ slicer E0, dqfd
Cw_ck3 ck3 vss 10f
Cg_ck3 ck3 vss 2.5f  $ dqfd
Cw_ck4 ck4 vss 15f
Cg_ck4 ck4 vss 97f  $ slicer D1, bbpd, dqfd, deser, dummy slicer and trim
Cw_ck5 ck5 vss 5f
Cw_ck6 ck6 vss 10f
Cg_ck6 ck6 vss 44f  $ slicer E1
Cw_ck7 ck7 vss 5f

* ring kick and reference start-up, as in the vco bench
.ic v(xvco.a1)=0.95 v(xvco.b1)=1.45 v(xbias.kick)=0
.nodeset v(xbias.kick)=0
.save v(vring) v(ck0)
.options klu

.control
set wr_singlescale

* rail under the oscillating ring
tran 20p 1.65u
meas tran vring_v avg v(vring) from=60n to=100n > meas.log
set vring_v = "$&vring_v"
wrdata ring_reg_tran.txt v(vring)

* dropout, swept at DC
* The sweep must start from a fresh operating point: after the transient, ngspice's guess from
* its last point led the operating point at 1.71 V to a rail near 1 V at tt.
reset
option temp=105
alter vb0 dc=1.71
alter vb1 dc=1.71
alter vb2 dc=1.71
alter vctrl dc=1.35
dc vdd 1.71 1.3 -2m
let vring_top = v(vring)[0]
let vring_low = 0.99*vring_top
set vring_low = "$&vring_low"
meas dc vdd_drop when v(vring)=$vring_low cross=1 > meas.log
let dropout_margin_mv = 1000*(1.71 - vdd_drop)
let vring_v = $vring_v
print vring_v
print dropout_margin_mv
.endc
.end
