.subckt hm_bleed vdd cg_d cs_d vb_bleed

* cg side
XRbcg vdd bcg_s vdd sky130_fd_pr__res_high_po_5p73 l=11.40   $ degeneration carries the noise, not the pmos
XMbcg cg_d vb_bleed bcg_s vdd sky130_fd_pr__pfet_01v8_lvt w=130 l=0.4 nf=13 ad=37.7 as=37.7 pd=267.54 ps=267.54   $ cs side scaled by the current ratio

* cs side
XRbcs vdd bcs_s vdd sky130_fd_pr__res_high_po_5p73 l=5.59   $ about 0.2 V at 0.5 mA
XMbcs cs_d vb_bleed bcs_s vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.4 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92   $ lvt and l = 0.4 keep vb_bleed inside the servo output range at slow and fast; at l = 0.5 c_gs bypassed the degeneration at 915 MHz

* gate decoupling
XCbleed vb_bleed vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ also stops the two drains coupling through cgd

.ends hm_bleed
