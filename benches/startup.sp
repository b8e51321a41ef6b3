tia start-up from vdd, from ground and after a common-mode step at bb
.include $ROOT/spice/hurdle_mixer_sim.spice

* supply and wake-up sequence
vdd vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 100p {vdd})
vpre pre 0 dc 0 pwl(0 0 100p {vdd} 400n {vdd} 400.1n 0)
ven_on en_on 0 {vdd}
vpre_off pre_off 0 0

* frozen lo, rf and reference
vlo lo_high 0 {vdd}

* copy 1 starts with every hm_tia node at vdd
xhigh vdd 0 rf_high lo_p_high lo_n_high if_p_high if_n_high ibias_high en pre lo_qp_high lo_qn_high if_qp_high if_qn_high en_q_high hurdle_mixer

* Q path in IF mode: its lo held at 0 through 50 ohm, its amplifier powered down
rloqp_high lo_qp_high 0 50
rloqn_high lo_qn_high 0 50
venq_high en_q_high 0 0
rload_q_high if_qp_high if_qn_high 10k
cload_q_high if_qp_high if_qn_high 2p
rrf_high rf_high 0 50
rlop_high lo_high lo_p_high 50
rlon_high lo_n_high 0 50
iib_high 0 ibias_high 10u
rload_high if_p_high if_n_high 10k
cload_high if_p_high if_n_high 2p

* copy 2 starts with every node at ground
xlow vdd 0 rf_low lo_p_low lo_n_low if_p_low if_n_low ibias_low en pre lo_qp_low lo_qn_low if_qp_low if_qn_low en_q_low hurdle_mixer

* Q path in IF mode: its lo held at 0 through 50 ohm, its amplifier powered down
rloqp_low lo_qp_low 0 50
rloqn_low lo_qn_low 0 50
venq_low en_q_low 0 0
rload_q_low if_qp_low if_qn_low 10k
cload_q_low if_qp_low if_qn_low 2p
rrf_low rf_low 0 50
rlop_low lo_high lo_p_low 50
rlon_low lo_n_low 0 50
iib_low 0 ibias_low 10u
rload_low if_p_low if_n_low 10k
cload_low if_p_low if_n_low 2p

* copy 3 runs enabled and takes the step
xstep vdd 0 rf_step lo_p_step lo_n_step if_p_step if_n_step ibias_step en_on pre_off lo_qp_step lo_qn_step if_qp_step if_qn_step en_q_step hurdle_mixer

* Q path in IF mode: its lo held at 0 through 50 ohm, its amplifier powered down
rloqp_step lo_qp_step 0 50
rloqn_step lo_qn_step 0 50
venq_step en_q_step 0 0
rload_q_step if_qp_step if_qn_step 10k
cload_q_step if_qp_step if_qn_step 2p
rrf_step rf_step 0 50
rlop_step lo_high lo_p_step 50
rlon_step lo_n_step 0 50
iib_step 0 ibias_step 10u
rload_step if_p_step if_n_step 10k
cload_step if_p_step if_n_step 2p

* bb of copy 3 is held 0.3 V above vcm until t = 0, then released
bstep bb_target 0 v = v(xstep.vcm) + 0.3
vhold hold 0 dc 0 pwl(0 1 100p 0)
shold_p xstep.bb_p bb_target hold 0 hold_switch
shold_n xstep.bb_n bb_target hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.ic v(xhigh.bb_p)={vdd} v(xhigh.bb_n)={vdd} v(if_p_high)={vdd} v(if_n_high)={vdd} v(xhigh.ib_tia)={vdd}
.ic v(xhigh.xtia.tail)={vdd} v(xhigh.xtia.gp)={vdd} v(xhigh.xtia.gn)={vdd} v(xhigh.xtia.cmid)={vdd}
.ic v(xhigh.xtia.zp)={vdd} v(xhigh.xtia.zn)={vdd} v(xhigh.xtia.sense)={vdd} v(xhigh.xtia.ctail)={vdd}
.ic v(xhigh.xtia.cdrv)={vdd} v(xhigh.xtia.cmir)={vdd} v(xhigh.xtia.kp)={vdd} v(xhigh.xtia.kn)={vdd}
.ic v(xhigh.xtia.vcmg)={vdd} v(xhigh.xtia.pcp)={vdd} v(xhigh.xtia.pcn)={vdd} v(xhigh.xtia.enb)={vdd}

.control
set num_threads=1

* enabled operating point
op
let cm_op = (v(if_p_step) + v(if_n_step)) / 2
let cm_offset = abs(cm_op - v(xstep.vcm))
if cm_offset < 0.05
  print cm_op
  echo "$&cm_op" > cm_op.txt
else
  echo "error: the enabled output common mode is more than 50 mV from vcm"
end

* starts from vdd and from ground
tran 0.5n 1.2u uic
let v_cm = (v(if_p_high) + v(if_n_high)) / 2
wrdata startup_vdd.txt v_cm
let v_cm = (v(if_p_low) + v(if_n_low)) / 2
wrdata startup_gnd.txt v_cm

* common-mode step at bb
tran 0.5n 1.2u
let v_cm = (v(if_p_step) + v(if_n_step)) / 2
wrdata startup_step.txt v_cm
let steps = length(time)
print steps
rusage time
.endc
.end
