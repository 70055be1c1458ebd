* Grulock half-rate Alexander phase detector, retimed to ck0 and ck4

* local clock buffer, one small gate load on a VCO phase
.subckt bbpd_clock_buffer ck c vdd vss
XMan cn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, about 2 fF on the phase
XMap cn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbn c cn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives about 20 gates of the registers and slots
XMbp c cn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_cn cn vss 1f
.ends bbpd_clock_buffer

* input buffer, complement and true of a held decision
.subckt bbpd_input_buffer d n t vdd vss
XMan n d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum load on the slicer latch
XMap n d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbn t n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp t n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bbpd_input_buffer

* AOI22, y = !(a b + c d)
.subckt bbpd_aoi22 a b c d y vdd vss
XMna y a sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb sa b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnc y c sc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnd sc d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpc y c mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd y d mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_sa sa vss 1f
Cw_sc sc vss 1f
Cw_mid mid vss 1f
.ends bbpd_aoi22

* transmission gate, on while en is high
.subckt bbpd_tgate a b en enb vdd vss
XMn a en b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp a enb b vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bbpd_tgate

* clocked inverter, drives y while en is high
.subckt bbpd_clocked_inverter a y en enb vdd vss
XMn1 y en sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak keeper
XMn0 sn a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp1 y enb sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp0 sp a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_sn sn vss 1f
Cw_sp sp vss 1f
.ends bbpd_clocked_inverter

* master-slave flip-flop, rising edge of ck, ckb its complement
* qn is the slave storage node itself, not a buffered output.
.subckt bbpd_flop d ck ckb q qn vdd vss

* master, open while ck is low
Xtm d m1 ckb ck vdd vss bbpd_tgate
XMimn m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMimp m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkm m2 m1 ck ckb vdd vss bbpd_clocked_inverter

* slave, open while ck is high
Xts m2 qn ck ckb vdd vss bbpd_tgate
XMisn q qn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMisp q qn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xks q qn ckb ck vdd vss bbpd_clocked_inverter

Cw_m1 m1 vss 1f
Cw_m2 m2 vss 1f
.ends bbpd_flop

* two-input NOR, a on the supply side of the stack
.subckt bbpd_nor2 a b y vdd vss
XMp0 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1 y b mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMn0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn1 y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_mid mid vss 1f
.ends bbpd_nor2

* AOI222, y = !(a0 b0 + a1 b1 + a2 b2)
.subckt bbpd_aoi222 a0 b0 a1 b1 a2 b2 y vdd vss
XMn0a y a0 n0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn0b n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1a y a1 n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1b n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2a y a2 n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2b n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0a p0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp0b p0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp1a p1 a1 p0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp1b p1 b1 p0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp2a y a2 p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp2b y b2 p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_n0 n0 vss 1f
Cw_n1 n1 vss 1f
Cw_n2 n2 vss 1f
Cw_p0 p0 vss 1f
Cw_p1 p1 vss 1f
.ends bbpd_aoi222

.subckt bbpd d0 d1 e0 e1 ck0 ck4 up dn vdd vss

* local clock buffers
Xck0 ck0 c0 vdd vss bbpd_clock_buffer
Xck4 ck4 c4 vdd vss bbpd_clock_buffer

* input buffers
Xd0 d0 d0n d0t vdd vss bbpd_input_buffer
Xe0 e0 e0n e0t vdd vss bbpd_input_buffer
Xd1 d1 d1n d1t vdd vss bbpd_input_buffer
Xe1 e1 e1n e1t vdd vss bbpd_input_buffer

* XOR tests, even pair d0 e0 d1 and odd pair d1 e1 next d0
Xxa1 d0t e0t d0n e0n xa1 vdd vss bbpd_aoi22
Xxa2 e0t d1t e0n d1n xa2 vdd vss bbpd_aoi22
Xxb1 d1t e1t d1n e1n xb1 vdd vss bbpd_aoi22
Xxb2 e1t d0t e1n d0n xb2 vdd vss bbpd_aoi22

* even pair retimed at ck0, while d0 is still held and d1 has settled
Xfa1 xa1 c0 c4 qa1 qa1n vdd vss bbpd_flop
Xfa2 xa2 c0 c4 qa2 qa2n vdd vss bbpd_flop

* odd pair retimed at ck4
Xfb1 xb1 c4 c0 qb1 qb1n vdd vss bbpd_flop
Xfb2 xb2 c4 c0 qb2 qb2n vdd vss bbpd_flop

* up when the edge sample differs from the earlier bit only, dn when only from the later one
Xua qa1n qa2 upa vdd vss bbpd_nor2
Xda qa1 qa2n dna vdd vss bbpd_nor2
Xub qb1n qb2 upb vdd vss bbpd_nor2
Xdb qb1 qb2n dnb vdd vss bbpd_nor2

* output slots, the even decision while ck4 is high and the odd one while ck0 is high
* Each register changes only in the half period it is not shown. The third
* product holds the output through the clock crossing when both slots agree.
Xmu c4 upa c0 upb upa upb upn vdd vss bbpd_aoi222
XMun up upn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ falls faster than it rises, so up and dn never overlap at a slot change
XMup up upn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmd c4 dna c0 dnb dna dnb dnn vdd vss bbpd_aoi222
XMdn dn dnn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdp dn dnn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire loads
Cw_c0 c0 vss 5f
Cw_c4 c4 vss 5f
Cw_d0n d0n vss 2f
Cw_d0t d0t vss 2f
Cw_e0n e0n vss 2f
Cw_e0t e0t vss 2f
Cw_d1n d1n vss 2f
Cw_d1t d1t vss 2f
Cw_e1n e1n vss 2f
Cw_e1t e1t vss 2f
Cw_xa1 xa1 vss 1f
Cw_xa2 xa2 vss 1f
Cw_xb1 xb1 vss 1f
Cw_xb2 xb2 vss 1f
Cw_qa1n qa1n vss 1f
Cw_qa1 qa1 vss 1f
Cw_qa2n qa2n vss 1f
Cw_qa2 qa2 vss 1f
Cw_qb1n qb1n vss 1f
Cw_qb1 qb1 vss 1f
Cw_qb2n qb2n vss 1f
Cw_qb2 qb2 vss 1f
Cw_upa upa vss 1f
Cw_dna dna vss 1f
Cw_upb upb vss 1f
Cw_dnb dnb vss 1f
Cw_upn upn vss 1f
Cw_dnn dnn vss 1f
.ends bbpd
