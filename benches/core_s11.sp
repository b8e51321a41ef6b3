hm_core extracted, input match with the quad frozen in each lo state
.include $ROOT/spice/hurdle_mixer.spice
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

xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre hurdle_mixer

rload if_p if_n 10k
cload if_p if_n 2p

.control
set num_threads=1
set worst = -1000
set latched = 0

foreach state 1 0
  alterparam lostate=$state
  reset
  op
  let cm_error_mv = 1e3*abs((v(if_p) + v(if_n))/2 - v(xdut.vcm))
  if cm_error_mv > 50
    echo "error: the IF common mode is $&cm_error_mv mV from vcm in lo state $state"
    set latched = 1
  end
  ac lin 61 400e6 1e9
  let s11 = db(2*v(rf_in) - 1)
  meas ac s11_state_max max s11
  if s11_state_max > $worst
    set worst = "$&s11_state_max"
  end
end

* a latched amplifier gets no figure, so the row fails
if $latched = 0
  echo "s11_max_db = $worst"
end
rusage time
.endc
.end
