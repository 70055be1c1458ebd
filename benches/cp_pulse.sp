* cp_pulse bench: Vctrl, vc1 and ring response to one 800 ps PD pulse from 0.9 V

.param vh = {vdd}
Vdd vdd 0 {vdd}
Vvco vddvco 0 {vdd}
Vbias vbias 0 {vdd}
Iib vbias ib 20u
Iibvco vbias ibvco 20u
Iibreg vbias ibreg 20u

* one up pulse at 20 ns, one dn pulse at 30 ns, then up held from 40 to 52 ns; 60 ps edges through 100 ohm
Vup upi 0 pwl(0 0 20n 0 20.06n {vh} 20.8n {vh} 20.86n 0 40n 0 40.06n {vh} 52n {vh} 52.06n 0)
Vdn dni 0 pwl(0 0 30n 0 30.06n {vh} 30.8n {vh} 30.86n 0)
Rup upi up 100
Rdn dni dn 100
Vfden fd_en 0 {vh}
Vlow low 0 0

X1 up dn low low fd_en low low vctrl hi lo ib vdd 0 cp

* the VCO's own Vctrl input as the load, band 3, 40 fF on each phase
Vb0 band0 0 {vh}
Vb1 band1 0 {vh}
Vb2 band2 0 0
Xreg ibreg vring vfb vfb vddvco 0 ring_reg
Xvco vctrl band0 band1 band2 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ibvco vring vddvco 0 vco
C0 ck0 0 40f
C1 ck1 0 40f
C2 ck2 0 40f
C3 ck3 0 40f
C4 ck4 0 40f
C5 ck5 0 40f
C6 ck6 0 40f
C7 ck7 0 40f

* settled filter; the ring is kicked off its balanced point
* the ring's first stage held apart below its rail, as in the vco bench
.ic v(vctrl)=0.9 v(x1.vc1)=0.9 v(xvco.a1)=0.95 v(xvco.b1)=1.45
.nodeset v(vring)=1.45

.control
tran 10p 54n
meas tran v0 find v(vctrl) at=19n > meas.log
meas tran c0 find v(x1.vc1) at=19n > meas.log
meas tran vpeak max v(vctrl) from=20n to=29n > meas.log
let vnear = vpeak - 1e-5
meas tran tpeak when v(vctrl)=vnear rise=1 from=20n > meas.log
meas tran vend find v(vctrl) at=29n > meas.log
meas tran c1 find v(x1.vc1) at=29n > meas.log
let target = vend + (vpeak - vend)/exp(1)
meas tran t1e when v(vctrl)=target fall=1 from=20.8n > meas.log
meas tran vmin min v(vctrl) from=30n to=39n > meas.log
meas tran c2 find v(x1.vc1) at=39n > meas.log

* ring: mean period before, phase of the edges after the single up pulse, period with up held
meas tran ta when v(ck0)=0.9 rise=1 td=8n > meas.log
meas tran tb when v(ck0)=0.9 rise=7 td=8n > meas.log
meas tran tc when v(ck0)=0.9 rise=1 td=25n > meas.log
meas tran td when v(ck0)=0.9 rise=1 td=45n > meas.log
meas tran te when v(ck0)=0.9 rise=4 td=45n > meas.log
let period = (tb - ta)/6
let edges = floor((tc - ta)/period + 0.5)
let phase_step_ps = 1e12*(ta + edges*period - tc)
let f_vco_mhz = 1e-6/period
let freq_step_pct = 100*(3*period/(te - td) - 1)

let step_mv = 1000*(vpeak - v0)
let step_tau_ps = 1e12*(t1e - tpeak)
let vc1_step_uv = 1e6*(c1 - c0)
let step_dn_mv = 1000*(vend - vmin)
let vc1_step_dn_uv = 1e6*(c1 - c2)
print step_mv
print step_tau_ps
print vc1_step_uv
print step_dn_mv
print vc1_step_dn_uv
print f_vco_mhz
print phase_step_ps
print freq_step_pct
.endc
.end
