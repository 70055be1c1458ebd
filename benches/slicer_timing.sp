* slicer clock to q, supply current, kickback, threshold gain and aperture
.param vcm=1.3 tstep=1.6n t0=1.6n
.param amp=10m rlo=0 rhi=0 thcm=0 thd=0 rsrc=50
.param sa=0 sd=0 sdel=0 svern=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock, 625 MHz with 60 ps edges through 50 ohm
Vclk clksrc 0 PULSE(0 {vdd} {t0-30p} 60p 60p 740p {tstep})
Rclk clksrc clk 50

* alternating +-amp flips the decision every cycle, the ramp finds the threshold
Vsqp sqp 0 PULSE({vcm-amp/2} {vcm+amp/2} {t0+tstep/2} 50p 50p {tstep-50p} {2*tstep})
Vsqn sqn 0 PULSE({vcm+amp/2} {vcm-amp/2} {t0+tstep/2} 50p 50p {tstep-50p} {2*tstep})
* a step from sd-sa to sd+sa that comes svern later against the clock in every cycle
Vstepp stepp sqp PULSE({(sd-sa)/2} {(sd+sa)/2} {t0+sdel} 20p 20p 880p {tstep+svern})
Vstepn stepn sqn PULSE({(sa-sd)/2} {-(sd+sa)/2} {t0+sdel} 20p 20p 880p {tstep+svern})
Vrampp inpsrc stepp PWL(0 {rlo/2} {t0} {rlo/2} {t0+80*tstep} {rhi/2})
Vrampn innsrc stepn PWL(0 {-rlo/2} {t0} {-rlo/2} {t0+80*tstep} {-rhi/2})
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

* threshold 100 mV at 1.3 V, input ramp 70 to 130 mV over 80 cycles
alterparam amp=0
alterparam rsrc=50
alterparam rlo=70m
alterparam rhi=130m
alterparam thcm=1.3
alterparam thd=100m
reset
tran 2p 133n
let vhalf = v(vdd)[0]/2
meas tran tswitch when v(q)=$&vhalf rise=1 from=3n > /dev/null
let edge = floor((tswitch - 1.6n)/1.6n)
let thr_offset_mv = 70 + 0.75*edge - 0.375
let thr_ratio = thr_offset_mv/100
print thr_offset_mv
print thr_ratio

* threshold 600 mV, about the DAC's full scale, input ramp 510 to 690 mV
alterparam rlo=510m
alterparam rhi=690m
alterparam thd=600m
reset
tran 2p 133n
let vhalf = v(vdd)[0]/2
meas tran tswitch when v(q)=$&vhalf rise=1 from=3n > /dev/null
let edge = floor((tswitch - 1.6n)/1.6n)
let thr_full_mv = 510 + 2.25*edge - 1.125
let thr_full_ratio = thr_full_mv/600
print thr_full_mv
print thr_full_ratio

* aperture: a 40 mV step comes 2 ps later in each cycle, from 100 ps before the clock's
* midpoint, on an offset of +16 mV and then -16 mV. The decision turns negative once less
* than 10% (then 90%) of the slicer's weight falls after the step, so the two turning points
* bound the window that holds 80% of it.
alterparam rlo=0
alterparam rhi=0
alterparam thcm=0
alterparam thd=0
alterparam sa=20m
alterparam sd=16m
alterparam sdel=-110p
alterparam svern=2p
reset
tran 2p 168n
let vhalf = v(vdd)[0]/2
meas tran tlate when v(q)=$&vhalf fall=1 from=2.4n > /dev/null
let late = floor((tlate - 1.6n)/1.6n)
set late = $&late
alterparam sd=-16m
reset
tran 2p 168n
let vhalf = v(vdd)[0]/2
meas tran tearly when v(q)=$&vhalf fall=1 from=2.4n > /dev/null
let early = floor((tearly - 1.6n)/1.6n)
let aperture_start_ps = -100 + 2*(early - 0.5)
let aperture_end_ps = -100 + 2*($late - 0.5)
let aperture_ps = aperture_end_ps - aperture_start_ps
print aperture_start_ps
print aperture_end_ps
print aperture_ps
.endc
.end
