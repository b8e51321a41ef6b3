hurdle-mixer vcm during precharge with a second, powered-down hm_tia on the same pre and vcm
.include $ROOT/spice/hurdle_mixer_sim.spice

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 50n 0 50.1n {dvdd})
vpre pre 0 pwl(0 0 50n 0 50.1n {dvdd} 450n {dvdd} 450.1n 0)
ven_off en_off 0 0
vlop lop_src 0 {vdd}
vlon lon_src 0 0
rlop lop_src lo_p 50
rlon lon_src lo_n 50

* the mixer alone
iref 0 ibias 10u
rrf rf_in 0 50
xalone vdd vss rf_in lo_p lo_n if_p if_n ibias en pre hurdle_mixer
rload if_p if_n 10k
cload if_p if_n 2p

* the same mixer with a second amplifier on pre and vcm, held off, its bias line left to its clamp
iref_shared 0 ibias_shared 10u
rrf_shared rf_shared 0 50
xshared vdd vss rf_shared lo_p lo_n if_sp if_sn ibias_shared en pre hurdle_mixer
rload_shared if_sp if_sn 10k
cload_shared if_sp if_sn 2p
xtia_off vdd vss bb_offp bb_offn if_offp if_offn ib_off xshared.vcm en_off pre hm_tia
rload_off if_offp if_offn 10k
cload_off if_offp if_offn 2p

.control
set num_threads=1
tran 1n 1u 0 1n
let shift = abs(v(xshared.vcm) - v(xalone.vcm))
meas tran shift_max max shift from=150n to=450n
meas tran vcm_final avg v(xalone.vcm) from=900n to=1u
let shift_mv = 1e3*shift_max
echo "vcm_shift_mv = $&shift_mv"
let steps = length(time)
echo "steps = $&steps"
rusage time
.endc
.end
