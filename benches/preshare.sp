hurdle-mixer vcm during precharge in IF mode, with and without the powered-down Q amplifier on pre and vcm
.include $ROOT/spice/hurdle_mixer_sim.spice

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 50n 0 50.1n {dvdd})
vpre pre 0 pwl(0 0 50n 0 50.1n {dvdd} 450n {dvdd} 450.1n 0)
ven_q en_q 0 0
vlop lop_src 0 {vdd}
vlon lon_src 0 0

* the mixer in IF mode, whose Q amplifier clamps its bb to vss while pre is high
iref 0 ibias 10u
rrf rf_in 0 50
rlop lop_src lo_p 50
rlon lon_src lo_n 50
rloqp lo_qp 0 50
rloqn lo_qn 0 50
xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q hurdle_mixer
rload if_p if_n 10k
cload if_p if_n 2p
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p

* the same mixer without the Q amplifier, its routes kept, since they alone move vcm's precharge
* transient by tens of mV
.subckt hurdle_mixer_alone vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn en_q

xcore vdd vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs csr lo_qp lo_qn bb_qp bb_qn hm_core
xbleed vdd cg_d cs_d vb_bleed rd hm_bleed
xtia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre hm_tia
xbias vdd vss ibias en pre vb_cg vb_cs vb_bleed ib_tia vcm rd csr en_q ib_tia_q hm_bias

* signal routes
cw_rf_in rf_in vss 4.2f         $ cap_rf_in_ff
cw_lo_p lo_p vss 25.43f         $ cap_lo_p_ff
cw_lo_n lo_n vss 27.39f         $ cap_lo_n_ff
cw_lo_qp lo_qp vss 27.39f       $ cap_lo_qp_ff
cw_lo_qn lo_qn vss 25.43f       $ cap_lo_qn_ff
cw_bb_p bb_p vss 12.32f         $ cap_bb_p_ff
cw_bb_n bb_n vss 11.55f         $ cap_bb_n_ff
cw_bb_qp bb_qp vss 11.56f       $ cap_bb_qp_ff
cw_bb_qn bb_qn vss 12.39f       $ cap_bb_qn_ff
cw_if_p if_p vss 4.9f           $ cap_if_p_ff
cw_if_n if_n vss 4.536f         $ cap_if_n_ff

* bleed drains
cw_cg_d cg_d vss 22.42f         $ cap_cg_d_ff
cw_cs_d cs_d vss 65.39f         $ cap_cs_d_ff

* bias and control lines
cw_vb_cg vb_cg vss 67.61f       $ cap_vb_cg_ff
cw_vb_cs vb_cs vss 80.34f       $ cap_vb_cs_ff
cw_csr csr vss 64.87f           $ cap_csr_ff
cw_vb_bleed vb_bleed vss 69.94f $ cap_vb_bleed_ff
cw_rd rd vss 58.22f             $ cap_rd_ff
cw_ib_tia ib_tia vss 68.03f     $ cap_ib_tia_ff
cw_ib_tia_q ib_tia_q vss 28.95f $ cap_ib_tia_q_ff
cw_vcm vcm vss 62.45f           $ cap_vcm_ff
cw_en en vss 70.86f             $ cap_en_ff
cw_en_q en_q vss 35.72f         $ cap_en_q_ff
cw_pre pre vss 72.37f           $ cap_pre_ff
cw_ibias ibias vss 2.665f       $ cap_ibias_ff
.ends hurdle_mixer_alone

iref_alone 0 ibias_alone 10u
rrf_alone rf_alone 0 50
rlop_alone lop_src lo_p_alone 50
rlon_alone lon_src lo_n_alone 50
rloqp_alone lo_qp_alone 0 50
rloqn_alone lo_qn_alone 0 50
xalone vdd vss rf_alone lo_p_alone lo_n_alone if_p_alone if_n_alone ibias_alone en pre lo_qp_alone lo_qn_alone en_q hurdle_mixer_alone
rload_alone if_p_alone if_n_alone 10k
cload_alone if_p_alone if_n_alone 2p

.control
set num_threads=1
tran 1n 1u 0 1n
let shift = abs(v(xdut.vcm) - v(xalone.vcm))
meas tran shift_max max shift from=150n to=450n
let shift_mv = 1e3*shift_max
echo "vcm_shift_mv = $&shift_mv"
let steps = length(time)
echo "steps = $&steps"
rusage time
.endc
.end
