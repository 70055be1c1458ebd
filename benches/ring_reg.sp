* ring_reg: rail under the real ring through band and supply steps, dropout sweeps and start-up
Vdd vdd0 0 {vdd}
Vss vss 0 0

* 5% supply steps with 10 ns edges, up from nominal, back, then down
Vstep vdd vdd0 dc 0 PWL(0 0 800n 0 810n {0.05*vdd} 950n {0.05*vdd} 960n 0 1.1u 0 1.11u {-0.05*vdd})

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
* band 0 to 150 ns, band 7 to 400 ns, band 0 to 650 ns, then band 1 through the supply steps
Vb0 b0s 0 dc 0 PWL(0 0 150n 0 150.1n {vdd} 400n {vdd} 400.1n 0 650n 0 650.1n {vdd})
Vb1 b1s 0 dc 0 PWL(0 0 150n 0 150.1n {vdd} 400n {vdd} 400.1n 0)
Vb2 b2s 0 dc 0 PWL(0 0 150n 0 150.1n {vdd} 400n {vdd} 400.1n 0)
Rb0 b0s band0 1k
Rb1 b1s band1 1k
Rb2 b2s band2 1k
Cw_band0 band0 vss 5f
Cw_band1 band1 vss 5f
Cw_band2 band2 vss 5f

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

* ring kick and reference start-up, as in the vco bench
.ic v(xvco.a1)=0.95 v(xvco.b1)=1.45 v(xbias.kick)=0
.nodeset v(xbias.kick)=0
.save v(vring) v(ck0) v(vdd) v(xreg.vref)
.options klu

.control
set wr_singlescale

* rail under the oscillating ring
* No figure reads the clock. A 50 ps step read every rail figure within 1 uV of a 20 ps one at tt in
* 0.6 of the time.
tran 50p 1.25u
meas tran vring_v avg v(vring) from=100n to=150n
wrdata ring_reg_tran.txt v(vring)
print vring_v

* dropout sweeps
* Each sweep starts from a fresh operating point: after the transient, ngspice's guess from its
* last point led the operating point at 1.71 V to a rail near 1 V at tt. Band 7 on the high clamp
* draws the ring's most current. The band holding 625 MHz on 0.9 V moves with corner and
* temperature, and the rail sits highest on the lightest load, so band 1 stands for them. Every
* point takes gmin stepping at the ring's balanced point, about a second each, so the steps are
* 30 mV. At tt and -40 C band 7 holds its rail down to about 1.45 V.
foreach celsius -40 105
  foreach case 7 1
    reset
    option temp=$celsius
    alter vb0 dc=1.71
    if $case = 7
      alter vb1 dc=1.71
      alter vb2 dc=1.71
      alter vctrl dc=1.35
    end
    dc vdd 1.89 1.32 -30m
    wrdata ring_reg_dc_b{$case}_t{$celsius}.txt v(vring)
  end
end

* start-up from a 1 us supply ramp at both temperature ends
* The run stops 500 ns after the ramp, in band 1 on 0.9 V, and the post compares the rail there with
* the sweep's.
foreach celsius -40 105
  reset
  option temp=$celsius
  let ramp_from = -1*@vdd[dc]
  set ramp_from = "$&ramp_from"
  alter @vstep[pwl] = [ 0 $ramp_from 1e-6 0 ]
  tran 100p 1.5u
  wrdata ring_reg_start_t{$celsius}.txt v(vring) v(vdd) v(xreg.vref)
end
.endc
.end
