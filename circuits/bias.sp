* Grulock constant-gm bias reference, eight 20 uA outputs
.subckt bias ib_ctle ib_sum0 ib_sum1 ib_thr ib_dbuf ib_cp ib_vco ib_reg vdd vss

* core nmos pair, 4:1 ratio
XMN1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit device, long L for lambda
XMN2 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.63 as=4.35 pd=24.9 ps=29.8 $ 4x unit sets gm ratio

* gm-setting resistor
XRS nsrc vss vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ sets 20 uA core current

* core pmos mirror
XMP1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=6.96 pd=25.74 ps=51.48 $ long L for output matching, wide so XMN2 keeps 0.3 V down to 1.62 V at ss, 105 C, low R
XMP2 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=6.96 pd=25.74 ps=51.48

* start-up, kicks the core out of the zero-current state
XMS1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
XMS2 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts start-up off once running
XMS3 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the PMOS gates down until the core conducts

* output mirrors, one per block, each as wide as the core's
XMO1 ib_ctle pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=6.96 pd=25.74 ps=51.48
XMO2 ib_sum0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=6.96 pd=25.74 ps=51.48
XMO3 ib_sum1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=6.96 pd=25.74 ps=51.48
XMO4 ib_thr pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=6.96 pd=25.74 ps=51.48
XMO5 ib_dbuf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=6.96 pd=25.74 ps=51.48
XMO6 ib_cp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=6.96 pd=25.74 ps=51.48
XMO7 ib_vco pgate vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=2 nf=6 ad=3.9 as=7.8 pd=28.62 ps=57.3 $ 12% up, for the drawn ring's wiring
XMO8 ib_reg pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=6.96 pd=25.74 ps=51.48

* wire loads
Cw_ngate ngate vss 3f
Cw_pgate pgate vss 10f
Cw_nsrc nsrc vss 2f
Cw_kick kick vss 1f
.ends bias
