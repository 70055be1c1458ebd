* vco: band curves over vctrl, fed by the bias block, with the lane's clock loads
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

* loop filter node and static band code
Vctrl vctrl 0 0.9
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0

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
.save v(ck0) v(ck4) i(vdd)
.options klu

.control
set wr_singlescale
* band code high level
let vhigh = @vdd[dc]
set vhigh = "$&vhigh"

* From the kick the third period still runs about 0.35% long, and at ss and -40 C the low control
* voltage runs up to 0.1% fast for some 20 periods while the reference settles. We read one period
* from the fourth rising edge, 0.09% long against the settled one at tt. With the earlier kick above
* the rail and against the mean over the last 70% of 4 ns plus 10.5 periods, at tt, ss and ff at
* -40 and 105 C, every band point came within 0.11%, every printed frequency within 0.08% and the
* supply current within 0.5%, in 0.4 of the run time.
* A run stops one period and 0.2 ns after the fifth rising edge of a slower run: band 0 at 0.45 V
* after a run sized for 340 MHz (the drawn ring at ss and -40 C runs at 383 MHz), band 0 at a higher control voltage
* after the voltage below, and every other band after the band below. The spare period is for the
* drawn ring, which at a high control voltage can miss its first edge after the kick. Plots change
* with every run, so times ride in shell variables.
set tzero = 14.66e-9
set pzero = 2.94e-9

* the rows need each band's ends, and the middle gives the holding band
foreach mv 450 900 1350
  let vcv = $mv/1000
  alter vctrl dc = $&vcv
  set tlast = $tzero
  set plast = $pzero
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        alter vb0 dc = $b0*$vhigh
        alter vb1 dc = $b1*$vhigh
        alter vb2 dc = $b2*$vhigh
        let band = 4*$b2 + 2*$b1 + $b0
        set bs = "$&band"
        let tstop = $tlast + $plast + 0.2e-9
        tran 20p $&tstop
        wrdata vco_b{$bs}_v{$mv}.txt v(ck0) v(ck4)
        meas tran e_first when v(ck0)=0.9 rise=4 > meas.log
        meas tran e_last when v(ck0)=0.9 rise=5 > meas.log
        let period = e_last - e_first
        set tlast = "$&e_last"
        set plast = "$&period"
        if $bs = 0
          set tzero = "$&e_last"
          set pzero = "$&period"
        end
        if $bs = 0 & $mv = 450
          let f_lo = 1/period/1e6
          set f_lo = "$&f_lo"
        end
        if $bs = 7 & $mv = 1350
          let f_hi = 1/period/1e6
          set f_hi = "$&f_hi"
          meas tran i_avg avg i(vdd) from=$&e_first to=$&e_last > meas.log
          let idd = -i_avg*1000
          set idd = "$&idd"
        end
      end
    end
  end
end
let f_b0_lo_mhz = $f_lo
let f_b7_hi_mhz = $f_hi
let idd_ma = $idd
print f_b0_lo_mhz
print f_b7_hi_mhz
print idd_ma
.endc
.end
