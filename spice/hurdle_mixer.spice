* hurdle-mixer top level
.subckt hurdle_mixer vdd vss rf_in lo_p lo_n if_p if_n ibias en pre

xcore vdd vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs csr hm_core
xbleed vdd cg_d cs_d vb_bleed rd hm_bleed
xtia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre hm_tia
xbias vdd vss ibias en pre vb_cg vb_cs vb_bleed ib_tia vcm rd csr hm_bias

.ends hurdle_mixer
