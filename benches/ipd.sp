hurdle-mixer power-down supply current, lo parked high, parked low and running

.param tlo={1/423e6} tedge=100p
* lo mode: 0 parked low, 1 parked high, 2 running
.param lomode=2

vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 10u
ven en 0 0
vpre pre 0 0

vrf rf_src 0 sin(0 6.3246m 433e6)
rrf rf_src rf_in 50
vlop lop_src 0 pulse({lomode==1 ? vdd : 0} {lomode==0 ? 0 : vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlon lon_src 0 pulse({lomode==1 ? 0 : vdd} {lomode==0 ? vdd : 0} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
rlop lop_src lo_p 50
rlon lon_src lo_n 50
* the Q lo runs as the I lo does, a quarter period later, since it may also be left running
vloqp loqp_src 0 pulse({lomode==1 ? vdd : 0} {lomode==0 ? 0 : vdd} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqn loqn_src 0 pulse({lomode==1 ? 0 : vdd} {lomode==0 ? vdd : 0} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rloqp loqp_src lo_qp 50
rloqn loqn_src lo_qn 50
ven_q en_q 0 0

* the top level wired here with one supply tap for each kind of block, both amplifiers on one
vtap_core vdd vdd_core 0
vtap_bleed vdd vdd_bleed 0
vtap_tia vdd vdd_tia 0
vtap_bias vdd vdd_bias 0
xcore vdd_core vss rf_in lo_p lo_n bb_p bb_n cg_d cs_d vb_cg vb_cs csr lo_qp lo_qn bb_qp bb_qn hm_core
xbleed vdd_bleed cg_d cs_d vb_bleed rd hm_bleed
xtia vdd_tia vss bb_p bb_n if_p if_n ib_tia vcm en pre hm_tia
xtia_q vdd_tia vss bb_qp bb_qn if_qp if_qn ib_tia_q vcm en_q pre hm_tia
xbias vdd_bias vss ibias en pre vb_cg vb_cs vb_bleed ib_tia vcm rd csr en_q ib_tia_q hm_bias

rload if_p if_n 10k
cload if_p if_n 2p
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p

.control
set num_threads=1
set worst = -1e9
set worst_mode = none

* the running lo pumps gate charge back into vdd, so the parked states count too
foreach mode 0 1 2
  alterparam lomode=$mode
  reset
  * averages over 42 whole lo periods
  tran 50p 200n 0 50p
  meas tran i_core avg i(vtap_core) from=100n to=199.29n
  meas tran i_bleed avg i(vtap_bleed) from=100n to=199.29n
  meas tran i_tia avg i(vtap_tia) from=100n to=199.29n
  meas tran i_bias avg i(vtap_bias) from=100n to=199.29n
  meas tran i_total avg i(vdd) from=100n to=199.29n
  let drawn = -1e6*i_total
  echo "ipd_mode_$mode = $&drawn"
  if drawn > $worst
    set worst = "$&drawn"
    set worst_mode = $mode
    let share = 1e6*i_core
    set core = "$&share"
    let share = 1e6*i_bleed
    set bleed = "$&share"
    let share = 1e6*i_tia
    set tia = "$&share"
    let share = 1e6*i_bias
    set bias = "$&share"
  end
  let steps = length(time)
  echo "steps_mode_$mode = $&steps"
end

echo "worst lo mode $worst_mode (0 parked low, 1 parked high, 2 running)"
echo "ipd_core_ua = $core"
echo "ipd_bleed_ua = $bleed"
echo "ipd_tia_ua = $tia"
echo "ipd_bias_ua = $bias"
echo "ipd_ua = $worst"
rusage time
.endc
.end
