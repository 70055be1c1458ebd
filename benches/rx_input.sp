Grulock differential input return loss
Vdd vdd 0 {vdd}
Vss vss 0 0

* 100 ohm differential port
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp cp 50
Rsn sn cn 50

* host-side coupling lets the pads sit at their own common mode
Ccp cp padp 100n
Ccn cn padn 100n

Xterm padp padn vdd vss rx_term

* the pads are the ctle inputs, its outputs loaded by an estimate of the summers, edge slicers and dbuf
Iib vdd ib 20u
Xctle padp padn ctlep ctlen ib vdd vss ctle
Cloadp ctlep vss 40f
Cloadn ctlen vss 40f

.control
ac dec 40 1e7 1e9
set wr_singlescale
wrdata rx_input_ac.txt v(padp)-v(padn)
.endc
.end
