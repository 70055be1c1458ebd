* Grulock ring VCO, eight phases, core on vring and buffers on vdd

* band switch legs, one per band bit
.subckt vco_leg1 t g ib vss
XMsw t g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ band switch, a tenth of its leg's width so its drop stays under 50 mV
XMtb s ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ 1 unit of 4.7 uA
.ends vco_leg1

.subckt vco_leg2 t g ib vss
XMsw t g s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtb s ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2  $ 2 units
.ends vco_leg2

.subckt vco_leg4 t g ib vss
XMsw t g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtb s ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ 4 units
.ends vco_leg4

* stage tail, band 0 plus the three legs
.subckt vco_tail t ib g0 g1 g2 vss
XMtb t ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103  $ 8 units of 4.7 uA, band 0, long so the tail holds against the swing
Xleg0 t g0 ib vss vco_leg1
Xleg1 t g1 ib vss vco_leg2
Xleg2 t g2 ib vss vco_leg4
.ends vco_tail

* delay cell: main pair from the last stage, skip pair from the one before
* Each stage steers part of its fixed tail from the main pair to the skip pair. The tail and so
* the swing stay put, so the replica loop does not take part in tuning.
.subckt vco_cell ina inb ska skb outa outb vbp ptune nfast ib g0 g1 g2 vring vss
XMra outb ina t vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ wide for gain, so the amplitude settles fast
XMrb outa inb t vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMfa outb ska q vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ skip pair, same size
XMfb outa skb q vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMla outb vbp vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ triode load, wide enough that the replica loop holds the swing at ss and -40 C
XMlb outa vbp vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail t ib g0 g1 g2 vss vco_tail
XMpi t ptune vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ returns the skip current to the main tail
XMsk q nfast vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ skip tail
.ends vco_cell

* band-switch drive on vring
* The band code arrives at the logic's vdd level. Two inverters on vring put the switch gates at
* the rail, so a supply step no longer changes the switches' resistance.
.subckt vco_drive band bandg vring vss
XMdn bandn band vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, five small gates
XMdp bandn band vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMgn bandg bandn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgp bandg bandn vring vring sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends vco_drive

* differential to CMOS buffer, ckp rises with inp
.subckt vco_buffer inp inn nbuf ckp ckn vdd vss
XMbt bt nbuf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ about 95 uA
XMba bda inp bt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, light on the ring nodes
XMbb bdb inn bt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode loads and their mirrors
XMpda bda bda vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMpdb bdb bdb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMpua bx bda vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ 2x pull up
XMpub by bdb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMpna bna bda vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMpnb bnb bdb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMnda bna bna vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMndb bnb bnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnpa by bna vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2x pull down
XMnpb bx bnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output inverters
XMi1nx ix bx vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMi1px ix bx vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMi2nx ckp ix vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 40 fF in about 60 ps
XMi2px ckp ix vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi1ny iy by vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMi1py iy by vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMi2ny ckn iy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2py ckn iy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMxnx iy ix vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak cross couple trims duty cycle
XMxpx iy ix vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMxny ix iy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMxpy ix iy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends vco_buffer

.subckt vco vctrl band0 band1 band2 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ib vring vdd vss

* ib reference
XMib ib ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.7 ps=66.3  $ 3.73 uA a finger, the unit of every mirror

* vctrl to skip current
* This path has no long-L mirror, so the skip current follows vctrl within about 0.4 ns.
* The ring amplitude takes about 1 ns to settle after the skip share changes, so Rz and Cz
* boost the skip current for about that long and the frequency steps at once.
XMvi ptune vctrl nvi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ lvt for headroom, gate only input
XRvi nvi ncl vss sky130_fd_pr__res_high_po w=0.69 l=55  $ about 26 kohm, sets Kvco
XMcl ncl ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.7 ps=66.3  $ caps the skip share at 0.30 of band 0
XMpd ptune ptune vring vring sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ two copies wide, 0.25 um long so copies track over temperature
XMpn nfast ptune vring vring sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ twice the skip current into nfast
XMnd nfast nfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two copies wide
XRz nvi nz vss sky130_fd_pr__res_high_po w=0.69 l=100  $ about 48 kohm
XCz nz vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ about 11 fF, zero near 0.8 ns

* band-switch drive
Xdrive0 band0 bandg0 vring vss vco_drive
Xdrive1 band1 bandg1 vring vss vco_drive
Xdrive2 band2 bandg2 vring vss vco_drive

* ring, fourth stage crossed
Xcell1 b4 a4 b3 a3 a1 b1 vbp ptune nfast ib bandg0 bandg1 bandg2 vring vss vco_cell
Xcell2 a1 b1 b4 a4 a2 b2 vbp ptune nfast ib bandg0 bandg1 bandg2 vring vss vco_cell
Xcell3 a2 b2 a1 b1 a3 b3 vbp ptune nfast ib bandg0 bandg1 bandg2 vring vss vco_cell
Xcell4 a3 b3 a2 b2 a4 b4 vbp ptune nfast ib bandg0 bandg1 bandg2 vring vss vco_cell

* replica half cell
XMlr rep vbp vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of one load
XMrr rep vring tr vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ gate at vring, fully on
Xtailr tr ib bandg0 bandg1 bandg2 vss vco_tail

* swing reference at vring minus 0.58 V
XMsw vsw ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.7 ps=66.3  $ 22.4 uA
XRsw vring vsw vss sky130_fd_pr__res_high_po w=0.69 l=53.5  $ about 26 kohm

* replica amplifier
XMot nota ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=3 ad=4.64 as=4.64 pd=33.2 ps=33.2  $ 11.2 uA
XMoa nom rep nota vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMob vbp vsw nota vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMom nom nom vring vring sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMop vbp nom vring vring sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCc vbp vring sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ dominant pole, vbp follows vring

* buffer bias
XMbs pbuf ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=3 ad=4.64 as=4.64 pd=33.2 ps=33.2  $ 11.2 uA
XMbp pbuf pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbq nbuf pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ 2x
XMbn nbuf nbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ quarter of a buffer tail

* differential to CMOS buffers, ck0 to ck3 rising with a1 to a4
Xbuf1 a1 b1 nbuf ck0 ck4 vdd vss vco_buffer
Xbuf2 a2 b2 nbuf ck1 ck5 vdd vss vco_buffer
Xbuf3 a3 b3 nbuf ck2 ck6 vdd vss vco_buffer
Xbuf4 a4 b4 nbuf ck3 ck7 vdd vss vco_buffer
.ends vco
