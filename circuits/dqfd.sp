* Half-rate digital quadricorrelator frequency detector

* unit inverter
.subckt dqfd_inv a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dqfd_inv

* inverter at twice the unit
.subckt dqfd_inv2 a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dqfd_inv2

* two inverters in a chain, both outputs used
.subckt dqfd_buffer a mid y vdd vss
XMp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dqfd_buffer

* phase buffer, one stage
.subckt dqfd_phase_buffer ck ck_s vdd vss
XMp ck_s ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ inverted copy, xor of two is unchanged
XMn ck_s ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dqfd_phase_buffer

* latch, transparent while en is high, y = not d held by a clocked keeper
.subckt dqfd_latch d y en en_n vdd vss
XMpn d en x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pass gate, near min
XMpp d en_n x vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMfp y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ forward inverter
XMfn y x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMkp keep_p y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMkq x en keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkr x en_n keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkn keep_n y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_x x vss 1f
Cw_keep_p keep_p vss 1f
Cw_keep_n keep_n vss 1f
.ends dqfd_latch

* master-slave flop on the rising edge of ck
.subckt dqfd_flop d q ck ck_n vdd vss
Xmaster d mid ck_n ck vdd vss dqfd_latch
Xslave mid q ck ck_n vdd vss dqfd_latch
Cw_mid mid vss 1f
.ends dqfd_flop

* double-edge sampler of one phase
.subckt dqfd_sampler ck din_t din_b s s_n vdd vss

* rise latch open while din is low, holds the sample taken at the rising data edge
Xrise ck rise din_b din_t vdd vss dqfd_latch

* fall latch open while din is high
Xfall ck fall din_t din_b vdd vss dqfd_latch

XMrn rise din_t s_m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ mux picks the closed latch
XMrp rise din_b s_m vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfn fall din_b s_m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMfp fall din_t s_m vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer, the only load on the mux node, both phases drive an xor
Xout s_m s s_n vdd vss dqfd_buffer

Cw_rise rise vss 1f
Cw_fall fall vss 1f
Cw_s_m s_m vss 1f
.ends dqfd_sampler

* y = a xor b as and-or-invert of both phases
.subckt dqfd_xor a a_n b b_n y vdd vss
XMna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pairs, 2x
XMnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnc y a_n n2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnd n2 b_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpc y a_n p1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd y b_n p1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_n1 n1 vss 1f
Cw_n2 n2 vss 1f
Cw_p1 p1 vss 1f
.ends dqfd_xor

* nor gates, input a nearest vdd
.subckt dqfd_nor2 a b y vdd vss
XMpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 in series
XMpb y b p1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_p1 p1 vss 1f
.ends dqfd_nor2

.subckt dqfd_nor3 a b c y vdd vss
XMpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 3 in series
XMpb p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpc y c p2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_p1 p1 vss 1f
Cw_p2 p2 vss 1f
.ends dqfd_nor3

.subckt dqfd_nor4 a b c d y vdd vss
XMpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series, 2x width
XMpb p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpc p3 c p2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd y d p3 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnd y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_p1 p1 vss 1f
Cw_p2 p2 vss 1f
Cw_p3 p3 vss 1f
.ends dqfd_nor4

.subckt dqfd din cka ckb ckc ckd fup fdn vdd vss

* data edge buffer and phase splitter, drives 16 pass gates and keepers
* din_b takes a pass gate where din_t takes an inverter, so both phases cross together. With
* one-stage phase buffers this puts the sampling boundary within 20 ps of cka.
Xdin_x din din_x vdd vss dqfd_inv
Xdin_t din_x din_t vdd vss dqfd_inv2
XMyn din vdd din_y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ always on, matches one inverter delay
XMyp din vss din_y vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdin_b din_y din_b vdd vss dqfd_inv2
XMbp din_b din_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak cross pair pulls the phases together
XMbn din_b din_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp din_t din_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn din_t din_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase buffers
Xphase_a cka cka_s vdd vss dqfd_phase_buffer
Xphase_b ckb ckb_s vdd vss dqfd_phase_buffer
Xphase_c ckc ckc_s vdd vss dqfd_phase_buffer
Xphase_d ckd ckd_s vdd vss dqfd_phase_buffer

* double-edge samplers
Xsample_a cka_s din_t din_b sa sa_n vdd vss dqfd_sampler
Xsample_b ckb_s din_t din_b sb sb_n vdd vss dqfd_sampler
Xsample_c ckc_s din_t din_b sc sc_n vdd vss dqfd_sampler
Xsample_d ckd_s din_t din_b sd sd_n vdd vss dqfd_sampler

* quadrant bits, i = a xor c, q = b xor d
Xxor_i sa sa_n sc sc_n xor_i vdd vss dqfd_xor
Xxor_q sb sb_n sd sd_n xor_q vdd vss dqfd_xor

* i buffer, drives four register inputs
Xiq_i_n xor_i iq_i_n vdd vss dqfd_inv2
Xiq_i iq_i_n iq_i vdd vss dqfd_inv2

* q buffer
Xiq_q_n xor_q iq_q_n vdd vss dqfd_inv
Xiq_q iq_q_n iq_q vdd vss dqfd_inv2

* register clock from cka, drives ten registers
Xreg_ck cka reg_ck_b reg_ck vdd vss dqfd_buffer

* last quadrant, taken on both edges of cka
Xrise_i iq_i rise_i reg_ck reg_ck_b vdd vss dqfd_flop
Xrise_q iq_q rise_q reg_ck reg_ck_b vdd vss dqfd_flop
Xfall_i iq_i fall_i reg_ck_b reg_ck vdd vss dqfd_flop
Xfall_q iq_q fall_q reg_ck_b reg_ck vdd vss dqfd_flop
Xrise_i_n rise_i rise_i_n vdd vss dqfd_inv
Xfall_i_n fall_i fall_i_n vdd vss dqfd_inv

* rotation seen at cka falling, last state from cka rising, held on cka rising
* slip_fu is q1 then q4, edges moved early and data fast
* slip_fd is q4 then q1, edges moved late and data slow
Xslip_fu rise_q fall_q rise_i_n fall_i slip_fu vdd vss dqfd_nor4
Xslip_fd rise_q fall_q rise_i fall_i_n slip_fd vdd vss dqfd_nor4
Xheld_fu slip_fu held_fu reg_ck reg_ck_b vdd vss dqfd_flop
Xheld_fd slip_fd held_fd reg_ck reg_ck_b vdd vss dqfd_flop

* rotation seen at cka rising, held on cka falling
Xslip_ru fall_q rise_q fall_i_n rise_i slip_ru vdd vss dqfd_nor4
Xslip_rd fall_q rise_q fall_i rise_i_n slip_rd vdd vss dqfd_nor4
Xheld_ru slip_ru held_ru reg_ck_b reg_ck vdd vss dqfd_flop
Xheld_rd slip_rd held_rd reg_ck_b reg_ck vdd vss dqfd_flop

* merge both halves, opposite events in one period cancel
Xany_up_n held_fu held_ru any_up_n vdd vss dqfd_nor2
Xany_dn_n held_fd held_rd any_dn_n vdd vss dqfd_nor2
Xslip_up any_up_n held_fd held_rd slip_up vdd vss dqfd_nor3
Xslip_dn any_dn_n held_fu held_ru slip_dn vdd vss dqfd_nor3

* event registers on cka rising, hold each event one period
Xup_q slip_up up_q reg_ck reg_ck_b vdd vss dqfd_flop
Xdn_q slip_dn dn_q reg_ck reg_ck_b vdd vss dqfd_flop

* output drivers, about 20 fF of pump and deserialiser load
Xup_b up_q up_b vdd vss dqfd_inv
Xfup up_b fup vdd vss dqfd_inv2
Xdn_b dn_q dn_b vdd vss dqfd_inv
Xfdn dn_b fdn vdd vss dqfd_inv2

* estimated wiring
Cw_din_x din_x vss 3f
Cw_din_y din_y vss 3f
Cw_din_b din_b vss 3f
Cw_din_t din_t vss 3f
Cw_cka_s cka_s vss 2f
Cw_ckb_s ckb_s vss 2f
Cw_ckc_s ckc_s vss 2f
Cw_ckd_s ckd_s vss 2f
Cw_sa sa vss 1f
Cw_sa_n sa_n vss 1f
Cw_sb sb vss 1f
Cw_sb_n sb_n vss 1f
Cw_sc sc vss 1f
Cw_sc_n sc_n vss 1f
Cw_sd sd vss 1f
Cw_sd_n sd_n vss 1f
Cw_xor_i xor_i vss 1f
Cw_xor_q xor_q vss 1f
Cw_iq_i_n iq_i_n vss 2f
Cw_iq_i iq_i vss 2f
Cw_iq_q_n iq_q_n vss 2f
Cw_iq_q iq_q vss 2f
Cw_reg_ck_b reg_ck_b vss 3f
Cw_reg_ck reg_ck vss 3f
Cw_rise_i rise_i vss 1f
Cw_rise_q rise_q vss 1f
Cw_fall_i fall_i vss 1f
Cw_fall_q fall_q vss 1f
Cw_rise_i_n rise_i_n vss 1f
Cw_fall_i_n fall_i_n vss 1f
Cw_slip_fu slip_fu vss 1f
Cw_slip_fd slip_fd vss 1f
Cw_held_fu held_fu vss 1f
Cw_held_fd held_fd vss 1f
Cw_slip_ru slip_ru vss 1f
Cw_slip_rd slip_rd vss 1f
Cw_held_ru held_ru vss 1f
Cw_held_rd held_rd vss 1f
Cw_any_up_n any_up_n vss 1f
Cw_any_dn_n any_dn_n vss 1f
Cw_slip_up slip_up vss 1f
Cw_slip_dn slip_dn vss 1f
Cw_up_q up_q vss 1f
Cw_dn_q dn_q vss 1f
Cw_up_b up_b vss 1f
Cw_dn_b dn_b vss 1f
.ends dqfd
