* deser bench: word order, FD flags, word clocks, rank A hold and supply current
.param tdel=150p mode=0 tcomp=0

Vdd vdd 0 {vdd}
Vbench vdb 0 {vdd}

* ring buffer stand-ins, 60 ps source edges through bench inverters
Vck0 ck0s 0 PULSE({vdd} 0 0.955n 60p 60p 740p 1.6n)
Vck4 ck4s 0 PULSE({vdd} 0 1.755n 60p 60p 740p 1.6n)

* slicer outputs, new decision tdel after each clock
Vd0 d0s 0 PWL(0 {vdd} 0.955n {vdd} 1.015n 0 2.555n 0 2.615n {vdd} 4.155n {vdd} 4.215n 0 5.755n 0
+5.815n {vdd} 7.355n {vdd} 7.415n 0 8.955n 0 9.015n {vdd} 12.155n {vdd} 12.215n 0 20.155n 0 20.215n
+{vdd} 21.755n {vdd} 21.815n 0 23.355n 0 23.415n {vdd} 29.755n {vdd} 29.815n 0 34.555n 0 34.615n
+{vdd} 39.355n {vdd} 39.415n 0 40.955n 0 41.015n {vdd} 44.155n {vdd} 44.215n 0 45.755n 0 45.815n
+{vdd} 48.955n {vdd} 49.015n 0) td={tdel-tcomp}
Vd1 d1s 0 PWL(0 {vdd} 1.755n {vdd} 1.815n 0 4.955n 0 5.015n {vdd} 8.155n {vdd} 8.215n 0 11.355n 0
+11.415n {vdd} 14.555n {vdd} 14.615n 0 16.155n 0 16.215n {vdd} 17.755n {vdd} 17.815n 0 19.355n 0
+19.415n {vdd} 20.955n {vdd} 21.015n 0 22.555n 0 22.615n {vdd} 24.155n {vdd} 24.215n 0 35.355n 0
+35.415n {vdd} 44.955n {vdd} 45.015n 0 46.555n 0 46.615n {vdd}) td={tdel-tcomp}
Verp erp 0 PWL(0 {vdd} 0.955n {vdd} 1.015n 0 5.755n 0 5.815n {vdd} 7.355n {vdd} 7.415n 0 10.555n 0
+10.615n {vdd} 13.755n {vdd} 13.815n 0 15.355n 0 15.415n {vdd} 18.555n {vdd} 18.615n 0 20.155n 0
+20.215n {vdd} 23.355n {vdd} 23.415n 0 24.955n 0 25.015n {vdd} 26.555n {vdd} 26.615n 0 29.755n 0
+29.815n {vdd} 31.355n {vdd} 31.415n 0 40.955n 0 41.015n {vdd} 44.155n {vdd} 44.215n 0 45.755n 0
+45.815n {vdd} 48.955n {vdd} 49.015n 0) td={tdel-tcomp}
* hold sweep on the error input, its flop is the twin of the D0 register
Verh erh 0 PWL(0 {vdd} 4.185n {vdd} 4.245n 0 5.78n 0 5.84n {vdd} 7.375n {vdd} 7.435n 0 8.97n 0 9.03n
+{vdd} 10.565n {vdd} 10.625n 0 12.16n 0 12.22n {vdd} 13.755n {vdd} 13.815n 0 15.35n 0 15.41n {vdd}
+16.945n {vdd} 17.005n 0 18.54n 0 18.6n {vdd} 20.135n {vdd} 20.195n 0 21.73n 0 21.79n {vdd} 23.325n
+{vdd} 23.385n 0 24.92n 0 24.98n {vdd} 26.515n {vdd} 26.575n 0)
Ber ers 0 v = {mode} > 0.5 ? v(erh) : v(erp)

* FD pulses, asynchronous to the word
Vfup fups 0 PWL(0 {vdd} 12.27n {vdd} 12.33n 0 13.87n 0 13.93n {vdd} 24.07n {vdd} 24.13n 0 25.67n 0
+25.73n {vdd} 36.87n {vdd} 36.93n 0 38.47n 0 38.53n {vdd} 39.67n {vdd} 39.73n 0 41.27n 0 41.33n
+{vdd})
Vfdn fdns 0 PWL(0 {vdd} 18.67n {vdd} 18.73n 0 20.27n 0 20.33n {vdd} 26.47n {vdd} 26.53n 0 28.07n 0
+28.13n {vdd})

* bench inverters
XPck0 ck0 ck0s vdb vdb sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNck0 ck0 ck0s 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPck4 ck4 ck4s vdb vdb sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNck4 ck4 ck4s 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPd0 d0 d0s vdb vdb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNd0 d0 d0s 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPd1 d1 d1s vdb vdb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNd1 d1 d1s 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPer er ers vdb vdb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNer er ers 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPfup fup fups vdb vdb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNfup fup fups 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPfdn fdn fdns vdb vdb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNfdn fdn fdns 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* other lane loads on the pins, estimated: slicers and bbpd on the clocks, taps and bbpd on data
Clck0 ck0 0 25f
Clck4 ck4 0 25f
Cld0 d0 0 15f
Cld1 d1 0 15f
Cler er 0 5f
Clfup fup 0 5f
Clfdn fdn 0 5f

Xdut d0 d1 er ck0 ck4 fup fdn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 eout2 eout3 fact_up fact_dn clk_word clk_core vdd 0 deser

* logic inputs
Cl_dout0 dout0 0 10f
Cl_dout1 dout1 0 10f
Cl_dout2 dout2 0 10f
Cl_dout3 dout3 0 10f
Cl_dout4 dout4 0 10f
Cl_dout5 dout5 0 10f
Cl_dout6 dout6 0 10f
Cl_dout7 dout7 0 10f
Cl_eout0 eout0 0 10f
Cl_eout1 eout1 0 10f
Cl_eout2 eout2 0 10f
Cl_eout3 eout3 0 10f
Cl_fact_up fact_up 0 10f
Cl_fact_dn fact_dn 0 10f
Cl_clk_word clk_word 0 10f
Cl_clk_core clk_core 0 10f

* counter start state b2 b1 b0 = 011, so the first checked word loads at edge 6
.ic v(xdut.b0_q)={vdd} v(xdut.xb0.s)=0 v(xdut.b1_q)={vdd} v(xdut.xb1.xflop.s)=0 v(xdut.b2_q)=0 v(xdut.xb2.xflop.s)={vdd}

.control
compose bits values 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0
compose errs values 1 1 1 0 1 1 0 0 1 0 0 1 0 0 1 0 1 1 0 1 1 1 1 1 1 0 0 1 0 0 1
compose fupc values 13.1n 24.9n 37.7n 40.5n
compose fdnc values 19.5n 27.3n
let dt = 10p
let tp = 1.6n

* pattern with the slicer's 150 ps clock to q
tran 10p 50.28n 0 100p
let qdd = integ(-i(vdd))
linearize v(vdd) v(ck0) v(d0) v(clk_word) v(clk_core) qdd v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(eout0) v(eout1) v(eout2) v(eout3) v(fact_up) v(fact_dn)
let hv = v(vdd)[0]/2
let t0 = -1
let i = floor((0.7n)/dt)
let iend = floor((1.4n)/dt)
while i < iend
  if v(ck0)[i] lt hv
    if v(ck0)[i+1] ge hv
      let t0 = (i + (hv - v(ck0)[i])/(v(ck0)[i+1] - v(ck0)[i]))*dt
      break
    end
  end
  let i = i + 1
end
let nwords = 0
let nbad = 0
let nfact = 0
let k = 6
while k <= 26
  let ia = floor((t0 + k*tp - 0.3n)/dt)
  let ib = floor((t0 + k*tp + 0.7n)/dt)
  if v(clk_word)[ia] gt hv
    if v(clk_word)[ib] lt hv
      let tf = -1
      let i = floor((t0 + k*tp - 0.3n)/dt)
      let iend = floor((t0 + k*tp + 0.7n)/dt)
      while i < iend
        if v(clk_word)[i] gt hv
          if v(clk_word)[i+1] le hv
            let tf = (i + (hv - v(clk_word)[i])/(v(clk_word)[i+1] - v(clk_word)[i]))*dt
            break
          end
        end
        let i = i + 1
      end
      let i1 = floor((tf + 1.0n)/dt + 0.5)
      let i2 = floor((t0 + (k+2)*tp + 0.3n)/dt + 0.5)
      let i3 = floor((t0 + (k+4)*tp)/dt + 0.5)
      let bad = 0
      let ex = bits[2*(k-6) + 0]
      let bad = bad + ((v(dout0)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout0)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout0)[i3] gt hv) ne ex)
      let ex = bits[2*(k-6) + 1]
      let bad = bad + ((v(dout1)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout1)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout1)[i3] gt hv) ne ex)
      let ex = bits[2*(k-6) + 2]
      let bad = bad + ((v(dout2)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout2)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout2)[i3] gt hv) ne ex)
      let ex = bits[2*(k-6) + 3]
      let bad = bad + ((v(dout3)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout3)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout3)[i3] gt hv) ne ex)
      let ex = bits[2*(k-6) + 4]
      let bad = bad + ((v(dout4)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout4)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout4)[i3] gt hv) ne ex)
      let ex = bits[2*(k-6) + 5]
      let bad = bad + ((v(dout5)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout5)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout5)[i3] gt hv) ne ex)
      let ex = bits[2*(k-6) + 6]
      let bad = bad + ((v(dout6)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout6)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout6)[i3] gt hv) ne ex)
      let ex = bits[2*(k-6) + 7]
      let bad = bad + ((v(dout7)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout7)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout7)[i3] gt hv) ne ex)
      let ex = errs[k-6+0]
      let bad = bad + ((v(eout0)[i1] gt hv) ne ex)
      let bad = bad + ((v(eout0)[i2] gt hv) ne ex)
      let bad = bad + ((v(eout0)[i3] gt hv) ne ex)
      let ex = errs[k-6+1]
      let bad = bad + ((v(eout1)[i1] gt hv) ne ex)
      let bad = bad + ((v(eout1)[i2] gt hv) ne ex)
      let bad = bad + ((v(eout1)[i3] gt hv) ne ex)
      let ex = errs[k-6+2]
      let bad = bad + ((v(eout2)[i1] gt hv) ne ex)
      let bad = bad + ((v(eout2)[i2] gt hv) ne ex)
      let bad = bad + ((v(eout2)[i3] gt hv) ne ex)
      let ex = errs[k-6+3]
      let bad = bad + ((v(eout3)[i1] gt hv) ne ex)
      let bad = bad + ((v(eout3)[i2] gt hv) ne ex)
      let bad = bad + ((v(eout3)[i3] gt hv) ne ex)
      let nbad = nbad + (bad gt 0)
      let nwords = nwords + 1
      let ws = t0 + (k-4)*tp - 0.4n
      let we = t0 + k*tp - 0.4n
      let ex = 0
      let j = 0
      while j < length(fupc)
        if fupc[j] ge ws
          if fupc[j] lt we
            let ex = 1
          end
        end
        let j = j + 1
      end
      let fb = 0
      let fb = fb + ((v(fact_up)[i1] gt hv) ne ex)
      let fb = fb + ((v(fact_up)[i2] gt hv) ne ex)
      let fb = fb + ((v(fact_up)[i3] gt hv) ne ex)
      let nfact = nfact + (fb gt 0)
      let ex = 0
      let j = 0
      while j < length(fdnc)
        if fdnc[j] ge ws
          if fdnc[j] lt we
            let ex = 1
          end
        end
        let j = j + 1
      end
      let fb = 0
      let fb = fb + ((v(fact_dn)[i1] gt hv) ne ex)
      let fb = fb + ((v(fact_dn)[i2] gt hv) ne ex)
      let fb = fb + ((v(fact_dn)[i3] gt hv) ne ex)
      let nfact = nfact + (fb gt 0)
    end
  end
  let k = k + 1
end
let word_errors = nbad
print word_errors
let words_checked = nwords
print words_checked
let fact_ok = (nfact eq 0)*(nwords gt 5)
print fact_ok

* word clock frequencies over four clk_word periods from 8 ns, and clk_core skew
let tw1 = -1
let i = floor((8n)/dt)
let iend = floor((15n)/dt)
while i < iend
  if v(clk_word)[i] lt hv
    if v(clk_word)[i+1] ge hv
      let tw1 = (i + (hv - v(clk_word)[i])/(v(clk_word)[i+1] - v(clk_word)[i]))*dt
      break
    end
  end
  let i = i + 1
end
let tw2 = -1
let i = floor((tw1 + 4*6.4n - 1n)/dt)
let iend = floor((tw1 + 4*6.4n + 2n)/dt)
while i < iend
  if v(clk_word)[i] lt hv
    if v(clk_word)[i+1] ge hv
      let tw2 = (i + (hv - v(clk_word)[i])/(v(clk_word)[i+1] - v(clk_word)[i]))*dt
      break
    end
  end
  let i = i + 1
end
let i1 = floor(tw1/dt) + 1
let i2 = floor(tw2/dt) + 1
let r = (v(clk_word)[i1,i2-1] lt hv) * (v(clk_word)[i1+1,i2] ge hv)
let clk_word_mhz = mean(r)*length(r)/(tw2 - tw1)/1e6
print clk_word_mhz
let tc1 = -1
let i = floor((8n)/dt)
let iend = floor((22n)/dt)
while i < iend
  if v(clk_core)[i] lt hv
    if v(clk_core)[i+1] ge hv
      let tc1 = (i + (hv - v(clk_core)[i])/(v(clk_core)[i+1] - v(clk_core)[i]))*dt
      break
    end
  end
  let i = i + 1
end
let tc2 = -1
let i = floor((tc1 + 2*12.8n - 1n)/dt)
let iend = floor((tc1 + 2*12.8n + 2n)/dt)
while i < iend
  if v(clk_core)[i] lt hv
    if v(clk_core)[i+1] ge hv
      let tc2 = (i + (hv - v(clk_core)[i])/(v(clk_core)[i+1] - v(clk_core)[i]))*dt
      break
    end
  end
  let i = i + 1
end
let i1 = floor(tc1/dt) + 1
let i2 = floor(tc2/dt) + 1
let r = (v(clk_core)[i1,i2-1] lt hv) * (v(clk_core)[i1+1,i2] ge hv)
let clk_core_mhz = mean(r)*length(r)/(tc2 - tc1)/1e6
print clk_core_mhz
let tws = -1
let i = floor((tc1 - 0.5n)/dt)
let iend = floor((tc1 + 0.5n)/dt)
while i < iend
  if v(clk_word)[i] lt hv
    if v(clk_word)[i+1] ge hv
      let tws = (i + (hv - v(clk_word)[i])/(v(clk_word)[i+1] - v(clk_word)[i]))*dt
      break
    end
  end
  let i = i + 1
end
let clk_skew_ps = (tc1 - tws)*1e12
print clk_skew_ps

* supply current over two clk_core periods
let ia = floor((t0 + 8*tp)/dt + 0.5)
let ib = floor((t0 + 24*tp)/dt + 0.5)
let idd_ma = (qdd[ib] - qdd[ia])/((ib - ia)*dt)*1e3
print idd_ma

* d0 change after ck0, at the first data change from edge 9
let kk = 9
while kk < 20
  if bits[2*kk] ne bits[2*kk-2]
    break
  end
  let kk = kk + 1
end
let tck = -1
let i = floor((t0 + kk*tp - 0.2n)/dt)
let iend = floor((t0 + kk*tp + 0.3n)/dt)
while i < iend
  if v(ck0)[i] lt hv
    if v(ck0)[i+1] ge hv
      let tck = (i + (hv - v(ck0)[i])/(v(ck0)[i+1] - v(ck0)[i]))*dt
      break
    end
  end
  let i = i + 1
end
let tdat = -1
let i = floor(tck/dt)
let iend = floor((tck + 0.6n)/dt)
while i < iend
  if (v(d0)[i] - hv)*(v(d0)[i+1] - hv) le 0
    let tdat = (i + (hv - v(d0)[i])/(v(d0)[i+1] - v(d0)[i]))*dt
    break
  end
  let i = i + 1
end
let d0_change_ps = (tdat - tck)*1e12
print d0_change_ps
set d0_change = "$&d0_change_ps"

* d0 and d1 only 80 ps after their clocks, data bits checked, er sweeps the rank A hold time
alterparam mode=1
alterparam tdel=80p
reset
tran 10p 31.08n 0 100p
linearize v(vdd) v(ck0) v(d0) v(clk_word) v(clk_core) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(eout0) v(eout1) v(eout2) v(eout3) v(fact_up) v(fact_dn) v(er) v(xdut.ar_q)
let hv = v(vdd)[0]/2
let t0 = -1
let i = floor((0.7n)/dt)
let iend = floor((1.4n)/dt)
while i < iend
  if v(ck0)[i] lt hv
    if v(ck0)[i+1] ge hv
      let t0 = (i + (hv - v(ck0)[i])/(v(ck0)[i+1] - v(ck0)[i]))*dt
      break
    end
  end
  let i = i + 1
end
let nwords = 0
let nbad = 0
let nfact = 0
let k = 6
while k <= 14
  let ia = floor((t0 + k*tp - 0.3n)/dt)
  let ib = floor((t0 + k*tp + 0.7n)/dt)
  if v(clk_word)[ia] gt hv
    if v(clk_word)[ib] lt hv
      let tf = -1
      let i = floor((t0 + k*tp - 0.3n)/dt)
      let iend = floor((t0 + k*tp + 0.7n)/dt)
      while i < iend
        if v(clk_word)[i] gt hv
          if v(clk_word)[i+1] le hv
            let tf = (i + (hv - v(clk_word)[i])/(v(clk_word)[i+1] - v(clk_word)[i]))*dt
            break
          end
        end
        let i = i + 1
      end
      let i1 = floor((tf + 1.0n)/dt + 0.5)
      let i2 = floor((t0 + (k+2)*tp + 0.3n)/dt + 0.5)
      let i3 = floor((t0 + (k+4)*tp)/dt + 0.5)
      let bad = 0
      let ex = bits[2*(k-6) + 0]
      let bad = bad + ((v(dout0)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout0)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout0)[i3] gt hv) ne ex)
      let ex = bits[2*(k-6) + 1]
      let bad = bad + ((v(dout1)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout1)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout1)[i3] gt hv) ne ex)
      let ex = bits[2*(k-6) + 2]
      let bad = bad + ((v(dout2)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout2)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout2)[i3] gt hv) ne ex)
      let ex = bits[2*(k-6) + 3]
      let bad = bad + ((v(dout3)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout3)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout3)[i3] gt hv) ne ex)
      let ex = bits[2*(k-6) + 4]
      let bad = bad + ((v(dout4)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout4)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout4)[i3] gt hv) ne ex)
      let ex = bits[2*(k-6) + 5]
      let bad = bad + ((v(dout5)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout5)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout5)[i3] gt hv) ne ex)
      let ex = bits[2*(k-6) + 6]
      let bad = bad + ((v(dout6)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout6)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout6)[i3] gt hv) ne ex)
      let ex = bits[2*(k-6) + 7]
      let bad = bad + ((v(dout7)[i1] gt hv) ne ex)
      let bad = bad + ((v(dout7)[i2] gt hv) ne ex)
      let bad = bad + ((v(dout7)[i3] gt hv) ne ex)
      let nbad = nbad + (bad gt 0)
      let nwords = nwords + 1
    end
  end
  let k = k + 1
end
let word_errors_80ps = nbad
print word_errors_80ps
let need = 1
let failed = 0
let k = 2
while k < 17
  let tck = -1
  let i = floor((t0 + k*tp - 0.2n)/dt)
  let iend = floor((t0 + k*tp + 0.3n)/dt)
  while i < iend
    if v(ck0)[i] lt hv
      if v(ck0)[i+1] ge hv
        let tck = (i + (hv - v(ck0)[i])/(v(ck0)[i+1] - v(ck0)[i]))*dt
        break
      end
    end
    let i = i + 1
  end
  let tdat = -1
  let i = floor((tck - 0.3n)/dt)
  let iend = floor((tck + 0.3n)/dt)
  while i < iend
    if (v(er)[i] - hv)*(v(er)[i+1] - hv) le 0
      let tdat = (i + (hv - v(er)[i])/(v(er)[i+1] - v(er)[i]))*dt
      break
    end
    let i = i + 1
  end
  let iq = floor((tck + 0.7n)/dt + 0.5)
  let good = (v(xdut.ar_q)[iq] gt hv) eq (k - 2*floor(k/2))
  if failed eq 0
    if good
      let need = tdat - tck
    else
      let failed = 1
    end
  end
  let k = k + 1
end
let hold_need_ps = need*1e12
print hold_need_ps
let hold_margin_ps = $d0_change - hold_need_ps
print hold_margin_ps
.endc

.end
