* hm_core, extracted by Magic
.subckt hm_core vdd vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs
X0 q_cs lo_p bb_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X1 q_cg lo_n bb_n vss sky130_fd_pr__nfet_01v8_lvt ad=0.99 pd=6.33 as=1.86 ps=12.62 w=6 l=0.15
X2 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 cs_g cg_s sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 cg_d q_cg sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 cs_d q_cs sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 rf_in vss 250f
Cw1 cg_s vss 60e-15
Cw2 cg_s rf_in 1.4p
Cw3 cg_s cs_g 80f
Cw4 vss q_cg 100f
Cw5 q_cg cg_d 550f
Cw6 q_cg bb_p 20f
Cw7 q_cs vss 130f
+
Cw8 lo_p vss 10f
Cw9 lo_n q_cg 5f
.ends
.subckt hm_tia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre
Cwbbp bb_p vss 30f
.ends
