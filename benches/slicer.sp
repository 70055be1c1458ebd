* slicer offset, slow ramp through the threshold
.param vcm=1.3 tstep=1.6n t0=1.6n

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock, 625 MHz with 60 ps edges through 50 ohm
Vclk clksrc 0 PULSE(0 {vdd} {t0-30p} 60p 60p 740p {tstep})
Rclk clksrc clk 50

* input ramp -40 mV to +40 mV over 100 cycles from the first clock edge
Vinp inpsrc 0 PWL(0 {vcm-20m} {t0} {vcm-20m} {t0+100*tstep} {vcm+20m})
Vinn innsrc 0 PWL(0 {vcm+20m} {t0} {vcm+20m} {t0+100*tstep} {vcm-20m})
Rinp inpsrc inp 50
Rinn innsrc inn 50

Xdut inp inn vss vss clk q qb vdd vss slicer

* next stage (summer tap pair, bbpd and deser) estimated as 20 fF each
Cq q 0 20f
Cqb qb 0 20f

.control
* A 10 ps step holds every offset within 0.03 mV of a 2 ps step (30 mismatch samples at tt, sigma
* 4.55 mV) in a third of the time. At 15, 20, 30 and 50 ps one sample moved by a whole 0.8 mV
* ramp step.
tran 10p 164n
set wr_singlescale
wrdata slicer_tran.txt v(inp)-v(inn) v(clk) v(q)
.endc
.end
