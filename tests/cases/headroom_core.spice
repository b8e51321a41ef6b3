* core schematic with the transconductor split in halves
.subckt hm_core vdd vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs
XCin1 cg_s rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRb cg_s vss vss sky130_fd_pr__res_high_po_5p73 l=5.25
XMcga cg_d vb_cg cg_s vss sky130_fd_pr__nfet_01v8 w=48 l=0.18 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XMcgb cg_d vb_cg cg_s vss sky130_fd_pr__nfet_01v8 w=48 l=0.18 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
XCcs cs_g cg_s sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRg vb_cs cs_g vss sky130_fd_pr__res_high_po_0p69 l=9.5
XMcsa cs_d cs_g vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.15 nf=12 ad=24.36 as=24.36 pd=174.96 ps=174.96
XMcsb cs_d cs_g vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.15 nf=12 ad=24.36 as=24.36 pd=174.96 ps=174.96
XRlcg vdd cg_d vss sky130_fd_pr__res_high_po_2p85 l=8.68
XMqa q_cg lo_p bb_p vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16
.ends hm_core
