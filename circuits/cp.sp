* Grulock charge pump, loop filter, preset and Vctrl window comparators

* pump legs
* Sources are cascoded 5 uA units, PMOS 10 um and NMOS 2 um a unit, cascodes half. Each switch has
* a twin that steers the idle current to vdum.
.subckt cp_pd_leg vctrl vdum upmain upsteer dnmain dnsteer vbp vbpc vbn ib vdd vss

* up source, 15 uA, cascoded for matching to 1.35 V
XMp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=11.16 ps=11.16  $ 3 units
XMpc xp vbpc sp vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=6.16 ps=6.16

* down source, 15 uA, cascoded for matching to 0.45 V
XMn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=3.16 ps=3.16  $ 3 units
XMnc xn ib sn vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.58 as=0.58 pd=2.16 ps=2.16

* switches, current steered to vdum while idle
XMsu vctrl upmain xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small for low charge injection
XMsus vdum upsteer xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsd vctrl dnmain xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsds vdum dnsteer xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cw_sp sp vss 2f
Cw_xp xp vss 2f
Cw_sn sn vss 2f
Cw_xn xn vss 2f
.ends cp_pd_leg

.subckt cp_fd_leg vctrl vdum upmain upsteer dnmain dnsteer vbp vbpc vbn ib vdd vss

* up source, 40 uA
XMp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9  $ 8 units
XMpc xp vbpc sp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9

* down source, 40 uA
XMn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9  $ 8 units
XMnc xn ib sn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=2.32 ps=4.9

* switches
XMsu vctrl upmain xp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the PD switch for 40 uA
XMsus vdum upsteer xp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsd vctrl dnmain xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsds vdum dnsteer xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw_sp sp vss 2f
Cw_xp xp vss 2f
Cw_sn sn vss 2f
Cw_xn xn vss 2f
.ends cp_fd_leg

* switch pair drives
* Each switch pair is driven by an inverter and an always-on pass gate, so both gates move
* together. The PMOS switches' drives fall fast and rise slowly, the NMOS ones' the reverse, so
* the steering switch always makes before the main one breaks.
.subckt cp_drive_up in main steer vdd vss
XTn in vdd main vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp in vss main vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn steer in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIp steer in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends cp_drive_up

.subckt cp_drive_dn in main steer vdd vss
XTn in vdd steer vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp in vss steer vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn main in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp main in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cp_drive_dn

* gates
.subckt cp_nor2 a b y vdd vss
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_mid mid vss 2f
.ends cp_nor2

.subckt cp_inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cp_inv

.subckt cp_inv2 a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cp_inv2

.subckt cp_pass a b en enb vdd vss
XMn a en b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp a enb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cp_pass

* comparators, 5 uA tail, mirror load and an inverter
* outb falls when inp passes ref away from mid-rail.
.subckt cp_comp_n inp ref outb vbn vdd vss
XMt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit, 5 uA
XM1 diode inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ L 0.5 for offset
XM2 sense ref tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8 um, a 2/0.5 diode took 1.19 V at ss and -40 C and left the pair in triode
XM4 sense diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xinv sense outb vdd vss cp_inv
Cw_tail tail vss 2f
Cw_diode diode vss 2f
Cw_sense sense vss 2f
.ends cp_comp_n

.subckt cp_comp_p inp ref outb vbp vdd vss
XMt tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ one unit, 5 uA
XM1 sense inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ L 0.5 for offset
XM2 diode ref tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 diode diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 sense diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv sense outb vdd vss cp_inv
Cw_tail tail vss 2f
Cw_diode diode vss 2f
Cw_sense sense vss 2f
.ends cp_comp_p

.subckt cp up dn fup fdn fd_en vc_preset vc_narrow vctrl vc_hi vc_lo ib vdd vss

* NMOS bias, low-voltage cascode from ib
XRbn ib vbn vss sky130_fd_pr__res_high_po w=0.35 l=9.8  $ 10 kohm, puts the cascode gate 0.2 V above vbn at 20 uA
XMnc0 vbn ib nbs vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74  $ 1 um fingers, as every NMOS cascode
XMn0 nbs vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ 2 um fingers, 5 uA each, long L for matching

* PMOS reference, 20 uA taken from the NMOS mirror
XMn3 sn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XMnc3 vbpc ib sn3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74
XRbp vbp vbpc vss sky130_fd_pr__res_high_po w=0.35 l=9.8  $ same 0.2 V for the PMOS cascodes
XMpc0 vbp vbpc pbs vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74  $ 5 um fingers, as every PMOS cascode
XMp0 pbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74  $ 10 um fingers, 5 uA each, low Vov for headroom

* PD and FD legs
Xpd vctrl vdum upb upe dne dnb vbp vbpc vbn ib vdd vss cp_pd_leg
Xfd vctrl vdum fupb fupe fdne fdnb vbp vbpc vbn ib vdd vss cp_fd_leg

* switch drive
* vc_preset stops both legs, each clamp stops the leg that would push Vctrl further out, and fd_en
* gates the FD leg.
Xupen vc_preset clamphi upen vdd vss cp_nor2
Xdnen vc_preset clamplo dnen vdd vss cp_nor2

XGupn0 Gup_0 up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGupn1 upn upen Gup_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGupp0 upn up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGupp1 upn upen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xup upn upb upe vdd vss cp_drive_up

XGdnn0 Gdn_0 dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGdnn1 dnn dnen Gdn_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGdnp0 dnn dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGdnp1 dnn dnen vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdn dnn dne dnb vdd vss cp_drive_dn

XGfupn0 Gfup_0 fup vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGfupn1 Gfup_1 fd_en Gfup_0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGfupn2 fupn upen Gfup_1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGfupp0 fupn fup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGfupp1 fupn fd_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGfupp2 fupn upen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfup fupn fupb fupe vdd vss cp_drive_up

XGfdnn0 Gfdn_0 fdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGfdnn1 Gfdn_1 fd_en Gfdn_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGfdnn2 fdnn dnen Gfdn_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGfdnp0 fdnn fdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfdnp1 fdnn fd_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGfdnp2 fdnn dnen vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfdn fdnn fdne fdnb vdd vss cp_drive_dn

* mid-rail for the idle current and the preset, 45 uA divider with decoupling
XRdh vdd vdum vss sky130_fd_pr__res_high_po w=0.35 l=20.5  $ 20 kohm, holds vdum against the steered current
XRdl vdum vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XCdum vdum vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF

* preset holds C1 at vdum
Xpreset vc_preset presetb vdd vss cp_inv
XTpren vdum vc_preset vc1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wide, C1 settles in about 0.3 us
XTprep vdum presetb vc1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop filter
XRz vctrl vc1 vss sky130_fd_pr__res_high_po w=1 l=11.1  $ 4 kohm, 60 mV proportional step at 15 uA
XC1a vc1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF each
XC1b vc1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1c vc1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1d vc1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5  $ 0.09 pF, about 0.15 pF with the VCO input, so R C2 stays under one UI at ss

* reference ladder, 24 equal 12.5 kohm units
* Taps give the window at 1.35, 1.05, 0.75 and 0.45 V and the clamps at 1.425 and 0.375 V.
XRl1 vdd rl1 vss sky130_fd_pr__res_high_po w=0.35 l=12.6  $ equal units for ratio accuracy
XRl2 rl1 rl2 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl3 rl2 rl3 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl4 rl3 rl4 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl5 rl4 r1425 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl6 r1425 r135 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl7 r135 rl7 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl8 rl7 rl8 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl9 rl8 rl9 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl10 rl9 r105 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl11 r105 rl11 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl12 rl11 rl12 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl13 rl12 rl13 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl14 rl13 r075 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl15 r075 rl15 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl16 rl15 rl16 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl17 rl16 rl17 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl18 rl17 r045 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl19 r045 r0375 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl20 r0375 rl20 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl21 rl20 rl21 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl22 rl21 rl22 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl23 rl22 rl23 vss sky130_fd_pr__res_high_po w=0.35 l=12.6
XRl24 rl23 vss vss sky130_fd_pr__res_high_po w=0.35 l=12.6

* window select
Xnarrow vc_narrow narrowb vdd vss cp_inv
Xh1 r105 refh vc_narrow narrowb vdd vss cp_pass
Xh2 r135 refh narrowb vc_narrow vdd vss cp_pass
Xl1 r075 refl vc_narrow narrowb vdd vss cp_pass
Xl2 r045 refl narrowb vc_narrow vdd vss cp_pass

* window comparators on C1
* The NMOS pair serves the high references of 1.05 to 1.35 V, the PMOS pair the low ones of 0.45
* to 0.75 V.
Xhigh vc1 refh hbn vbn vdd vss cp_comp_n
Xhigh_out hbn vc_hi vdd vss cp_inv2
Xlow vc1 refl lan vbp vdd vss cp_comp_p
Xlow_out lan vc_lo vdd vss cp_inv2

* Vctrl clamps, the same comparators on Vctrl against 1.425 and 0.375 V
Xclamphi vctrl r1425 cbn vbn vdd vss cp_comp_n
Xclamphi_out cbn clamphi vdd vss cp_inv
Xclamplo vctrl r0375 kan vbp vdd vss cp_comp_p
Xclamplo_out kan clamplo vdd vss cp_inv

* wire load estimates
Cw_vbn vbn vss 5f
Cw_nbs nbs vss 2f
Cw_sn3 sn3 vss 2f
Cw_vbpc vbpc vss 5f
Cw_vbp vbp vss 5f
Cw_pbs pbs vss 2f
Cw_presetb presetb vss 2f
Cw_upen upen vss 2f
Cw_dnen dnen vss 2f
Cw_upn upn vss 2f
Cw_dnn dnn vss 2f
Cw_fupn fupn vss 2f
Cw_fdnn fdnn vss 2f
Cw_upb upb vss 2f
Cw_upe upe vss 2f
Cw_dnb dnb vss 2f
Cw_dne dne vss 2f
Cw_fupb fupb vss 2f
Cw_fupe fupe vss 2f
Cw_fdnb fdnb vss 2f
Cw_fdne fdne vss 2f
Cw_Gup_0 Gup_0 vss 2f
Cw_Gdn_0 Gdn_0 vss 2f
Cw_Gfup_0 Gfup_0 vss 2f
Cw_Gfup_1 Gfup_1 vss 2f
Cw_Gfdn_0 Gfdn_0 vss 2f
Cw_Gfdn_1 Gfdn_1 vss 2f
Cw_vdum vdum vss 5f
Cw_vc1 vc1 vss 10f
Cw_rl1 rl1 vss 2f
Cw_rl2 rl2 vss 2f
Cw_rl3 rl3 vss 2f
Cw_rl4 rl4 vss 2f
Cw_r1425 r1425 vss 2f
Cw_r135 r135 vss 2f
Cw_rl7 rl7 vss 2f
Cw_rl8 rl8 vss 2f
Cw_rl9 rl9 vss 2f
Cw_r105 r105 vss 2f
Cw_rl11 rl11 vss 2f
Cw_rl12 rl12 vss 2f
Cw_rl13 rl13 vss 2f
Cw_r075 r075 vss 2f
Cw_rl15 rl15 vss 2f
Cw_rl16 rl16 vss 2f
Cw_rl17 rl17 vss 2f
Cw_r045 r045 vss 2f
Cw_r0375 r0375 vss 2f
Cw_rl20 rl20 vss 2f
Cw_rl21 rl21 vss 2f
Cw_rl22 rl22 vss 2f
Cw_rl23 rl23 vss 2f
Cw_narrowb narrowb vss 2f
Cw_refh refh vss 2f
Cw_refl refl vss 2f
Cw_hbn hbn vss 2f
Cw_lan lan vss 2f
Cw_cbn cbn vss 2f
Cw_clamphi clamphi vss 2f
Cw_kan kan vss 2f
Cw_clamplo clamplo vss 2f
.ends cp
