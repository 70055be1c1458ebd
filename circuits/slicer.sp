* StrongARM slicer with threshold pair and SR output latch
.subckt slicer inp inn thp thn clk q qb vdd vss

* clocked tail
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
* input pair, 3 um2 a side for the 5 mV sigma
XM1 xn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XM2 xp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
* threshold pair, half width so k is near 1/2
* thp sits on the inn side so a positive thp-thn raises the threshold
XM3 xp thp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM4 xn thn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* regenerative latch
* longer than minimum because its mismatch refers to the input at about 1/3
XM5 outn outp xn vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.18 nf=1 ad=1.01 as=1.01 pd=7.58 ps=7.58
XM6 outp outn xp vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.18 nf=1 ad=1.01 as=1.01 pd=7.58 ps=7.58
* small, restores the high side only
XM7 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XM8 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* precharge while clk is low
XM9 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set and reset, light load on outn and outp
XM13 s outn vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XM14 s outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM15 r outp vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XM16 r outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
* taper to the pull-up drivers
XM17 sb s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 sb s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM19 rb r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 rb r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output drivers for 20 fF, both off during precharge
XM21 q sb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM22 q r vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM23 qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM24 qb s vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* weak keeper holds the decision through precharge
XM25 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM26 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM27 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM28 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
Cw_tail tail vss 2f
Cw_xn xn vss 2f
Cw_xp xp vss 2f
Cw_outn outn vss 3f
Cw_outp outp vss 3f
Cw_s s vss 1f
Cw_r r vss 1f
Cw_sb sb vss 1f
Cw_rb rb vss 1f
.ends slicer
