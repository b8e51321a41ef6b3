* hm_tia, extracted by Magic
.subckt hm_tia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre
X0 gn bb_p tail tail sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=42.3 as=5.8 ps=42.3 w=20 l=0.75
X1 if_p gp vss vss sky130_fd_pr__nfet_01v8 ad=5.8 pd=42.3 as=5.8 ps=42.3 w=20 l=0.5
X2 vss gn if_n vss sky130_fd_pr__nfet_01v8 ad=5.8 pd=42.3 as=5.8 ps=42.3 w=20 l=0.5
X3 zp if_p sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X4 if_n zn sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X5 bb_p if_p sky130_fd_pr__cap_mim_m3_1 l=21 w=21
X6 bb_p if_p vss sky130_fd_pr__res_high_po_1p41 l=5.41
X7 bb_n if_n vss sky130_fd_pr__res_high_po_1p41 l=5.41
C0 if_p vss 12.5f
C1 zp if_p 0.8f
.ends
