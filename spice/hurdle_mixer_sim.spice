* hurdle-mixer top level for simulation, with the wiring between the blocks
* The macro's routes as capacitors to vss, each the flat extraction of the drawn
* macro less the same net in the leaves' own extractions (nodecap.cap_NET_ff of
* the hm_macro signoff run of 2026-12-24 20:05 UTC, both quads and amplifiers
* drawn). LVS takes hurdle_mixer.spice, which has the same five instances and no
* ideal element.
.subckt hurdle_mixer vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q

xcore vdd vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs csr lo_qp lo_qn bb_qp bb_qn hm_core
xbleed vdd cg_d cs_d vb_bleed rd hm_bleed
xtia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre hm_tia
xtia_q vdd vss bb_qp bb_qn if_qp if_qn ib_tia_q vcm en_q pre hm_tia
xbias vdd vss ibias en pre vb_cg vb_cs vb_bleed ib_tia vcm rd csr en_q ib_tia_q hm_bias

* signal routes
cw_rf_in rf_in vss 4.2f         $ cap_rf_in_ff
cw_lo_p lo_p vss 25.43f         $ cap_lo_p_ff
cw_lo_n lo_n vss 27.39f         $ cap_lo_n_ff
cw_lo_qp lo_qp vss 27.39f       $ cap_lo_qp_ff
cw_lo_qn lo_qn vss 25.43f       $ cap_lo_qn_ff
cw_bb_p bb_p vss 12.32f         $ cap_bb_p_ff
cw_bb_n bb_n vss 11.55f         $ cap_bb_n_ff
cw_bb_qp bb_qp vss 11.56f       $ cap_bb_qp_ff
cw_bb_qn bb_qn vss 12.39f       $ cap_bb_qn_ff
cw_if_p if_p vss 4.9f           $ cap_if_p_ff
cw_if_n if_n vss 4.536f         $ cap_if_n_ff
cw_if_qp if_qp vss 4.914f       $ cap_if_qp_ff
cw_if_qn if_qn vss 5.284f       $ cap_if_qn_ff

* bleed drains
cw_cg_d cg_d vss 22.42f         $ cap_cg_d_ff
cw_cs_d cs_d vss 65.39f         $ cap_cs_d_ff

* bias and control lines
cw_vb_cg vb_cg vss 67.61f       $ cap_vb_cg_ff
cw_vb_cs vb_cs vss 80.34f       $ cap_vb_cs_ff
cw_csr csr vss 64.87f           $ cap_csr_ff
cw_vb_bleed vb_bleed vss 69.94f $ cap_vb_bleed_ff
cw_rd rd vss 58.22f             $ cap_rd_ff
cw_ib_tia ib_tia vss 68.03f     $ cap_ib_tia_ff
cw_ib_tia_q ib_tia_q vss 28.95f $ cap_ib_tia_q_ff
cw_vcm vcm vss 62.45f           $ cap_vcm_ff
cw_en en vss 70.86f             $ cap_en_ff
cw_en_q en_q vss 35.72f         $ cap_en_q_ff
cw_pre pre vss 72.37f           $ cap_pre_ff
cw_ibias ibias vss 2.665f       $ cap_ibias_ff

.ends hurdle_mixer
