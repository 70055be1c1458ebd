* Grulock lane: the leaves wired together, included by the lane decks
.subckt lane padp padn band0 band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap_sign thr0 thr1 thr2 thr3 thr4 thr5
+ vc_preset vc_narrow fd_en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 eout2 eout3
+ fact_up fact_dn clk_word clk_core vc_hi vc_lo ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss

* input and bias
xterm padp padn vdd vss rx_term
xbias ib_ctle ib_sum0 ib_sum1 ib_thr ib_dbuf ib_cp ib_vco ib_reg vdd vss bias

* equaliser
xctle padp padn ctlep ctlen ib_ctle vdd vss ctle
xsume ctlep ctlen d1q d1qb tap0 tap1 tap2 tap3 tap4 tap5 tap_sign sumep sumen ib_sum0 vdd vss dfe_summer
xsumo ctlep ctlen d0q d0qb tap0 tap1 tap2 tap3 tap4 tap5 tap_sign sumop sumon ib_sum1 vdd vss dfe_summer
xthr thr0 thr1 thr2 thr3 thr4 thr5 thp thn ib_thr vdd vss thr_dac

* slicers
xd0 sumep sumen vss vss ck0 d0q d0qb vdd vss slicer
xer sumep sumen thp thn ck0 erq erqb vdd vss slicer
xd1 sumop sumon vss vss ck4 d1q d1qb vdd vss slicer
xe0 ctlep ctlen vss vss ck2 e0q e0qb vdd vss slicer
xe1 ctlep ctlen vss vss ck6 e1q e1qb vdd vss slicer

* ck4 dummy load
* A clock-only slicer and a trim delay ck4 as much as ck0's load delays ck0, so the odd half is
* sampled half a period after the even one. The dummy's inputs sit on the rails, so it resolves the
* same way every cycle and its kickback lands on no signal. A dummy on the odd summer cost that
* summer's eye at ss.
xdummy vdd vss vss vss ck4 dummyq dummyqb vdd vss slicer    $ leaves ck4 4 ps early at tt
xck4trim ck4 vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6    $ 6.3 fF: ck4 -1.8 to +1.9 ps in the lane at tt, ss, ff (3.1 fF left ff at -5.1)

* edge pair trim
* The drawn ring brings ck6 out 7 to 9 ps early against ck2, so ck6 carries a trim of its own. A
* trim on ck2 as well, to shorten the edges' lead at slow and cold, cost the odd summer's eye at
* ss_lowrc (design failures, Clock trims on the drawn ring), so ck2 has none.
xck6trim ck6 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5    $ 5.6 fF: ck6 -3.1 to +2.4 ps in the lane at tt, ss, ff

* clock recovery
xdbuf ctlep ctlen dfd dfdb ib_dbuf vdd vss dbuf
xreg ib_reg vring vfb vfb vdd vss ring_reg
xvco vctrl band0 band1 band2 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ib_vco vring vdd vss vco
xbbpd d0q d1q e0q e1q ck0 ck4 up dn vdd vss bbpd
xdqfd dfd ck1 ck2 ck3 ck4 fup fdn vdd vss dqfd
xcp up dn fup fdn fd_en vc_preset vc_narrow vctrl vc_hi vc_lo ib_cp vdd vss cp

* deserialiser
xdeser d0q d1q erq ck0 ck4 fup fdn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ eout0 eout1 eout2 eout3 fact_up fact_dn clk_word clk_core vdd vss deser

* wire loads between blocks
Cw_ctlep ctlep vss 15f
Cw_ctlen ctlen vss 15f
Cw_sumep sumep vss 8f
Cw_sumen sumen vss 8f
Cw_sumop sumop vss 8f
Cw_sumon sumon vss 8f
Cw_d0q d0q vss 10f
Cw_d0qb d0qb vss 10f
Cw_d1q d1q vss 10f
Cw_d1qb d1qb vss 10f
Cw_vctrl vctrl vss 10f
Cw_ck0 ck0 vss 15f
Cw_ck1 ck1 vss 10f
Cw_ck2 ck2 vss 10f
Cw_ck3 ck3 vss 10f
Cw_ck4 ck4 vss 15f
Cw_ck5 ck5 vss 5f
Cw_ck6 ck6 vss 10f
Cw_ck7 ck7 vss 5f
.ends lane
