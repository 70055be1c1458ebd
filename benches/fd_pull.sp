* dqfd pull against a data rate error, PRBS7
.param err=0.05 fbit={1.25e9*(1+err)}

Vdd vdd 0 {vdd}
Vss vss 0 0

* ck1..ck4 at 625 MHz
Vc1 c1 0 PULSE(0 {vdd} 170p 60p 60p 740p 1.6n)
Vc2 c2 0 PULSE(0 {vdd} 370p 60p 60p 740p 1.6n)
Vc3 c3 0 PULSE(0 {vdd} 570p 60p 60p 740p 1.6n)
Vc4 c4 0 PULSE(0 {vdd} 770p 60p 60p 740p 1.6n)
Rc1 c1 ck1 50
Rc2 c2 ck2 50
Rc3 c3 ck3 50
Rc4 c4 ck4 50

* PRBS7 (x^7 + x^6 + 1) at fbit from a digital LFSR in the bench
Vcn cntl 0 0
Abit cntl bclk bitosc
.model bitosc d_osc(cntl_array=[-1 1] freq_array=[{fbit} {fbit}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
A1 fb bclk null null q1 q1n seed
A2 q1 bclk null null q2 q2n stage
A3 q2 bclk null null q3 q3n stage
A4 q3 bclk null null q4 q4n stage
A5 q4 bclk null null q5 q5n stage
A6 q5 bclk null null q6 q6n stage
A7 q6 bclk null null q7 q7n stage
A8 [q6 q7] fb tap
.model seed d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=1 rise_delay=1e-12 fall_delay=1e-12)
.model stage d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model tap d_xor(rise_delay=1e-12 fall_delay=1e-12)

* CTLE-side data, +-100 mV differential around 1.3 V, 60 ps edges, 50 ohm a side, through dbuf
A9 [q7] [pat] toline
.model toline dac_bridge(out_low=-0.05 out_high=0.05 out_undef=0 t_rise=60e-12 t_fall=60e-12)
Vcm cm 0 1.3
Ep sp cm pat 0 1
En sn cm pat 0 -1
Rsp sp inp 50
Rsn sn inn 50
Iib vdd ib 20u
Xbuf inp inn din dinb ib vdd vss dbuf
* doutb is open in the lane
Cdinb dinb 0 5f

Xdut din ck1 ck2 ck3 ck4 fup fdn vdd vss dqfd

* pump FD leg and deserialiser inputs, estimated
Cup fup 0 20f
Cdn fdn 0 20f

* counting needs no tight timing; KLU took 9% off a run at tt
.options reltol=3e-3 klu
* the error as a vector for the run's length
.csparam rate_error={err}

.control
* Each event holds its output high for one 1.6 ns clock period, so the pulse area counts them.
* The first 6 ns are skipped for the start-up state. Two PRBS7 periods took 1 to 1.5 minutes a run
* under CI's load (fresh clone, 2026-12-21); 1250 bits would take five times that. Each error is
* its own run (the rows' at = {err = ...}), so the four run side by side.
let nbits = 254
let tstop = 6e-9 + nbits/(1.25e9*(1 + rate_error))
tran 50p $&tstop 6n
meas tran area_up integ v(fup) > /dev/null
meas tran area_dn integ v(fdn) > /dev/null
let net_up_per_kbit = 1000*(area_up - area_dn)/(vecmax(v(vdd))*1.6e-9)/nbits
print net_up_per_kbit
.endc
.end
