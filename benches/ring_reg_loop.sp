* ring_reg_loop: the rail's loop gain under the real ring, broken between fb and fbg with Tian's probe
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

* loop filter node and band code, band 0 below the low clamp first
* The charge pump clamps Vctrl between 0.347 V (ss) and 1.503 V (ff) over the corners, so 0.30 and
* 1.55 V put the ring's lightest and heaviest loads outside the range it can reach.
Vctrl vctrl 0 0.30
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0

* Tian's probe, the voltage in series from fb to fbg and the current into fb
* Each injection runs alone: Vprobe's current is the current into the error pair's gate, and the
* loop gain comes from both runs.
Vprobe fb fbg dc 0 ac 1
Iprobe 0 fb dc 0 ac 0

* ring rail, its load current read through Vload
Xreg ib_reg vreg fb fbg vdd vss ring_reg
Vload vreg vring 0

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

* operating point guesses, as in the vco bench
.nodeset v(vring)=1.45 v(xbias.kick)=0
.options klu

.control
set wr_singlescale
let vhigh = @vdd[dc]
set vhigh = "$&vhigh"

foreach band 0 7
  if $band = 7
    alter vctrl dc = 1.55
    alter vb0 dc = $vhigh
    alter vb1 dc = $vhigh
    alter vb2 dc = $vhigh
  end

  * rail current at the balanced point
  * The AC runs linearise the ring at its balanced operating point, where it does not oscillate,
  * while the regulator sees the oscillating ring's mean current. The current printed here is to be
  * set against a transient's mean.
  op
  let ring_current = i(vload)*1000
  if $band = 0
    set current_band0 = "$&ring_current"
  else
    set current_band7 = "$&ring_current"
  end

  * voltage injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1k 10g
  wrdata ring_reg_loop_b{$band}_v.txt v(fb) v(fbg)

  * current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1k 10g
  wrdata ring_reg_loop_b{$band}_i.txt i(vprobe)
end
let ring_current_band0_ma = $current_band0
let ring_current_band7_ma = $current_band7
print ring_current_band0_ma
print ring_current_band7_ma
.endc
.end
