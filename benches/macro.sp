hurdle-mixer macro conversion gain, 433 674 915 MHz RF, LO 10 MHz below
* hurdle_mixer comes from the configuration as the flat extraction of the drawn macro

.param frf=433e6 flo={frf-10e6} tlo={1/flo} tedge=100p
.param vrf=6.3246m

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 10u

* enabled and precharged at the operating point, precharge released at 20 ns
ven en 0 {dvdd}
vpre pre 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0)

* rf source, -40 dBm available into 50 ohm
vrf rf_src 0 sin(0 {vrf} {frf})
rrf rf_src rf_in 50

* lo from 50 ohm, 100 ps edges
vlop lop_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlon lon_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
rlop lop_src lo_p 50
rlon lon_src lo_n 50

xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q hurdle_mixer

* Q path in IF mode: its lo held at 0 through 50 ohm, its amplifier powered down
rloqp lo_qp 0 50
rloqn lo_qn 0 50
venq en_q 0 0
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p

* if load
rload if_p if_n 10k
cload if_p if_n 2p

.control
set num_threads=1
save v(if_p) v(if_n) v(xdut.vcm) i(vdd)

foreach f 433 674 915
  alterparam frf={$f}e6
  reset
  let tmax = 1/(20*{$f}e6)
  tran $&tmax 1u 0 $&tmax
  let ifd = v(if_p) - v(if_n)
  let ifcm = (v(if_p) + v(if_n))/2
  let vcm = v(xdut.vcm)
  wrdata conv_{$f}.txt ifd ifcm vcm
  let steps = length(time)
  echo "steps_$f = $&steps"
  rusage time
end

.endc
.end
