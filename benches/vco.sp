* vco: band curves over vctrl, 40 fF on every phase
.param vc=0.9 b0=0 b1=0 b2=0

Vdd vdd 0 {vdd}
Vss vss 0 0
* bias block mirror output
Iib vdd ib 20u

* loop filter node and static band code
Vctrl vctrl 0 {vc}
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}

Xvco vctrl band0 band1 band2 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ib vdd vss vco

* lane loads are 10 to 40 fF, so every phase gets the heaviest
C0 ck0 0 40f
C1 ck1 0 40f
C2 ck2 0 40f
C3 ck3 0 40f
C4 ck4 0 40f
C5 ck5 0 40f
C6 ck6 0 40f
C7 ck7 0 40f

* kick the first stage so the ring leaves its balanced point
.ic v(xvco.a1)={vdd} v(xvco.b1)={vdd-0.5}
.save v(ck0) v(ck4) i(vdd)

.control
set wr_singlescale
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam b0=$b0
      alterparam b1=$b1
      alterparam b2=$b2
      reset
      let band = 4*$b2 + 2*$b1 + $b0
      set bs = "$&band"
      foreach mv 450 600 750 900 1050 1200 1350
        let vcv = $mv/1000
        alter vctrl dc = $&vcv
        * 4 ns start-up, then at least 10 periods at 85% of the expected tt rate
        let fguess = 0.85e6*(425 + 30*$bs)*(1 + 0.5*(vcv - 0.45))
        let tstop = 4e-9 + 10.5/fguess
        tran 20p $&tstop
        wrdata vco_b{$bs}_v{$mv}.txt v(ck0) v(ck4)
        if $bs = 0 & $mv = 450
          meas tran t_first when v(ck0)=0.9 td=4n rise=1 > meas.log
          meas tran t_last when v(ck0)=0.9 td=4n rise=9 > meas.log
          let f_lo = 8/(t_last - t_first)/1e6
          set f_lo = "$&f_lo"
        end
        if $bs = 7 & $mv = 1350
          meas tran t_first when v(ck0)=0.9 td=4n rise=1 > meas.log
          meas tran t_last when v(ck0)=0.9 td=4n rise=9 > meas.log
          let f_hi = 8/(t_last - t_first)/1e6
          set f_hi = "$&f_hi"
          meas tran i_avg avg i(vdd) from=4n to=$&tstop > meas.log
          let idd = -i_avg*1000
          set idd = "$&idd"
        end
      end
    end
  end
end
* plots change with every run, so the figures ride in shell variables
let f_b0_lo_mhz = $f_lo
let f_b7_hi_mhz = $f_hi
let idd_ma = $idd
print f_b0_lo_mhz
print f_b7_hi_mhz
print idd_ma
.endc
.end
