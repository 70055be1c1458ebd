* Error threshold DAC: 6-bit differential level around the summer common mode
.subckt thr_dac thr0 thr1 thr2 thr3 thr4 thr5 thp thn ib vdd vss

* loads
* The 63-unit offset in thn and the steered code units keep 126 uA in the shared resistor at every
* code, so the common mode stays put while thp-thn runs from 0 to 2 R times the code current.
* Every resistor is one 1.55k unit, so the common mode keeps tracking the summer's loads.
XRC vdd com vss sky130_fd_pr__res_high_po w=2 l=8.25    $ shared unit, 195 mV at 126 uA
XRP1 com thpa vss sky130_fd_pr__res_high_po w=2 l=8.25    $ three units, 4.65k, 9.4 mV per code
XRP2 thpa thpb vss sky130_fd_pr__res_high_po w=2 l=8.25
XRP3 thpb thp vss sky130_fd_pr__res_high_po w=2 l=8.25
XRN1 com thna vss sky130_fd_pr__res_high_po w=2 l=8.25
XRN2 thna thnb vss sky130_fd_pr__res_high_po w=2 l=8.25
XRN3 thnb thn vss sky130_fd_pr__res_high_po w=2 l=8.25

* bias
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=20    $ 20 units, 1 uA each

* offset into thn
XMO celloff ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=63    $ cancels the code-0 imbalance
XMNO celloff vdd thn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=63    $ always on, copies the steering cascode

* code sources
XMD0 cell0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1    $ 1 uA unit, long L for output resistance
XMD1 cell1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
XMD2 cell2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XMD3 cell3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
XMD4 cell4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
XMD5 cell5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32

* steering, bit high sends its current to thn
* The switches run saturated at one current density, so they also cascode the sources and every
* cell node sits at the same voltage whichever side it feeds.
XMN0 cell0 thr0 thn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1    $ one unit per uA
XMP0 cell0 thrb0 thp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMN1 cell1 thr1 thn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
XMP1 cell1 thrb1 thp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
XMN2 cell2 thr2 thn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XMP2 cell2 thrb2 thp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XMN3 cell3 thr3 thn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
XMP3 cell3 thrb3 thp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
XMN4 cell4 thr4 thn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
XMP4 cell4 thrb4 thp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
XMN5 cell5 thr5 thn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
XMP5 cell5 thrb5 thp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32

* code inverters
XMIP0 thrb0 thr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ static, minimum
XMIN0 thrb0 thr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP1 thrb1 thr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN1 thrb1 thr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP2 thrb2 thr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN2 thrb2 thr2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP3 thrb3 thr3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN3 thrb3 thr3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP4 thrb4 thr4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN4 thrb4 thr4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP5 thrb5 thr5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN5 thrb5 thr5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
Cw_thp thp vss 5f    $ run to the error slicer
Cw_thn thn vss 5f
Cw_com com vss 2f
Cw_thpa thpa vss 1f
Cw_thpb thpb vss 1f
Cw_thna thna vss 1f
Cw_thnb thnb vss 1f
Cw_celloff celloff vss 2f
Cw_ib ib vss 5f
Cw_cell0 cell0 vss 1f
Cw_cell1 cell1 vss 1f
Cw_cell2 cell2 vss 1f
Cw_cell3 cell3 vss 1f
Cw_cell4 cell4 vss 1f
Cw_cell5 cell5 vss 1f
Cw_thrb0 thrb0 vss 1f
Cw_thrb1 thrb1 vss 1f
Cw_thrb2 thrb2 vss 1f
Cw_thrb3 thrb3 vss 1f
Cw_thrb4 thrb4 vss 1f
Cw_thrb5 thrb5 vss 1f

.ends thr_dac
