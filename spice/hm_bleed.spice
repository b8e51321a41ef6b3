.subckt hm_bleed vdd cg_d cs_d vb_bleed rd

* junction areas: ad = as = 0.29 w, pd = ps = 2 (w + 0.29 nf)

* one degeneration unit per finger, the replica's own, so each side is n copies of the replica

* cg side, 13 units
XRbcg1 vdd bcg_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72   $ degeneration carries the noise, not the pmos
XRbcg2 vdd bcg_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcg3 vdd bcg_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcg4 vdd bcg_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcg5 vdd bcg_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcg6 vdd bcg_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcg7 vdd bcg_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcg8 vdd bcg_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcg9 vdd bcg_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcg10 vdd bcg_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcg11 vdd bcg_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcg12 vdd bcg_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcg13 vdd bcg_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XMbcg cg_d vb_bleed bcg_s vdd sky130_fd_pr__pfet_01v8_lvt w=130 l=0.4 nf=13 ad=37.7 as=37.7 pd=267.54 ps=267.54

* cs side, 24 units
XRbcs1 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs2 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs3 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs4 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs5 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs6 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs7 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs8 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs9 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs10 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs11 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs12 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs13 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs14 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs15 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs16 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs17 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs18 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs19 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs20 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs21 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs22 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs23 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XRbcs24 vdd bcs_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XMbcs cs_d vb_bleed bcs_s vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.4 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92   $ lvt and l = 0.4 keep vb_bleed inside the servo output range at slow and fast; at l = 0.5 c_gs bypassed the degeneration at 915 MHz

* replica unit for the bleed servo in hm_bias, drawn in the middle of the group
XRrdeg vdd rb_s vdd sky130_fd_pr__res_high_po_0p69 l=18.72
XMrb rd vb_bleed rb_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gate decoupling
XCbleed vb_bleed vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ also stops the two drains coupling through cgd

.ends hm_bleed
