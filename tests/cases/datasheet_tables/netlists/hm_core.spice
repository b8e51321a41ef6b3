* hm_core, extracted by Magic
.subckt hm_core vdd vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs
.ends
