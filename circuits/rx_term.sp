* Grulock receiver pad termination and ESD
.subckt rx_term padp padn vdd vss

* pad metal estimate, 200 fF a side with the diodes
Cpad_p padp vss 100f
Cpad_n padn vss 100f

* esd diodes to both rails
* rs_int=0 as in the kit's own esd wrapper, because the default series resistance scales as 1/area
* and puts a 1e11 S branch on the pad, which stops the operating point from converging.
XDNP vss padp sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=46 rs_int=0 $ 20x3 um, about 55 fF
XDPP padp vdd sky130_fd_pr__diode_pd2nw_05v5 area=60 perim=46 rs_int=0 $ 20x3 um, about 40 fF
XDNN vss padn sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=46 rs_int=0
XDPN padn vdd sky130_fd_pr__diode_pd2nw_05v5 area=60 perim=46 rs_int=0

* 50 ohm a side, four wide segments so the heads stay a small part
XRP1 padp ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.25 $ 200 ohm each, 4 in parallel
XRP2 padp ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRP3 padp ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRP4 padp ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRN1 padn ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRN2 padn ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRN3 padn ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRN4 padn ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* centre tap divider, 4 units up and 5 down from 10k units
XRT1 vdd top1 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ 10k unit, 20 uA from vdd
XRT2 top1 top2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT3 top2 top3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT4 top3 ctap vss sky130_fd_pr__res_high_po w=0.69 l=20
XRB1 ctap bot1 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ 5 of 9 units sets 1.0 V
XRB2 bot1 bot2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRB3 bot2 bot3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRB4 bot3 bot4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRB5 bot4 vss vss sky130_fd_pr__res_high_po w=0.69 l=20

* centre tap decoupling
XCT1 ctap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF each
XCT2 ctap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
Cw_ctap ctap vss 10f
Cw_top1 top1 vss 1f
Cw_top2 top2 vss 1f
Cw_top3 top3 vss 1f
Cw_bot1 bot1 vss 1f
Cw_bot2 bot2 vss 1f
Cw_bot3 bot3 vss 1f
Cw_bot4 bot4 vss 1f
.ends rx_term
