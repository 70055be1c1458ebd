Grulock data buffer delay and duty
* amp is half the differential swing, 0.05 gives +-100 mV
.param amp=0.05

* dbuf on its own supply so idd_ma is the buffer alone (with its 20 uA bias)
Vdd vddb 0 {vdd}
Vdl vdd 0 {vdd}
Vss vss 0 0

* differential pattern around 1.3 V, 60 ps edges, 50 ohm a side
Vcm cm 0 1.3
Vpat pat 0 pwl(
+ 0 {-amp} 1.000n {-amp} 1.060n {amp} 1.800n {amp} 1.860n {-amp} 2.600n {-amp} 2.660n {amp} 
+ 4.200n {amp} 4.260n {-amp} 5.800n {-amp} 5.860n {amp} 8.200n {amp} 8.260n {-amp} 
+ 11.400n {-amp} 11.460n {amp} 13.000n {amp} 13.060n {-amp} 13.800n {-amp} 13.860n {amp} 
+ 14.600n {amp} 14.660n {-amp} 15.400n {-amp} 15.460n {amp} 17.000n {amp} 17.060n {-amp} 
+ 18.600n {-amp} 18.660n {amp} 21.000n {amp} 21.060n {-amp} 24.200n {-amp} 24.260n {amp} 
+ 25.800n {amp} 25.860n {-amp} 26.600n {-amp} 26.660n {amp} 27.400n {amp} 27.460n {-amp} 
+ 28.200n {-amp} 28.260n {amp} 29.800n {amp} 29.860n {-amp} 31.400n {-amp} 31.460n {amp} 
+ 33.800n {amp} 33.860n {-amp} 37.000n {-amp} 37.060n {amp} 38.600n {amp} 38.660n {-amp} 
+ )
Ep sp cm pat 0 1
En sn cm pat 0 -1
Rsp sp inp 50
Rsn sn inn 50

Iib vddb ib 20u
Xdbuf inp inn dout doutb ib vddb vss dbuf

* dout into the frequency detector's data input, clocked as in the lane
Vck1 ck1 0 pulse(0 {vdd} 0.2n 60p 60p 740p 1.6n)
Vck2 ck2 0 pulse(0 {vdd} 0.4n 60p 60p 740p 1.6n)
Vck3 ck3 0 pulse(0 {vdd} 0.6n 60p 60p 740p 1.6n)
Vck4 ck4 0 pulse(0 {vdd} 0.8n 60p 60p 740p 1.6n)
Xfd dout ck1 ck2 ck3 ck4 fup fdn vdd vss dqfd
* doutb is left open in the lane, wire estimate only
Cdoutb doutb vss 5f

.control
tran 2p 28n
linearize v(inp) v(inn) v(dout) i(Vdd)
let vin = v(inp)-v(inn)
let vo = v(dout)-0.9
let n = length(time)
let ta = time[0,n-2]
let tb = time[1,n-1]

* mean crossing time over one pattern period, input window from mid-bit, output window 400 ps later
let xa = vin[0,n-2]
let xb = vin[1,n-1]
let win = (ta ge 14.2e-9) * (ta lt 27e-9)
let up = (xa lt 0) * (xb ge 0) * win
let dn = (xa ge 0) * (xb lt 0) * win
let tc = ta - xa*(tb-ta)/(xb-xa+(up+dn eq 0))
let in_up_t = (mean(up*tc)*length(tc))/(mean(up)*length(up))
let in_dn_t = (mean(dn*tc)*length(tc))/(mean(dn)*length(dn))
let in_up_n = (mean(up)*length(up))
let in_dn_n = (mean(dn)*length(dn))

let xa = vo[0,n-2]
let xb = vo[1,n-1]
let win = (ta ge 14.6e-9) * (ta lt 27.4e-9)
let up = (xa lt 0) * (xb ge 0) * win
let dn = (xa ge 0) * (xb lt 0) * win
let tc = ta - xa*(tb-ta)/(xb-xa+(up+dn eq 0))
let out_up_t = (mean(up*tc)*length(tc))/(mean(up)*length(up))
let out_dn_t = (mean(dn*tc)*length(tc))/(mean(dn)*length(dn))
let out_up_n = (mean(up)*length(up))
let out_dn_n = (mean(dn)*length(dn))

let delay_rise_ps = (out_up_t-in_up_t)*1e12
let delay_fall_ps = (out_dn_t-in_dn_t)*1e12
let duty_dist_ps = delay_fall_ps-delay_rise_ps
let idd_ma = -mean(i(Vdd))*1e3
print delay_rise_ps
print delay_fall_ps
print duty_dist_ps
print idd_ma
* edge counts in the two windows, which must match
echo edges $&in_up_n $&in_dn_n $&out_up_n $&out_dn_n
.endc
.end
