* hurdle-mixer top level
.subckt hurdle_mixer vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q

xcore vdd vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs csr lo_qp lo_qn bb_qp bb_qn hm_core
xbleed vdd cg_d cs_d vb_bleed rd hm_bleed
xtia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre hm_tia
xtia_q vdd vss bb_qp bb_qn if_qp if_qn ib_tia_q vcm en_q pre hm_tia
xbias vdd vss ibias en pre vb_cg vb_cs vb_bleed ib_tia vcm rd csr en_q ib_tia_q hm_bias

.ends hurdle_mixer
