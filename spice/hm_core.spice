.subckt hm_core vdd vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs csr lo_qp lo_qn bb_qp bb_qn

* input dc block, bottom plates on rf_in
XCin1 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 17 x 1.84 pF keeps s11 inside the band edge
XCin2 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin3 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin4 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin5 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin6 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin7 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin8 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin9 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin10 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin11 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin12 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin13 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin14 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin15 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin16 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCin17 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRb cg_s vss vss sky130_fd_pr__res_high_po_5p73 l=5.25   $ 370 ohm

* junction areas: ad = as = 0.29 w, pd = ps = 2 (w + 0.29 nf)

* common gate, two halves on the outside of the group
XMcga cg_d vb_cg cg_s vss sky130_fd_pr__nfet_01v8 w=48 l=0.18 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64   $ gm + gmb near 17 mS for both halves sets the 50 ohm match
XMcgb cg_d vb_cg cg_s vss sky130_fd_pr__nfet_01v8 w=48 l=0.18 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XCgate1 vb_cg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate2 vb_cg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* common source, two halves on the axis
XCcs1 cs_g cg_s sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ three units cut r_g noise and cs flicker referred to rf_in, which grow towards 433 MHz
XCcs2 cs_g cg_s sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcs3 cs_g cg_s sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRg vb_cs cs_g vss sky130_fd_pr__res_high_po_0p69 l=9.5   $ 5 kohm, counts in the input match
XMcsa cs_d cs_g vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.15 nf=12 ad=24.36 as=24.36 pd=174.96 ps=174.96   $ gm = 1/rs + 1/rb for both halves after the xccs divider
XMcsb cs_d cs_g vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.15 nf=12 ad=24.36 as=24.36 pd=174.96 ps=174.96

* gate bias replicas, one finger at each end of the group, held by hm_bias
XMrcg vb_cg vb_cg rcg_s vss sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ left of xmcga, xmpcg's current through one cg finger sets vb_cg
XRrb rcg_s vss vss sky130_fd_pr__res_high_po_1p41 l=24.5   $ 16 x rb for a sixteenth of the cg current
XMrcs csr vb_cs vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ right of xmcgb, the cs servo holds its drain at the drain target

* loads from equal units, two in series for cg and one for cs
XRlcg1 vdd rlcg vss sky130_fd_pr__res_high_po_2p85 l=4.13
XRlcg2 rlcg cg_d vss sky130_fd_pr__res_high_po_2p85 l=4.13
XRlcs vdd cs_d vss sky130_fd_pr__res_high_po_2p85 l=4.13   $ the bleed replica in hm_bias copies this unit

* output coupling, bottom plates on the quad side
XCqcg1 cg_d q_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCqcg2 cg_d q_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCqcg3 cg_d q_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCqcg4 cg_d q_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCqcg5 cg_d q_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCqcg6 cg_d q_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCqcg7 cg_d q_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCqcs1 cs_d q_cs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCqcs2 cs_d q_cs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCqcs3 cs_d q_cs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCqcs4 cs_d q_cs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCqcs5 cs_d q_cs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCqcs6 cs_d q_cs sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCqcs7 cs_d q_cs sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* passive quads, I on lo_p and lo_n, Q on lo_qp and lo_qn, each switch in two halves, the two
* quads interleaved about one axis so that their centroids coincide and each q node sees both
* alike. In IF mode lo_qp and lo_qn sit at 0 and the Q quad only adds its junctions to q_cg and
* q_cs; with four 25 % phases one switch of each q node conducts at a time.
XMqa1 q_cg lo_p bb_p vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64   $ about 12 ohm on per switch at 1.1 V drive
XMqa2 q_cg lo_p bb_p vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XMqb1 q_cg lo_n bb_n vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XMqb2 q_cg lo_n bb_n vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XMqc1 q_cs lo_p bb_n vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XMqc2 q_cs lo_p bb_n vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XMqd1 q_cs lo_n bb_p vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XMqd2 q_cs lo_n bb_p vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64

XMqe1 q_cg lo_qp bb_qp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64   $ the Q quad copies the I quad's switches
XMqe2 q_cg lo_qp bb_qp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XMqf1 q_cg lo_qn bb_qn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XMqf2 q_cg lo_qn bb_qn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XMqg1 q_cs lo_qp bb_qn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XMqg2 q_cs lo_qp bb_qn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XMqh1 q_cs lo_qn bb_qp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XMqh2 q_cs lo_qn bb_qp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64

.ends hm_core
