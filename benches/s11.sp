hurdle-mixer input match, quad frozen in each lo state
.include $ROOT/spice/hurdle_mixer_sim.spice

* signoff replaces the blocks that are cells of its configuration, so hm_core.toml
* takes the extracted core and these schematics for the rest
.include $ROOT/spice/hm_core.spice
.include $ROOT/spice/hm_bleed.spice
.include $ROOT/spice/hm_tia.spice
.include $ROOT/spice/hm_bias.spice

.param lostate=1

vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 10u
ven en 0 {dvdd}
vpre pre 0 0

vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50

* frozen lo through 50 ohm
vlop lop_src 0 {vdd*lostate}
vlon lon_src 0 {vdd*(1-lostate)}
rlop lop_src lo_p 50
rlon lon_src lo_n 50

xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q hurdle_mixer

* Q path in IF mode: its lo held at 0 through 50 ohm, its amplifier powered down
rloqp lo_qp 0 50
rloqn lo_qn 0 50
venq en_q 0 0
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p

rload if_p if_n 10k
cload if_p if_n 2p

.control
set num_threads=1
* one line a lo state: state, if common-mode error in mV, highest s11 in dB
shell rm -f s11_states.txt

foreach state 1 0
  alterparam lostate=$state
  reset
  op
  let cm_error_mv = 1e3*((v(if_p) + v(if_n))/2 - v(xdut.vcm))
  set cm_error = "$&cm_error_mv"
  ac lin 61 400e6 1e9
  let s11 = db(2*v(rf_in) - 1)
  meas ac s11_state_max max s11
  wrdata s11_lo_{$state}.txt s11
  echo "$state $cm_error $&s11_state_max" >> s11_states.txt
end

rusage time
.endc
.end
