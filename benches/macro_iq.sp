hurdle-mixer macro in I/Q mode, 433 and 915 MHz RF, four 25 % lo phases 10 MHz below
* hurdle_mixer comes from the configuration as the flat extraction of the drawn macro

.param frf=915e6 flo={frf-10e6} tlo={1/flo} tedge=100p
.param vrf=6.3246m

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 10u

* both amplifiers enabled and precharged, precharge released at 20 ns
ven en 0 {dvdd}
venq en_q 0 {dvdd}
vpre pre 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0)

* rf source, -40 dBm available into 50 ohm
vrf rf_src 0 sin(0 {vrf} {frf})
rrf rf_src rf_in 50

* Each phase is high for a quarter period at half amplitude, so its flat top is
* a quarter period less one edge.
vlop lop_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/4-tedge} {tlo})
vloqp loqp_src 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlon lon_src 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
vloqn loqn_src 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
rlop lop_src lo_p 50
rloqp loqp_src lo_qp 50
rlon lon_src lo_n 50
rloqn loqn_src lo_qn 50

xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q hurdle_mixer

* if loads
rload if_p if_n 10k
cload if_p if_n 2p
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p

.control
set num_threads=1
save v(if_p) v(if_n) v(if_qp) v(if_qn) v(xdut.vcm) i(vdd)

foreach f 433 915
  alterparam frf={$f}e6
  reset
  let tmax = 1/(20*{$f}e6)
  tran $&tmax 0.7u 0 $&tmax
  let if_i = v(if_p) - v(if_n)
  let if_q = v(if_qp) - v(if_qn)
  let cm_i = (v(if_p) + v(if_n))/2
  let cm_q = (v(if_qp) + v(if_qn))/2
  let vcm = v(xdut.vcm)
  wrdata iq_{$f}.txt if_i if_q cm_i cm_q vcm
  let steps = length(time)
  echo "steps_$f = $&steps"
  rusage time
end

* power from the 915 MHz run, both amplifiers on
meas tran idd avg i(vdd) from=0.3u to=0.7u
meas tran vsupply avg v(vdd) from=0.3u to=0.7u
let power_mw = -idd*vsupply*1e3
print power_mw
.endc
.end
