* Grulock data buffer, CML limiter to CMOS for the frequency detector
.subckt dbuf inp inn dout doutb ib vdd vss

* bias, 20 uA in
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMT1 tail1 ib vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=15 ad=4.06 as=4.64 pd=35.52 ps=38.1 $ 15 units, 300 uA

* limiter
XM1A o1n inp tail1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.18 pd=13.16 ps=16.45 $ gm about 3 mS, gain about 4
XM1B o1p inn tail1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.18 pd=13.16 ps=16.45
XR1A vdd o1n vss sky130_fd_pr__res_high_po w=0.69 l=4.55 $ 2.7k, 0.4 V drop keeps 1.4 V common mode
XR1B vdd o1p vss sky130_fd_pr__res_high_po w=0.69 l=4.55

* rail-to-rail converter, pair into pmos diodes
XMT3 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=15 ad=4.06 as=4.64 pd=35.52 ps=38.1 $ 15 units, 300 uA
XM3A na o1p tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.45 $ switches fully at 0.4 V
XM3B nb o1n tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.45
XMPA na na vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.03 pd=13.74 ps=16.03
XMPB nb nb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.03 pd=13.74 ps=16.03

* pull-ups copy their own side, pull-downs the other side through an nmos mirror
* Output branches draw current only while switching.
XMUA oa na vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=3.77 pd=27.48 ps=29.77 $ 2x copy for slew
XMUB ob nb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=3.77 pd=27.48 ps=29.77
XMCA ma na vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.03 pd=13.74 ps=16.03
XMCB mb nb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.03 pd=13.74 ps=16.03
XMNA ma ma vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16
XMNB mb mb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16
XMDA oa mb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 2x copy for slew
XMDB ob ma vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* output inverters, each fed from the opposite side
XIAP dout ob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 15 fF, strong p evens out the slower mirrored fall of ob
XIAN dout ob vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
XIBP doutb oa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIBN doutb oa vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98

* wire loads
Cw_tail1 tail1 vss 2f
Cw_tail2 tail2 vss 2f
Cw_o1p o1p vss 3f
Cw_o1n o1n vss 3f
Cw_na na vss 2f
Cw_nb nb vss 2f
Cw_ma ma vss 2f
Cw_mb mb vss 2f
Cw_oa oa vss 2f
Cw_ob ob vss 2f
.ends dbuf
