hurdle-mixer wake-up from power-down with hm_seq, 433 MHz rf, 423 MHz lo
.include $ROOT/spice/hurdle_mixer_sim.spice

.param tlo={1/423e6} tedge=100p
.param treq=100.2n

vdd vdd 0 {vdd}
vss vss 0 0
vdvdd dvdd 0 {dvdd}
iref 0 ibias 10u
iref_ref 0 ibias_ref 10u

* 20 MHz clock, en_req just after the edge at 100 ns, IF mode
vclk clk 0 pulse(0 {dvdd} 0 100p 100p {25n-100p} 50n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {dvdd})
vreq en_req 0 pwl(0 0 {treq} 0 {treq+100p} {dvdd})
viq iq_req 0 0

* sequencer through d_cosim, vectors most significant bit first
aseq_in [iq_req en_req rst_n clk] [iq_req_d en_req_d rst_n_d clk_d] seq_in
aseq [iq_req_d en_req_d rst_n_d clk_d] [en_q_d ready_d pre_d en_d] seq
aseq_out [en_q_d ready_d pre_d en_d] [en_q ready pre en] seq_out
.model seq_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
.model seq d_cosim(simulation="$ROOT/build/hm_seq_cosim.so" delay=100p)
.model seq_out dac_bridge(out_low=0 out_high={dvdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p)

* rf and lo from 50 ohm, shared by both instances
vrf rf_src 0 sin(0 6.3246m 433e6)
rrf rf_src rf_in 50
rrf_ref rf_src rf_ref 50
vlop lop_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlon lon_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
rlop lop_src lo_p 50
rlon lon_src lo_n 50
rlop_ref lop_src lo_p_ref 50
rlon_ref lon_src lo_n_ref 50

* woken by the sequencer
xdut vdd vss rf_in lo_p lo_n if_p if_n ibias en pre lo_qp lo_qn if_qp if_qn en_q hurdle_mixer

* Q path in IF mode: its lo held at 0 through 50 ohm, en_q low from the sequencer
rloqp lo_qp 0 50
rloqn lo_qn 0 50
rload_q if_qp if_qn 10k
cload_q if_qp if_qn 2p
rload if_p if_n 10k
cload if_p if_n 2p

* the same netlist powered up from its operating point, for the final gain
ven_ref en_ref 0 {dvdd}
vpre_ref pre_ref 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0)
xref vdd vss rf_ref lo_p_ref lo_n_ref if_p_ref if_n_ref ibias_ref en_ref pre_ref lo_qp_ref lo_qn_ref if_qp_ref if_qn_ref en_q_ref hurdle_mixer

* Q path in IF mode: its lo held at 0 through 50 ohm, its amplifier powered down
rloqp_ref lo_qp_ref 0 50
rloqn_ref lo_qn_ref 0 50
venq_ref en_q_ref 0 0
rload_q_ref if_qp_ref if_qn_ref 10k
cload_q_ref if_qp_ref if_qn_ref 2p
rload_ref if_p_ref if_n_ref 10k
cload_ref if_p_ref if_n_ref 2p

.control
set num_threads=1
save v(if_p) v(if_n) v(if_p_ref) v(if_n_ref) v(en_req) v(en) v(pre) v(ready) v(xdut.vcm) v(xref.vcm)
op
let en_at_op = v(en)
let pre_at_op = v(pre)
echo "$&en_at_op $&pre_at_op" > wake_op.txt

* maximum step a twentieth of the rf period
tran 115p 2.5u 0 115p
let ifd = v(if_p) - v(if_n)
let ifcm = (v(if_p) + v(if_n))/2
let vcm = v(xdut.vcm)
let ifd_ref = v(if_p_ref) - v(if_n_ref)
let ifcm_ref = (v(if_p_ref) + v(if_n_ref))/2
let vcm_ref = v(xref.vcm)
wrdata wake_if.txt ifd ifcm vcm ifd_ref ifcm_ref vcm_ref
wrdata wake_logic.txt en_req en pre ready
let steps = length(time)
print steps
rusage time
.endc
.end
