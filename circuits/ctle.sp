* Grulock CTLE, source-degenerated pair with split tails
.subckt ctle inp inn outp outn ib vdd vss

* bias diode, sinks ib
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit for the tails, long L for ro

* split tails, 1.32 mA each
XMTP sp ib vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38 $ 66x ib, vdsat 0.15 V in 0.28 V of headroom
XMTN sn ib vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38

* input pair
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.25 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ lvt for headroom at 1.0 V input cm, L=0.25 for ro
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.25 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* loads, 357 ohm sets 1.3 V output cm
XRLP1 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=1.9 $ 715 ohm, two in parallel
XRLP2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=1.9
XRLN1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=1.9
XRLN2 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=1.9

* degeneration
XRS sp sn vss sky130_fd_pr__res_high_po w=1.41 l=1.8 $ 690 ohm, sets dc gain near -1.5 dB
XCS1 sp sn sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 $ 2x 0.63 pF, zero near 180 MHz
XCS2 sn sp sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 $ bottom plates swapped for symmetry

* wire loads, with half the bottom plate each
Cw_sp sp vss 10f
Cw_sn sn vss 10f
.ends ctle
