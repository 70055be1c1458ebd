* Grulock ring rail, about 1.5 V from its own bandgap core, with its own decoupling
.subckt ring_reg ib vring fb fbg vdd vss

* ib mirror
XMib ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ 10 uA a finger, as the other blocks
XMtl tail ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7 $ 40 uA, three times M1's share at band 3

* bandgap core
* The amplifier holds Q1's emitter and R1's top equal, so the eight Q2s put V_T ln 8 across R1 and
* the core current is PTAT. vref adds that current through R2 to a third emitter. The set point is
* a resistor ratio, so it does not move with the passives, and ib does not reach it.
XMp1 ea pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ 10 uA each, standard Vt so pg sits well inside the amplifier's range
XMp2 eb pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XMp3 vref pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XQ1 vss vss ea sky130_fd_pr__pnp_05v5_W0p68L0p68
XR1 eb e2 vss sky130_fd_pr__res_high_po w=1 l=16.6 $ about 5.4 kohm, 10 uA at 27 C
XQ2a vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2b vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2c vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2e vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2f vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2g vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XR2 vref e3 vss sky130_fd_pr__res_high_po w=1 l=87.5 $ 5.3 times R1, so vref sits near 1.14 V from -40 to 105 C
XQ3 vss vss e3 sky130_fd_pr__pnp_05v5_W0p68L0p68

* core amplifier, two stages, pg rises with R1's top
* A single stage left its output on pg, which follows vdd, and its offset moved 4 mV over the supply
* range. The first stage's drains now sit a gate drop above vss on both sides.
XMbn bp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 10 uA from ib
XMbp bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XMat at bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 $ tail from ib, so the amplifier is biased before the core starts
XMaa an ea at at sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ pmos pair in its own well, its inputs sit near 0.7 to 0.9 V
XMab ax eb at at sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XMan an an vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMax ax an vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMoa pg ax vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ twice Man, 10 uA with the first stage balanced
XMob pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ diode, so pg follows vdd and the core copies Moa's current
XCax ax vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF, the core loop's one dominant pole

* start-up, lifts ax while vref is low
* Lifting ax rather than pulling pg down leaves Cax charged when the amplifier takes over. With pg
* pulled down, the core sat near vref = 0.8 V for more than 400 ns after the ramp while ax slewed
* up from 0 V.
XMs1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
XMs2 kick vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3 vdd kick ax vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower, wide to charge Cax within the ramp

* feedback divider
* fb and fbg are joined one level up, so a bench can break the loop between them.
XRfa vring fb vss sky130_fd_pr__res_high_po w=0.5 l=45.4 $ fb at 0.80 of vring
XRfb fb vtap vss sky130_fd_pr__res_high_po w=0.5 l=29.6
XRfc vtap vss vss sky130_fd_pr__res_high_po w=0.5 l=152 $ vtap at 0.67 of vring, 10 uA in all

* error pair
* M1's current is mirrored 25 times into the pass device, so vring is the loop's only
* high-impedance node and its decoupling sets the dominant pole at every band.
XM1 dg vref tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ lvt keeps the drains saturated at 1.62 V
XM2 dx fbg tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XMdx dx dx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.7 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ matches M1's drain

* mirror into the pass device
* Mc holds Md's drain a gate drop above vtap, near vring, so Md sees the pass device's source-drain
* voltage. Their currents then keep their ratio as vdd moves and as the headroom closes.
XMd xd dg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.7 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ one twenty-fifth of the pass device
XMc dg vtap xd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMpass vring dg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.7 nf=40 ad=58 as=60.9 pd=412 ps=432 $ up to 0.8 mA at band 7, 105 C and low passives, 0.18 to 0.24 V below vdd at 1.71 V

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
Cw_vref vref vss 3f
Cw_pg pg vss 5f
Cw_ea ea vss 2f
Cw_eb eb vss 2f
Cw_e2 e2 vss 3f
Cw_at at vss 2f
Cw_bp bp vss 2f
Cw_an an vss 2f
Cw_ax ax vss 2f
Cw_e3 e3 vss 2f
Cw_kick kick vss 1f
Cw_fb fb vss 3f
Cw_vtap vtap vss 3f
Cw_tail tail vss 3f
Cw_dg dg vss 30f
Cw_xd xd vss 2f
Cw_dx dx vss 3f
Cw_vring vring vss 50f
.ends ring_reg
