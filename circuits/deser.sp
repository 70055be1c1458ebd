* Grulock 1:8 deserialiser with word clocks and FD activity flags

* transmission-gate master-slave flop with clocked-inverter keepers, rising edge of c
.subckt deser_flop d q c cb vdd vss

* master, open while c is low
XMmn m cb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min size
XMmp m c d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbn mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1a k1p mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1b m cb k1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1c m c k1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1d k1n mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while c is high
XMsn s c mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsp s cb mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqp q s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMqn q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2a k2p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2b s c k2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2c s cb k2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2d k2n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Cw_m m vss 2f
Cw_mb mb vss 2f
Cw_s s vss 2f
Cw_k1p k1p vss 1f
Cw_k1n k1n vss 1f
Cw_k2p k2p vss 1f
Cw_k2n k2n vss 1f
.ends deser_flop

* the same flop with a 2x output
.subckt deser_flop_x2 d q c cb vdd vss

* master, open while c is low
XMmn m cb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min size
XMmp m c d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbn mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1a k1p mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1b m cb k1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1c m c k1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1d k1n mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while c is high
XMsn s c mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsp s cb mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqp q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMqn q s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMk2a k2p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2b s c k2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2c s cb k2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2d k2n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Cw_m m vss 2f
Cw_mb mb vss 2f
Cw_s s vss 2f
Cw_k1p k1p vss 1f
Cw_k1n k1n vss 1f
Cw_k2p k2p vss 1f
Cw_k2n k2n vss 1f
.ends deser_flop_x2

* inverters
.subckt deser_inv a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min size
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends deser_inv

.subckt deser_inv_x2 a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends deser_inv_x2

.subckt deser_clock_inv a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends deser_clock_inv

.subckt deser_pin_driver a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends deser_pin_driver

* hold delay, two inverters
.subckt deser_delay a y vdd vss
XMp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long L to add delay
XMn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_mid mid vss 2f
.ends deser_delay

* 2:1 mux, y = a when sel is high, else b
.subckt deser_mux a b y sel selb vdd vss
XMan y sel a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min size pass gates
XMap y selb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbn y selb b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp y sel b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends deser_mux

* counter bit, toggles on the rising edge of c while t is high
.subckt deser_toggle t tb q c cb vdd vss
Xmux qn q d t tb vdd vss deser_mux
Xflop d q c cb vdd vss deser_flop_x2  $ 2x output for the clk_word buffer and gates, the same in b2 to match b1
Xinv q qn vdd vss deser_inv
Cw_d d vss 2f
Cw_qn qn vss 2f
.ends deser_toggle

* word register bit, takes a on the rising edge of c while load is high and holds otherwise
.subckt deser_word_bit a q load load_n c cb vdd vss
Xmux a q w load load_n vdd vss deser_mux
Xflop w q c cb vdd vss deser_flop_x2  $ 2x output for the 10 fF logic pin
Cw_w w vss 2f
.ends deser_word_bit

* FD activity flag, f sampled on both clocks into a sticky flag cleared at each load
.subckt deser_flag f ck4 ck4b c cb load load_n flag vdd vss
Xsample0 f sample0 c cb vdd vss deser_flop
Xsample4 f sample4 ck4 ck4b vdd vss deser_flop

* any activity since the last load
XMa1 any_x1 sticky vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 4x pmos for the three-high stack
XMa2 any_x2 sample0 any_x1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMa3 any_n sample4 any_x2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMa4 any_n sticky vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa5 any_n sample0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa6 any_n sample4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xany any_n any vdd vss deser_inv

* sticky flag, cleared on load
XMs1 sticky_x load vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMs2 sticky_d any_n sticky_x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMs3 sticky_d load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4 sticky_d any_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsticky sticky_d sticky c cb vdd vss deser_flop

Xword any flag load load_n c cb vdd vss deser_word_bit

Cw_sample0 sample0 vss 2f
Cw_sample4 sample4 vss 2f
Cw_any_n any_n vss 2f
Cw_any any vss 2f
Cw_any_x1 any_x1 vss 1f
Cw_any_x2 any_x2 vss 1f
Cw_sticky sticky vss 2f
Cw_sticky_d sticky_d vss 2f
Cw_sticky_x sticky_x vss 1f
.ends deser_flag

.subckt deser d0 d1 er ck0 ck4 fup fdn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 eout2 eout3 fact_up fact_dn clk_word clk_core vdd vss

* rank A clocks, taken straight from the pins to keep the hold time short
Xra_cb ck0 ra_cb vdd vss deser_inv_x2  $ local complement for the two rank A flops
Xrd_cb ck4 rd_cb vdd vss deser_inv_x2  $ local complement for the ck4 flops

* ck0 tree for rank B, shift register, word register and counter
Xck0_n ck0 ck0_n vdd vss deser_clock_inv  $ modest load on the ring buffer

* phase splitter, the always-on pass gate matches the inverter so c0 and c0b cross together
Xck0_p ck0_n ck0_p vdd vss deser_clock_inv
XMdn ck0_d vdd ck0_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay match for ck0_p
XMdp ck0_d vss ck0_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMc0p c0 ck0_d vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ drives 33 flops
XMc0n c0 ck0_d vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMc0bp c0b ck0_p vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16  $ drives 33 flops
XMc0bn c0b ck0_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* rank A, even data and error on ck0, odd data on ck4
Xae d0 ae_q ck0 ra_cb vdd vss deser_flop  $ min size, hold set by ra_cb delay
Xar er ar_q ck0 ra_cb vdd vss deser_flop
Xao d1 ao_q ck4 rd_cb vdd vss deser_flop  $ min size, 0.8 ns setup into rank B

* hold delay, rank A switches on the pin clock while rank B waits for the ck0 tree
Xae_h ae_q ae_h vdd vss deser_delay
Xar_h ar_q ar_h vdd vss deser_delay

* rank B, first pair of the shift register
Xs0e ae_h s0e_q c0 c0b vdd vss deser_flop  $ min size, over 1 ns of setup slack
Xs0o ao_q s0o_q c0 c0b vdd vss deser_flop
Xs0r ar_h s0r_q c0 c0b vdd vss deser_flop

* shift register, three more pairs
Xs1e s0e_q s1e_q c0 c0b vdd vss deser_flop
Xs1o s0o_q s1o_q c0 c0b vdd vss deser_flop
Xs1r s0r_q s1r_q c0 c0b vdd vss deser_flop
Xs2e s1e_q s2e_q c0 c0b vdd vss deser_flop
Xs2o s1o_q s2o_q c0 c0b vdd vss deser_flop
Xs2r s1r_q s2r_q c0 c0b vdd vss deser_flop
Xs3e s2e_q s3e_q c0 c0b vdd vss deser_flop
Xs3o s2o_q s3o_q c0 c0b vdd vss deser_flop
Xs3r s2r_q s3r_q c0 c0b vdd vss deser_flop

* divide by 8 counter, clk_word = not b1, clk_core = not b2
Xb0 b0_n b0_q c0 c0b vdd vss deser_flop
Xb0_n b0_q b0_n vdd vss deser_inv
Xb1 b0_q b0_n b1_q c0 c0b vdd vss deser_toggle  $ b1 toggles when b0 is high
XMcy1 cy_n b0_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos for the stack
XMcy2 cy_n b1_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcy3 cy_n b0_q cy_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcy4 cy_x b1_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcy cy_n cy vdd vss deser_inv
Xb2 cy cy_n b2_q c0 c0b vdd vss deser_toggle  $ b2 toggles when b0 and b1 are high
Xclk_word b1_q clk_word vdd vss deser_pin_driver  $ drives the logic clock pin
Xclk_core b2_q clk_core vdd vss deser_pin_driver  $ same as clk_word to match delay

* word load on the edge where clk_word falls, b1 b0 = 01
XMl1 load_x b1_q vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14  $ wide pmos stack, the load must settle within a ck0 period at ss, -40 C
XMl2 load b0_n load_x vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XMl3 load b1_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl4 load b0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlp load_n load vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ drives 14 mux gates
XMln load_n load vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* word register
Xdout0 s3e_q dout0 load load_n c0 c0b vdd vss deser_word_bit
Xdout1 s3o_q dout1 load load_n c0 c0b vdd vss deser_word_bit
Xdout2 s2e_q dout2 load load_n c0 c0b vdd vss deser_word_bit
Xdout3 s2o_q dout3 load load_n c0 c0b vdd vss deser_word_bit
Xdout4 s1e_q dout4 load load_n c0 c0b vdd vss deser_word_bit
Xdout5 s1o_q dout5 load load_n c0 c0b vdd vss deser_word_bit
Xdout6 s0e_q dout6 load load_n c0 c0b vdd vss deser_word_bit
Xdout7 s0o_q dout7 load load_n c0 c0b vdd vss deser_word_bit
Xeout0 s3r_q eout0 load load_n c0 c0b vdd vss deser_word_bit
Xeout1 s2r_q eout1 load load_n c0 c0b vdd vss deser_word_bit
Xeout2 s1r_q eout2 load load_n c0 c0b vdd vss deser_word_bit
Xeout3 s0r_q eout3 load load_n c0 c0b vdd vss deser_word_bit

* FD activity, fup and fdn sampled on both clocks into flags cleared at each load
Xfact_up fup ck4 rd_cb c0 c0b load load_n fact_up vdd vss deser_flag
Xfact_dn fdn ck4 rd_cb c0 c0b load load_n fact_dn vdd vss deser_flag

* estimated wire loads
Cw_ra_cb ra_cb vss 5f
Cw_rd_cb rd_cb vss 8f
Cw_ck0_n ck0_n vss 4f
Cw_ck0_p ck0_p vss 2f
Cw_ck0_d ck0_d vss 2f
Cw_c0 c0 vss 30f
Cw_c0b c0b vss 30f
Cw_ae_q ae_q vss 2f
Cw_ar_q ar_q vss 2f
Cw_ao_q ao_q vss 2f
Cw_ae_h ae_h vss 2f
Cw_ar_h ar_h vss 2f
Cw_s0e_q s0e_q vss 2f
Cw_s0o_q s0o_q vss 2f
Cw_s0r_q s0r_q vss 2f
Cw_s1e_q s1e_q vss 2f
Cw_s1o_q s1o_q vss 2f
Cw_s1r_q s1r_q vss 2f
Cw_s2e_q s2e_q vss 2f
Cw_s2o_q s2o_q vss 2f
Cw_s2r_q s2r_q vss 2f
Cw_s3e_q s3e_q vss 2f
Cw_s3o_q s3o_q vss 2f
Cw_s3r_q s3r_q vss 2f
Cw_b0_q b0_q vss 2f
Cw_b0_n b0_n vss 2f
Cw_b1_q b1_q vss 2f
Cw_b2_q b2_q vss 2f
Cw_cy cy vss 2f
Cw_cy_n cy_n vss 2f
Cw_cy_x cy_x vss 1f
Cw_load load vss 15f
Cw_load_n load_n vss 15f
Cw_load_x load_x vss 1f

.ends deser
