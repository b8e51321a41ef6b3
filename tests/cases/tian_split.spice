* two-stage amplifier, reduced
.subckt hm_tia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre
XMIP gn bb_p tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2
XMOP if_p gp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2
XMON if_n gn vss vss
+ sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2
XMOPL if_p ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2
XMONL if_n ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2
XCCP zp if_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN zn if_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRFP bb_p if_p vss sky130_fd_pr__res_high_po_1p41 l=3
XRFN bb_n if_n vss sky130_fd_pr__res_high_po_1p41 l=3
XRSP if_p sense vss sky130_fd_pr__res_high_po_0p35 l=20
Cwifp if_p vss 30f
.ends hm_tia

.subckt hm_other if_p if_n
XMOX if_p if_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends
