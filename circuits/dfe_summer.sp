* DFE summer: degenerated input pair plus one steered tap with a 6-bit current DAC
.subckt dfe_summer inp inn dp dn tap0 tap1 tap2 tap3 tap4 tap5 tap_sign outp outn ib vdd vss

* loads
XRLP vdd outp vss sky130_fd_pr__res_high_po w=2 l=5.85    $ 1.15k, 0.5 V drop at 0.87 mA
XRLN vdd outn vss sky130_fd_pr__res_high_po w=2 l=5.85    $ 1.15k, 0.5 V drop at 0.87 mA

* input pair with split tails
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ lvt keeps the tails out of triode at 1.2 V input
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRS sp sn vss sky130_fd_pr__res_high_po w=1 l=2.6    $ degeneration sets 0 dB
XMT1 sp ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=103    $ 103 DAC units, 340 uA, ratio holds over corners
XMT2 sn ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=103

* tap pair, its crossed copy and the dummy
* A bit that is off keeps its current in the dummy pair, which splits it evenly, so the output
* common mode does not move with the tap code.
XM3 outp dp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ fully steered at 190 uA
XM4 outn dn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ fully steered at 190 uA
XM3X outn dp tailx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same as XM3, drains swapped
XM4X outp dn tailx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 outp vdd dummy vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ matches tap pair load
XM6 outn vdd dummy vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ matches tap pair load

* bias
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6    $ six DAC units

* tap DAC sources
XMD0 cell0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1    $ 3 uA unit
XMD1 cell1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
XMD2 cell2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XMD3 cell3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
XMD4 cell4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
XMD5 cell5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32

* tap sign
* The sign switches sit below the tap pairs, so dp and dn see no extra device in their path and
* the pairs' common sources keep a small load.
XMSP tail signb code vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 80 mV at 190 uA, 1% off the tap full scale
XMSN tailx tap_sign code vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIPS signb tap_sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMINS signb tap_sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tap DAC steering
XMS0 cell0 tap0 code vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ small drop at 3 uA
XMS1 cell1 tap1 code vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 cell2 tap2 code vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 cell3 tap3 code vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ scaled with bit current
XMS4 cell4 tap4 code vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMS5 cell5 tap5 code vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMR0 cell0 tapb0 dummy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ mirror of the tap side
XMR1 cell1 tapb1 dummy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2 cell2 tapb2 dummy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR3 cell3 tapb3 dummy vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMR4 cell4 tapb4 dummy vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMR5 cell5 tapb5 dummy vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* code inverters
XMIP0 tapb0 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ static, minimum
XMIN0 tapb0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP1 tapb1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN1 tapb1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP2 tapb2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN2 tapb2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP3 tapb3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN3 tapb3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP4 tapb4 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN4 tapb4 tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP5 tapb5 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN5 tapb5 tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
Cw_outp outp vss 5f    $ run to the slicers
Cw_outn outn vss 5f
Cw_sp sp vss 2f
Cw_sn sn vss 2f
Cw_tail tail vss 2f
Cw_tailx tailx vss 2f
Cw_code code vss 3f
Cw_signb signb vss 1f
Cw_dummy dummy vss 3f
Cw_ib ib vss 5f
Cw_cell0 cell0 vss 1f
Cw_cell1 cell1 vss 1f
Cw_cell2 cell2 vss 1f
Cw_cell3 cell3 vss 1f
Cw_cell4 cell4 vss 1f
Cw_cell5 cell5 vss 1f
Cw_tapb0 tapb0 vss 1f
Cw_tapb1 tapb1 vss 1f
Cw_tapb2 tapb2 vss 1f
Cw_tapb3 tapb3 vss 1f
Cw_tapb4 tapb4 vss 1f
Cw_tapb5 tapb5 vss 1f

.ends dfe_summer
