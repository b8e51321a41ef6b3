hurdle-mixer double-sideband noise-figure estimate, quad frozen with lo_p high
.include $ROOT/spice/hurdle_mixer.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 10u
ven en 0 {dvdd}
vpre pre 0 0

* source resistor at 290 K at every corner, as the noise figure is defined
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50 temp=16.85

vlop lop_src 0 {vdd}
vlon lon_src 0 0
rlop lop_src lo_p 50
rlon lon_src lo_n 50

xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre hurdle_mixer

rload if_p if_n 10k
cload if_p if_n 2p

* differential test current into bb, off except in the transimpedance runs
itest xdut.bb_n xdut.bb_p dc 0 ac 0

.control
set num_threads=1
op
let cm_error_mv = 1e3*abs((v(if_p) + v(if_n))/2 - v(xdut.vcm))
if cm_error_mv > 50
  echo "error: the IF common mode is $&cm_error_mv mV from vcm"
end

* front end at 915 MHz, sensed as v(bb_p, bb_n)
noise v(xdut.bb_p, xdut.bb_n) vrf lin 1 915e6 915e6 1
setplot noise1
print all > noise_rf_915.txt
destroy all

* the same with the cs gate coupling nulled
alter c.xdut.xcore.xccs.c1 c=1e-18
noise v(xdut.bb_p, xdut.bb_n) vrf lin 1 915e6 915e6 1
setplot noise1
print all > noise_rf_915_nulled.txt
destroy all
reset

* front end at 433 MHz
noise v(xdut.bb_p, xdut.bb_n) vrf lin 1 433e6 433e6 1
setplot noise1
print all > noise_rf_433.txt
destroy all

* tia devices at 10 MHz, sensed at the output
noise v(if_p, if_n) vrf lin 1 10e6 10e6 1
setplot noise1
print all > noise_if_10.txt
destroy all

* transimpedance from i_p - i_n at bb, 2 A of it for 1 A of test current
alter vrf ac=0
alter itest ac=1
ac lin 1 915e6 915e6
let z_bb = v(xdut.bb_p, xdut.bb_n)/2
print mag(z_bb) > z_bb_915.txt
ac lin 1 433e6 433e6
let z_bb = v(xdut.bb_p, xdut.bb_n)/2
print mag(z_bb) > z_bb_433.txt
ac lin 1 10e6 10e6
let z_if = v(if_p, if_n)/2
print mag(z_if) > z_if_10.txt
rusage time
.endc
.end
