* the three blocks that the headroom bench takes as cells, reduced
.subckt hm_bleed vdd cg_d cs_d vb_bleed
XMbcg cg_d vb_bleed bcg_s vdd sky130_fd_pr__pfet_01v8_lvt w=130 l=0.5 nf=13
XMbcs cs_d vb_bleed bcs_s vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24
.ends hm_bleed

.subckt hm_tia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre
XRFP bb_p if_p vss sky130_fd_pr__res_high_po_1p41 l=3.13
XMT tail ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=100
XMIP gn bb_p tail tail sky130_fd_pr__pfet_01v8_lvt w=1600 l=0.75 nf=320
XMKI ib_tia en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
XCFF psrcf vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends hm_tia

.subckt hm_bias vdd vss ibias en pre vb_cg vb_cs vb_bleed ib_tia vcm
XMtail ota_t tbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4
XMin2 vb_bleed tgt ota_t vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
XMld2 vb_bleed ota_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2
.ends hm_bias

.subckt hurdle_mixer vdd vss rf_in lo_p lo_n if_p if_n ibias en pre
xcore vdd vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs hm_core
xbleed vdd cg_d cs_d vb_bleed hm_bleed
xtia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre hm_tia
xbias vdd vss ibias en pre vb_cg vb_cs vb_bleed ib_tia vcm hm_bias
.ends hurdle_mixer
