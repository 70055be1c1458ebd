* dqfd silent window against the lock point
.param off=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* ck1..ck4 cross mid-rail at 200..800 ps, ck2 is the lock reference
Vc1 c1 0 PULSE(0 {vdd} 170p 60p 60p 740p 1.6n)
Vc2 c2 0 PULSE(0 {vdd} 370p 60p 60p 740p 1.6n)
Vc3 c3 0 PULSE(0 {vdd} 570p 60p 60p 740p 1.6n)
Vc4 c4 0 PULSE(0 {vdd} 770p 60p 60p 740p 1.6n)
Rc1 c1 ck1 50
Rc2 c2 ck2 50
Rc3 c3 ck3 50
Rc4 c4 ck4 50

* CTLE-side data, +-100 mV differential around 1.3 V, 60 ps edges, 50 ohm a side, through dbuf.
* The pattern is 1110100 twice, giving both polarities on even and odd bits, and alternate
* edges move by +-12.5 ps so that 25 ps steps leave no gap. Its edges cross at ck2 + off.
Vcm cm 0 1.3
Vpat pat 0 PWL(0.0p 0.05 382.5p 0.05 442.5p -0.05 2757.5p -0.05 2817.5p 0.05 3582.5p 0.05 3642.5p -0.05
+ 4357.5p -0.05 4417.5p 0.05 5982.5p 0.05 6042.5p -0.05 8357.5p -0.05 8417.5p 0.05 9182.5p 0.05
+ 9242.5p -0.05 9957.5p -0.05 10017.5p 0.05 11200.0p 0.05) r=0 td={0.8n+off}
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

* KLU as in the fd_pull bench
.options klu

.control
* dbuf delay at the lock point, CTLE-side crossing to din at mid-rail
let delay = vector(2)
tran 20p 6n
let vdiff = v(inp) - v(inn)
meas tran tctle when vdiff=0 cross=3 > /dev/null
meas tran tdin when v(din)=0.9 cross=3 > /dev/null
let delay[0] = (tdin - tctle)*1e12
destroy all

* Each run counts over one pattern period. The first 5.8 ns are skipped because the first
* event can still carry the state left by the operating point. We step out from the lock
* point in 50 ps until either output fires, then try the 25 ps in between.
let peak = vector(2)
let edges = vector(2)
let sgn = vector(2)
let sgn[0] = -1
let sgn[1] = 1
let side = 0
while side lt 2
  let k = side
  let step = 50e-12
  let go = 1
  while go gt 0.5
    let o = sgn[side]*k*step
    alterparam off = $&o
    reset
    tran 20p 17n 5.8n
    let peak[0] = vecmax(v(fup)) + vecmax(v(fdn))
    destroy all
    if peak[0] gt 0.9
      if step lt 40e-12
        let go = 0
      else
        let k = 2*k - 1
        let step = 25e-12
      end
    else
      let edges[side] = o
      let k = k + 1
      if step lt 40e-12
        let go = 0
      end
    end
    if k gt 40
      let go = 0
    end
  end
  let side = side + 1
end

let silent_lo_ps = edges[0]*1e12
let silent_hi_ps = edges[1]*1e12
let dbuf_delay_ps = delay[0]
let lock_margin_ps = silent_hi_ps
if -silent_lo_ps lt lock_margin_ps
  let lock_margin_ps = -silent_lo_ps
end
print silent_lo_ps
print silent_hi_ps
print dbuf_delay_ps
print lock_margin_ps
.endc
.end
