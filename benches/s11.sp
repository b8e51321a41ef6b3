hurdle-mixer input match, quad frozen in each lo state and each I/Q quarter state
.include $ROOT/spice/hurdle_mixer_sim.spice

* signoff replaces the blocks that are cells of its configuration, so hm_core.toml
* takes the extracted core and these schematics for the rest
.include $ROOT/spice/hm_core.spice
.include $ROOT/spice/hm_bleed.spice
.include $ROOT/spice/hm_tia.spice
.include $ROOT/spice/hm_bias.spice

.param lostate=1 iq=0 quarter=1

vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 10u
ven en 0 {dvdd}
venq en_q 0 {dvdd*iq}
vpre pre 0 0

vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50

* Frozen lo through 50 ohm. In IF mode (iq=0) the Q quad's lo is held at 0 and
* its amplifier is off; in I/Q mode one phase is high in each quarter state.
vlop lop_src 0 {vdd*(lostate*(1-iq) + iq*(quarter==1))}
vloqp loqp_src 0 {vdd*iq*(quarter==2)}
vlon lon_src 0 {vdd*((1-lostate)*(1-iq) + iq*(quarter==3))}
vloqn loqn_src 0 {vdd*iq*(quarter==4)}
rlop lop_src lo_p 50
rloqp loqp_src lo_qp 50
rlon lon_src lo_n 50
rloqn loqn_src lo_qn 50

xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q hurdle_mixer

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

* I/Q mode, both amplifiers on: one line a quarter state, quarter, common-mode
* errors of the I and Q outputs in mV, highest s11 in dB
shell rm -f s11_quarters.txt
alterparam iq=1

foreach quarter 1 2 3 4
  alterparam quarter=$quarter
  reset
  op
  let cm_i_mv = 1e3*((v(if_p) + v(if_n))/2 - v(xdut.vcm))
  let cm_q_mv = 1e3*((v(if_qp) + v(if_qn))/2 - v(xdut.vcm))
  set cm_i = "$&cm_i_mv"
  set cm_q = "$&cm_q_mv"
  ac lin 61 400e6 1e9
  let s11 = db(2*v(rf_in) - 1)
  meas ac s11_quarter_max max s11
  wrdata s11_quarter_{$quarter}.txt s11
  echo "$quarter $cm_i $cm_q $&s11_quarter_max" >> s11_quarters.txt
end

rusage time
.endc
.end
