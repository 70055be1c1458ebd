* vco_top: the drawn ring's highest band at the top of its control range, fed by the schematic
* reference and rail, with the lane's clock loads
.include circuits/bias.sp
.include circuits/ring_reg.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference, the other outputs into diode loads as in the bias bench
Xbias ib_ctle ib_sum0 ib_sum1 ib_thr ib_dbuf ib_cp ib_vco ib_reg vdd vss bias
XLib_ctle ib_ctle ib_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLib_sum0 ib_sum0 ib_sum0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLib_sum1 ib_sum1 ib_sum1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLib_thr ib_thr ib_thr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLib_dbuf ib_dbuf ib_dbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLib_cp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band 7 at the top of the control range
Vctrl vctrl 0 1.35
Vb0 band0 0 {vdd}
Vb1 band1 0 {vdd}
Vb2 band2 0 {vdd}

* ring rail
Xreg ib_reg vring vfb vfb vdd vss ring_reg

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
Cg_ck4 ck4 vss 100.2f  $ slicer D1, bbpd, dqfd, deser, dummy slicer and trim
Cw_ck5 ck5 vss 5f
Cw_ck6 ck6 vss 10f
Cg_ck6 ck6 vss 49.6f  $ slicer E1, trim
Cw_ck7 ck7 vss 5f

* The first stage is held apart (a1 low, b1 high) so the ring leaves its balanced point with ck0
* low, and below the rail (1.47 to 1.54 V at 1.71 V): a kick above vring would drive current back
* through the loads into the rail, which the regulator cannot sink. The reference's start-up node
* is held low for the operating point only: below about -10 C the start-up clamps the reference
* near 1 uA, and ngspice's operating point lands there.
.ic v(xvco.a1)=0.95 v(xvco.b1)=1.45 v(xbias.kick)=0
* At ss, -40 C with low passives, band 7 on 1.35 V found no operating point by gmin or source
* stepping, and ngspice's transient fallback then took 15 to 20 minutes; with a guess for the rail,
* dynamic gmin stepping converges at once, to the same frequency within 0.03%.
.nodeset v(vring)=1.45
.save v(ck0)
.options klu

* about nine periods at the slowest corner: the reading starts at the fourth rising edge
.control
set wr_singlescale
tran 20p 12n
wrdata vco_b7_v1350.txt v(ck0)
.endc
.end
