* Grulock ring rail, about 1.5 V from the bias current, with its own decoupling
.subckt ring_reg ib vring vdd vss

* ib mirror
XMib ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ 10 uA a finger, as the other blocks
XMtl tail ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7 $ 40 uA, three times M1's share at band 3
XMrn rdn ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ 20 uA for the reference
XMrp rdn rdn vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7 $ long, so vref hardly follows vdd
XMrq vref rdn vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7

* reference
* The constant-gm current rises about 40% from -40 to 105 C while the pnp's emitter voltage falls
* about 1.4 mV/K, so Rref is sized for the two to cancel. vref then stays within 25 mV from -40 to
* 105 C at tt and ss, and within 50 mV at ff.
XRref vref ve vss sky130_fd_pr__res_high_po w=1 l=74 $ about 24 kohm, 0.48 V at 20 uA
XQref vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68

* feedback divider
XRfa vring vfb vss sky130_fd_pr__res_high_po w=0.5 l=27 $ vfb at 0.88 of vring
XRfb vfb vtap vss sky130_fd_pr__res_high_po w=0.5 l=48
XRfc vtap vss vss sky130_fd_pr__res_high_po w=0.5 l=152 $ vtap at 0.67 of vring, 10 uA in all

* error pair
* M1's current is mirrored 25 times into the pass device, so vring is the loop's only
* high-impedance node and its decoupling sets the dominant pole at every band.
XM1 dg vref tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ lvt keeps the drains saturated at 1.62 V
XM2 dx vfb tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XMdx dx dx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.7 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ matches M1's drain

* mirror into the pass device
* Mc holds Md's drain a gate drop above vtap, near vring, so Md sees the pass device's source-drain
* voltage. Their currents then keep their ratio as vdd moves and as the headroom closes.
XMd xd dg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.7 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ one twenty-fifth of the pass device
XMc dg vtap xd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMpass vring dg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.7 nf=40 ad=58 as=60.9 pd=412 ps=432 $ 0.4 mA at band 7, ss and 105 C with 0.19 V saturation voltage, under the 0.23 V it has at 1.71 V

* decoupling, 50 pF
XCd0 vring vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd1 vring vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd2 vring vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd3 vring vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd4 vring vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd5 vring vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd6 vring vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd7 vring vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd8 vring vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCd9 vring vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire loads
Cw_ib ib vss 5f
Cw_rdn rdn vss 3f
Cw_vref vref vss 3f
Cw_ve ve vss 2f
Cw_vfb vfb vss 3f
Cw_vtap vtap vss 3f
Cw_tail tail vss 3f
Cw_dg dg vss 30f
Cw_xd xd vss 2f
Cw_dx dx vss 3f
Cw_vring vring vss 50f
.ends ring_reg
