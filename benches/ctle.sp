* Grulock CTLE boost, AC
Vdd vdd 0 {vdd}
Iib vdd ib 20u

* 50 ohm a side at the 1.0 V pad common mode
Vcm cm 0 1.0
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
Rsp sp inp 50
Rsn sn inn 50

Xctle inp inn outp outn ib vdd 0 ctle

* summers, edge slicers and dbuf not yet available, 40 fF a side estimated
Cloadp outp 0 40f
Cloadn outn 0 40f

.control
op
let idd_ma = -i(Vdd)*1000
print idd_ma
let vcm_out_v = (v(outp)+v(outn))/2
print vcm_out_v

ac dec 40 1e5 1e10
set wr_singlescale
wrdata ctle_ac.txt (v(outp)-v(outn))/(v(inp)-v(inn))
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let dc_gain_db = db(gain[0])
print dc_gain_db
let peak = vecmax(gain)
let peak_freq_mhz = vecmax(real(frequency)*(gain ge peak))/1e6
print peak_freq_mhz
.endc
.end
