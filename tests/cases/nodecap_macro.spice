* hurdle_mixer, extracted by Magic, with the own extractions of two leaves
.subckt hurdle_mixer vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q
X0 xcore.cg_s rf_in sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 xcore.cs_g xcore.cg_s sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 bb_p vss 60f
Cw1 bb_n bb_p 5f
Cw2 bb_n vss 65f
Cw3 bb_p xtia_tail 100f
Cw4 xtia_tail bb_n 100f
Cw5 lo_p vss 50f
Cw6 lo_n vss 49f
Cw7 lo_p bb_p 2f
Cw8 if_p vss 30f
Cw9 if_n vss 31f
Cw10 rf_in vss 262f
Cw11 rf_in xcore.cg_s 1.4p
Cw12 xcore.cg_s vss 60f
Cw13 xcore.cg_s xcore.cs_g 80f
Cw14 vcm vss 20f
Cw15 vcm en 3f
Cw16 bb_qp vss 70f
Cw17 bb_qp xtia_q_tail 100f
Cw18 bb_qn vss 71f
Cw19 xtia_q_tail bb_qn 100f
Cw20 lo_qp vss 55f
Cw21 lo_qn vss 47f
Cw22 if_qp vss 33f
Cw23 if_qn vss 35f
.ends
.subckt hm_core vdd vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs csr lo_qp lo_qn bb_qp bb_qn
X0 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 bb_p vss 50f
Cw1 bb_p bb_n 5f
Cw2 bb_n vss 52f
Cw3 lo_p vss 20f
Cw4 lo_n vss 19f
Cw5 rf_in vss 250f
Cw6 cg_s rf_in 1.4p
Cw7 bb_qp vss 55f
Cw8 bb_qn vss 57f
Cw9 lo_qp vss 21f
Cw10 lo_qn vss 18f
.ends
.subckt hm_tia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre
Cw0 bb_p tail 100f
Cw1 bb_n tail 100f
Cw2 if_p vss 26f
Cw3 if_n vss 27f
Cw4 vcm vss 9f
.ends
.subckt hm_bias vdd vss ibias en pre vb_cg vb_cs vb_bleed ib_tia vcm rd csr en_q ib_tia_q
Cw0 vcm vss 5f
Cw1 vcm en 2f
.ends
