* core as extracted: renumbered devices, split halves, a load in two units
.subckt hm_core vdd vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs csr lo_qp lo_qn bb_qp bb_qn
X0 cg_d vb_cg cg_s vss sky130_fd_pr__nfet_01v8 ad=13.92 pd=100.64 as=13.92 ps=100.64 w=6 l=0.18 nf=8
X1 cg_s vb_cg cg_d vss sky130_fd_pr__nfet_01v8 ad=13.92 pd=100.64 as=13.92 ps=100.64 w=6 l=0.18 nf=8
X2 cs_d cs_g vss vss sky130_fd_pr__nfet_01v8 ad=24.36 pd=174.96 as=24.36 ps=174.96 w=7 l=0.15 nf=12
X3 vss cs_g cs_d vss
+ sky130_fd_pr__nfet_01v8 ad=24.36 pd=174.96 as=24.36 ps=174.96 w=7 l=0.15 nf=12
X4 cs_g cg_s sky130_fd_pr__cap_mim_m3_1 w=15 l=30
X5 cs_g cg_s sky130_fd_pr__cap_mim_m3_1 w=15 l=30
X6 vb_cs cs_g vss sky130_fd_pr__res_high_po_0p69 l=9.5
X7 cg_s vss vss sky130_fd_pr__res_high_po_5p73 l=5.25
X8 vdd a_812_1044# vss sky130_fd_pr__res_high_po_2p85 l=4.34
X9 a_812_1044# cg_d vss sky130_fd_pr__res_high_po_2p85 l=4.34
X10 vdd cs_d vss sky130_fd_pr__res_high_po_2p85 l=4.13
X11 vdd vdd vss sky130_fd_pr__res_high_po_2p85 l=4.13
X12 q_cg lo_p bb_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=8
X13 bb_n lo_n q_cg vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=8
X14 q_cs lo_p bb_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=8
X15 q_cs lo_n bb_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=8
X23 q_cg lo_qp bb_qp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=8
X24 bb_qn lo_qn q_cg vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=8
X25 q_cs lo_qp bb_qn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=8
X26 q_cs lo_qn bb_qp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=8
X16 cg_d q_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X17 cs_d q_cs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X18 vb_cg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X19 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X20 vb_cg vb_cg rcg_s vss sky130_fd_pr__nfet_01v8 w=6 l=0.18
X21 rcg_s vss vss sky130_fd_pr__res_high_po_1p41 l=24.5
X22 csr vb_cs vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15
C0 cg_s vss 61.2f
C1 cs_g cg_s 2.1f
C2 q_cg lo_p 8.4f
.ends

.subckt hm_bleed vdd cg_d cs_d vb_bleed rd
XRbcg vdd bcg_s vdd sky130_fd_pr__res_high_po_5p73 l=16.84
XMbcg cg_d vb_bleed bcg_s vdd sky130_fd_pr__pfet_01v8_lvt w=130 l=0.5 nf=13
.ends hm_bleed

.subckt hm_tia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre
XMIP gn bb_p tail tail sky130_fd_pr__pfet_01v8_lvt w=1600 l=0.75 nf=320
XRFP bb_p if_p vss sky130_fd_pr__res_high_po_1p41 l=3.13   $ 1.0 kohm
XRFN bb_n if_n vss sky130_fd_pr__res_high_po_1p41 l=3.13
XRSP if_p sense vss sky130_fd_pr__res_high_po_0p35 l=21
.ends hm_tia

.subckt hm_bias vdd vss ibias en pre vb_cg vb_cs vb_bleed ib_tia vcm rd csr en_q ib_tia_q
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends hm_bias

.subckt hurdle_mixer vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q
xcore vdd vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs csr lo_qp lo_qn bb_qp bb_qn hm_core
xbleed vdd cg_d cs_d vb_bleed rd hm_bleed
xtia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre hm_tia
xtia_q vdd vss bb_qp bb_qn if_qp if_qn ib_tia_q vcm en_q pre hm_tia
xbias vdd vss ibias en pre vb_cg vb_cs vb_bleed ib_tia vcm rd csr en_q ib_tia_q hm_bias
.ends hurdle_mixer
