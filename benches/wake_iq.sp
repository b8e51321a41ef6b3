hurdle-mixer I/Q-mode wake-up with hm_seq, from power-down and from a change of mode, 433 MHz rf, 423 MHz lo
.include $ROOT/spice/hurdle_mixer_sim.spice

.param tlo={1/423e6} tedge=100p
.param treq=100.2n
* iq_req falls near 1.3 us and rises near 2.35 us, 2 ns before a clock edge,
* each crossing half way an eighth of an lo period after lo_p rose, where the
* two lo sets agree
.param tif={549*tlo+tlo/8-50p} tiq={993*tlo+tlo/8-50p}

vdd vdd 0 {vdd}
vss vss 0 0
vdvdd dvdd 0 {dvdd}
iref 0 ibias 10u
iref_ref 0 ibias_ref 10u

* 20 MHz clock, en_req just after the edge at 100 ns in I/Q mode, then IF mode and I/Q mode again
vclk clk 0 pulse(0 {dvdd} 0 100p 100p {25n-100p} 50n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {dvdd})
vreq en_req 0 pwl(0 0 {treq} 0 {treq+100p} {dvdd})
viq iq_req 0 pwl(0 {dvdd} {tif} {dvdd} {tif+100p} 0 {tiq} 0 {tiq+100p} {dvdd})

* sequencer through d_cosim, vectors most significant bit first
aseq_in [iq_req en_req rst_n clk] [iq_req_d en_req_d rst_n_d clk_d] seq_in
aseq [iq_req_d en_req_d rst_n_d clk_d] [en_q_d ready_d pre_d en_d] seq
aseq_out [en_q_d ready_d pre_d en_d] [en_q ready pre en] seq_out
.model seq_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
.model seq d_cosim(simulation="$ROOT/build/hm_seq_cosim.so" delay=100p)
.model seq_out dac_bridge(out_low=0 out_high={dvdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p)

* rf from 50 ohm, shared by both instances
vrf rf_src 0 sin(0 6.3246m 433e6)
rrf rf_src rf_in 50
rrf_ref rf_src rf_ref 50

* lo of each mode, four phases at 25 % high for a quarter period at half amplitude
vlop_if lop_if 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlon_if lon_if 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlop_iq lop_iq 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/4-tedge} {tlo})
vloqp_iq loqp_iq 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlon_iq lon_iq 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
vloqn_iq loqn_iq 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})

* The lo source follows iq_req, as the requester switches its lo with the
* mode. The switch falls where both sets have lo_p high and the rest low.
blop lop_src 0 v = v(iq_req) > dvdd/2 ? v(lop_iq) : v(lop_if)
blon lon_src 0 v = v(iq_req) > dvdd/2 ? v(lon_iq) : v(lon_if)
bloqp loqp_src 0 v = v(iq_req) > dvdd/2 ? v(loqp_iq) : 0
bloqn loqn_src 0 v = v(iq_req) > dvdd/2 ? v(loqn_iq) : 0
rlop lop_src lo_p 50
rlon lon_src lo_n 50
rloqp loqp_src lo_qp 50
rloqn loqn_src lo_qn 50

* woken by the sequencer
xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q hurdle_mixer
rload if_p if_n 10k
cload if_p if_n 2p
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p

* the same netlist powered up in I/Q mode from its operating point, for the final gain
rlop_ref lop_iq lo_p_ref 50
rlon_ref lon_iq lo_n_ref 50
rloqp_ref loqp_iq lo_qp_ref 50
rloqn_ref loqn_iq lo_qn_ref 50
ven_ref en_ref 0 {dvdd}
venq_ref en_q_ref 0 {dvdd}
vpre_ref pre_ref 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0)
xref vdd vss rf_ref lo_p_ref lo_n_ref if_p_ref if_n_ref ibias_ref en_ref pre_ref lo_qp_ref lo_qn_ref if_qp_ref if_qn_ref en_q_ref hurdle_mixer
rload_ref if_p_ref if_n_ref 10k
cload_ref if_p_ref if_n_ref 2p
rload_q_ref if_qp_ref if_qn_ref 10k
cload_q_ref if_qp_ref if_qn_ref 2p

.control
set num_threads=1
save v(if_p) v(if_n) v(if_qp) v(if_qn) v(if_p_ref) v(if_n_ref) v(if_qp_ref) v(if_qn_ref)
+ v(en_req) v(iq_req) v(en) v(pre) v(ready) v(en_q) v(xdut.vcm) v(xref.vcm)
op
let en_at_op = v(en)
let pre_at_op = v(pre)
let en_q_at_op = v(en_q)
echo "$&en_at_op $&pre_at_op $&en_q_at_op" > wake_iq_op.txt

* maximum step a twentieth of the rf period
tran 115p 4u 0 115p
let ifd = v(if_p) - v(if_n)
let ifcm = (v(if_p) + v(if_n))/2
let ifqd = v(if_qp) - v(if_qn)
let ifqcm = (v(if_qp) + v(if_qn))/2
let vcm = v(xdut.vcm)
let ifd_ref = v(if_p_ref) - v(if_n_ref)
let ifcm_ref = (v(if_p_ref) + v(if_n_ref))/2
let ifqd_ref = v(if_qp_ref) - v(if_qn_ref)
let ifqcm_ref = (v(if_qp_ref) + v(if_qn_ref))/2
let vcm_ref = v(xref.vcm)
wrdata wake_iq_if.txt ifd ifcm ifqd ifqcm vcm ifd_ref ifcm_ref ifqd_ref ifqcm_ref vcm_ref
wrdata wake_iq_logic.txt en_req iq_req en pre ready en_q
let steps = length(time)
print steps
rusage time
.endc
.end
