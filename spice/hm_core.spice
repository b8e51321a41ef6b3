.subckt hm_core vdd vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs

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

* common gate
XMcg cg_d vb_cg cg_s vss sky130_fd_pr__nfet_01v8 w=96 l=0.18 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28   $ gm + gmb near 17 mS sets the 50 ohm match
XCgate1 vb_cg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate2 vb_cg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* common source
XCcs cs_g cg_s sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ one instance, the noise bench alters it
XRg vb_cs cs_g vss sky130_fd_pr__res_high_po_0p69 l=9.5   $ 5 kohm, counts in the input match
XMcs cs_d cs_g vss vss sky130_fd_pr__nfet_01v8 w=168 l=0.15 nf=24 ad=48.72 as=48.72 pd=349.92 ps=349.92   $ gm = 1/rs + 1/rb after the xccs divider

* loads
XRlcg vdd cg_d vss sky130_fd_pr__res_high_po_2p85 l=8.68   $ cs load scaled by the current ratio
XRlcs vdd cs_d vss sky130_fd_pr__res_high_po_2p85 l=4.13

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

* passive quad
XMqa q_cg lo_p bb_p vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28   $ about 12 ohm on at 1.1 V drive, 90 fF of gate
XMqb q_cg lo_n bb_n vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28
XMqc q_cs lo_p bb_n vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28
XMqd q_cs lo_n bb_p vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28

* wire load estimates
Cwrf rf_in vss 330f   $ includes the c_in bottom plates
Cwsrc cg_s vss 60f
Cwcgd cg_d vss 40f
Cwcsd cs_d vss 40f
Cwqcg q_cg vss 130f
Cwqcs q_cs vss 130f
Cwbbp bb_p vss 30f
Cwbbn bb_n vss 30f
Cwlop lo_p vss 40f
Cwlon lo_n vss 40f

.ends hm_core
