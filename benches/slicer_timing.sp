* slicer clock to q, supply current and threshold ratio
.param vcm=1.3 tstep=1.6n t0=1.6n
.param amp=10m rlo=0 rhi=0 thcm=0 thd=0 rsrc=50

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock, 625 MHz with 60 ps edges through 50 ohm
Vclk clksrc 0 PULSE(0 {vdd} {t0-30p} 60p 60p 740p {tstep})
Rclk clksrc clk 50

* alternating +-amp flips the decision every cycle, the ramp finds the threshold
Vsqp sqp 0 PULSE({vcm-amp/2} {vcm+amp/2} {t0+tstep/2} 50p 50p {tstep-50p} {2*tstep})
Vsqn sqn 0 PULSE({vcm+amp/2} {vcm-amp/2} {t0+tstep/2} 50p 50p {tstep-50p} {2*tstep})
Vrampp inpsrc sqp PWL(0 {rlo/2} {t0} {rlo/2} {t0+80*tstep} {rhi/2})
Vrampn innsrc sqn PWL(0 {-rlo/2} {t0} {-rlo/2} {t0+80*tstep} {-rhi/2})
Rinp inpsrc inp {rsrc}
Rinn innsrc inn {rsrc}

Vthp thp 0 {thcm+thd/2}
Vthn thn 0 {thcm-thd/2}

Xdut inp inn thp thn clk q qb vdd vss slicer

* next stage (summer tap pair, bbpd and deser) estimated as 20 fF each
Cq q 0 20f
Cqb qb 0 20f

.control
* 10 mV, q rises on edge 6 and falls on edge 7
tran 2p 14n
let vhalf = v(vdd)[0]/2
meas tran tr trig v(clk) val=$&vhalf rise=6 targ v(q) val=$&vhalf rise=1 td=9n > /dev/null
meas tran tf trig v(clk) val=$&vhalf rise=7 targ v(q) val=$&vhalf fall=1 td=11n > /dev/null
meas tran iavg avg i(vdd) from=6.4n to=12.8n > /dev/null
let tcq_ps = 1e12*(tr + tf + abs(tr - tf))/2
let idd_ua = -1e6*iavg
print tcq_ps
print idd_ua

* 200 mV
alterparam amp=200m
reset
tran 2p 14n
let vhalf = v(vdd)[0]/2
meas tran tr trig v(clk) val=$&vhalf rise=6 targ v(q) val=$&vhalf rise=1 td=9n > /dev/null
meas tran tf trig v(clk) val=$&vhalf rise=7 targ v(q) val=$&vhalf fall=1 td=11n > /dev/null
let tcq_large_ps = 1e12*(tr + tf + abs(tr - tf))/2
print tcq_large_ps

* kickback seen through 1 kohm, about the summer's output resistance
alterparam amp=10m
alterparam rsrc=1k
reset
tran 2p 14n
let kick = 1e3*abs(v(inp) - v(inn) - v(inpsrc) + v(innsrc))
meas tran kmax max kick from=9.5n to=10.4n > /dev/null
let kickback_mv = kmax
print kickback_mv

* threshold 100 mV at 1.3 V, input ramp 20 to 80 mV over 80 cycles
alterparam amp=0
alterparam rsrc=50
alterparam rlo=20m
alterparam rhi=80m
alterparam thcm=1.3
alterparam thd=100m
reset
tran 2p 133n
let vhalf = v(vdd)[0]/2
meas tran tswitch when v(q)=$&vhalf rise=1 from=3n > /dev/null
let edge = floor((tswitch - 1.6n)/1.6n)
let thr_offset_mv = 20 + 0.75*edge - 0.375
let thr_ratio = thr_offset_mv/100
print thr_offset_mv
print thr_ratio
.endc
.end
