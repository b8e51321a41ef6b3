.subckt hm_tia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre
XMOP if_p gp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2
XCN if_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRFP bb_p if_p vss sky130_fd_pr__res_high_po_1p41 l=3
XRFN bb_n if_n vss sky130_fd_pr__res_high_po_1p41 l=3
.ends
