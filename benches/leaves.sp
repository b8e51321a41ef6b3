hurdle-mixer operating point of each block and the IF amplifier's transimpedance, lo parked
.include $ROOT/spice/hm_core.spice
.include $ROOT/spice/hm_bleed.spice
.include $ROOT/spice/hm_tia.spice
.include $ROOT/spice/hm_bias.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 10u
ven en 0 {dvdd}
vpre pre 0 0

rrf rf_in 0 50
vlop lop_src 0 {vdd}
rlop lop_src lo_p 50
rlon lo_n 0 50
rloqp lo_qp 0 50
rloqn lo_qn 0 50
ven_q en_q 0 0

* the top level wired here with a meter in each bleed drain
vmeter_cg cg_d cg_bleed 0
vmeter_cs cs_d cs_bleed 0
vmeter_rd rd rd_bleed 0
xcore vdd vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs csr lo_qp lo_qn bb_qp bb_qn hm_core
xbleed vdd cg_bleed cs_bleed vb_bleed rd_bleed hm_bleed
xtia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre hm_tia
xtia_q vdd vss bb_qp bb_qn if_qp if_qn ib_tia_q vcm en_q pre hm_tia
xbias vdd vss ibias en pre vb_cg vb_cs vb_bleed ib_tia vcm rd csr en_q ib_tia_q hm_bias

rload if_p if_n 10k
cload if_p if_n 2p
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p

* differential test current into bb_p and out of bb_n
itest bb_n bb_p dc 0 ac 1

.control
set num_threads=1
op
let vcm_v = v(vcm)
let tgt_v = v(xbias.tgt)
let if_cm_error_mv = 1e3 * ((v(if_p) + v(if_n)) / 2 - v(vcm))
let bleed_cg_ma = -1e3 * i(vmeter_cg)
let bleed_cs_ma = -1e3 * i(vmeter_cs)
let bleed_replica_ua = -1e6 * i(vmeter_rd)
let bleed_ratio_cs = bleed_cs_ma / (24e-3 * bleed_replica_ua)
print vcm_v tgt_v if_cm_error_mv bleed_cg_ma bleed_cs_ma bleed_replica_ua bleed_ratio_cs

ac dec 20 1e6 1e9
let zt_db = db(v(if_p) - v(if_n))
meas ac zt_dbohm find zt_db at=10e6
meas ac zt_low find zt_db at=1e6
meas ac zt_corner when zt_db=zt_low-3 fall=1
let zt_bandwidth_mhz = zt_corner / 1e6
print zt_bandwidth_mhz
rusage time
.endc
.end
