* StrongARM slicer with threshold pair and SR output latch
.subckt slicer inp inn thp thn clk q qb vdd vss

* clocked tail and drain switches
* While clk is low the pair's drains are cut off from the latch and the tail is held about 0.8 V
* below the input common mode, so both input devices stay inverted through reset and their channel
* charge hardly changes at the edge. A tail left to float up to the higher input turns the other
* device off, and the charge it then draws at the edge took 30% of the summer's signal.
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2    $ 340 ps clock to q at ss
XMSN xn clk yn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2    $ small drop in series with the pair
XMSP xp clk yp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* input pair, 3 um2 a side for the 5 mV sigma
XM1 yn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XM2 yp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
* threshold pair, a copy of the input pair, so the trip point follows thp-thn one for one
* thp sits on the inn side so a positive thp-thn raises the threshold
XM3 yp thp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XM4 yn thn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* tail level in reset
* The follower's drain is clkb, so it lifts the tail only while clk is low and helps pull it
* down while clk is high. Its level tracks the input devices' threshold over corners.
XMCN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMF clkb vbg tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2    $ tail at 0.44 V by the edge at tt
XMB vbg vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ about 1.4 uA
XMD1 vbg vbg vmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2    $ two thresholds, 1.25 V at tt
XMD2 vmid vmid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XMK vss vbg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 35 fF against clkb's coupling

* regenerative latch
* wider than minimum because its mismatch refers to the input at about 0.4
XM5 outn outp xn vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.18 ad=1.31 as=1.31 pd=9.58 ps=9.58
XM6 outp outn xp vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.18 ad=1.31 as=1.31 pd=9.58 ps=9.58
* small, restores the high side only
XM7 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XM8 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* precharge while clk is low
XM9 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set and reset, light load on outn and outp
XM13 s outn vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XM14 s outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM15 r outp vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XM16 r outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* taper to the pull-up drivers
XM17 sb s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 sb s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM19 rb r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 rb r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output drivers for 20 fF, both off during precharge
XM21 q sb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM22 q r vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM23 qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM24 qb s vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* weak keeper holds the decision through precharge
XM25 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM26 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM27 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM28 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
Cw_tail tail vss 2f
Cw_yn yn vss 1f
Cw_yp yp vss 1f
Cw_xn xn vss 2f
Cw_xp xp vss 2f
Cw_outn outn vss 3f
Cw_outp outp vss 3f
Cw_clkb clkb vss 1f
Cw_vbg vbg vss 1f
Cw_s s vss 1f
Cw_r r vss 1f
Cw_sb sb vss 1f
Cw_rb rb vss 1f
.ends slicer
