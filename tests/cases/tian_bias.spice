* bias block, reduced to the cs servo
.subckt hm_bias vdd vss ibias en pre vb_cg vb_cs vb_bleed ib_tia vcm
XMrcs csr vb_cs vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15
XCcsb vb_cs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMi4 vb_cs tgt cs_t vss
+ sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
XMl4 vb_cs cs_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2
XMoffcs vb_cs en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends hm_bias
