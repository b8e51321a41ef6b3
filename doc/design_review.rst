Design review
=============

The plan was reviewed against the specification before circuit work. Each entry below is a failing
case that was shown by hand, the fix that the design carries, and the run or test that covers it.
Severity is serious where the case would have failed a binding row or hidden a failure, and minor
otherwise.

Serious cases
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The TIA input common mode follows its outputs through R_F, so with the outputs at vdd the PMOS
       pair is cut off and nothing pulls the outputs down. Start-up from vdd or a 0.3 V common-mode
       step at bb latches the amplifier, and small-signal benches linearise a dead circuit.
     - hm_tia has en and pre. During pre its inputs are held at vcm, in power-down every node is
       clamped, and the CM loop has pull-down authority that does not rely on the input pair.
     - Bench startup (starts at vdd and at 0, and a 0.3 V CM step), bench wake, and the IF
       common-mode guard of conv, s11, noise, stability and wake, which withholds every figure when
       the IF common mode is more than 50 mV from vcm (N2).
   * - R2
     - A latched amplifier sits at its own final value from the start, so a settling time judged
       against the end of its own run reads 0. A gain 3 dB low at 550 ns, recovering with a 0.6 us
       time constant, reaches 0.5 dB at 1.63 us but reads 1.40 us against its last four periods.
     - settle_us is measured against the enabled operating point, and wake_us against a powered-up
       instance of the same netlist in the same run, failing when the last four periods differ
       from it by more than 0.1 dB.
     - Unit tests of the settling and wake-up measurements (a trace stuck at vdd must fail, the
       0.6 us tail must read 1.63 us), rows tia_startup and wakeup.
   * - R3
     - A mirror gate grounded in power-down leaves its device's leakage to be copied 300 times by
       the TIA's mirror, about 3 uA at the fast corner.
     - Every bias line is shorted to its off rail, hm_tia clamps its own gates, and no
       nfet_01v8_lvt device lies in a path from vdd to vss. The pfet_01v8_lvt devices (TIA input
       and CMFB pairs, bleed sources, bleed replica and servo loads) each have a
       standard-threshold device in series that is off in power-down.
     - Bench ipd at the fast corner with a supply tap for each block, row ipd.
   * - R4
     - A drain voltage set by the difference of two mirrored currents moves with the R_L spread,
       the supply and mirror mismatch together, and lands near 0.8 V at the slow corner.
     - The drop across R_L is held by a replica at the same drain voltage, so the bleed current
       follows the device current.
     - The headroom bench prints the four margins at every corner and in the mismatch samples, and
       the crossing sweep records them.
   * - R5
     - R_F = 470 ohm alone adds 0.36 to F - 1, and exact cancellation with R_B present needs
       g_m,CS = 1/R_s + 1/R_B, so the budget did not add up at the fast corner.
     - R_F is about 1 kohm, the budget is F - 1 <= 2.1 typical and 2.6 fast, and the source's
       noise is taken at 290 K (N27).
     - noise prints each contribution at every corner. The unit test of the noise-figure formula
       with only R_F noisy returns F - 1 = 0.36 at 470 ohm.
   * - R6
     - With the quad frozen, each drain's 10 MHz noise reaches the TIA through the coupling
       capacitors, where a running quad would move it to f_LO +/- 10 MHz. This made the
       estimate read 7.4 dB for a circuit near 5.1 dB.
     - S_tia counts hm_tia's devices only, from ngspice's per-device noise summary, and both parts
       are referred to the same differential current i_p - i_n into the TIA inputs.
     - noise prints the TIA share of F - 1, and the noise-figure unit test.
   * - R7
     - A model with its cubic taken from compression cannot see the expansive third-order term of
       the CS device nor the TIA's nonlinearity.
     - The model's a3 is signed and fitted from a two-tone transient of the transistor mixer, and
       the TIA's input impedance is budgeted at 46 ohm or less at 11 MHz.
     - The model bench prints a3 and iip3_dbm at every corner (rows iip3 and iip3_stretch), the
       unit tests fit a known cubic of each sign, and ``make twotone`` records the transistor
       two-tone sweep from -42 to -24 dBm in doc/twotone.rst.
   * - R8
     - The CPU budget was understated, and a global 10 ps step would make conv and wake five times
       longer. Rows with samples run at the typical corner only.
     - Maximum step of a twentieth of the RF period, with the LO breakpoints shortening it in the
       edges. Each bench prints its CPU time and step count.
     - The CPU time and step count in every bench log.
   * - N1
     - Sensing the TIA's own noise at v(bb_p, bb_n) overstates the amplifier's voltage noise by
       the loop gain, because the virtual ground follows it. At 10 MHz with 110 MHz of
       gain-bandwidth this is at least 40 times in power.
     - The TIA devices' noise is taken at v(if_p, if_n) and divided by the 10 MHz transimpedance
       from a differential current at bb to that output.
     - noise, and its contributions printed at every corner.

   * - N2
     - The IF common-mode guard of s11 and noise printed "error" and still printed every figure, and
       wake did the same when en or pre was not low at its operating point, so a latched amplifier
       would have been judged as a working one.
     - Each guard lives in the bench's measurement script, which exits with no figure when it trips,
       so the rows fail.
     - Unit tests in which each guard trips (s11 in either LO state, en or pre high at the wake
       operating point, the noise bench's IF common mode), rows s11, wakeup and nf_dsb.
   * - N3
     - With the LO running, gate charge pumped through the quad returns into vdd, and ipd read
       0.0002 uA at the fast corner where the parked LO gives 0.02 uA. A figure near zero would also
       hide a real leak of the same size.
     - ipd runs three power-down transients (LO parked low, parked high and running) and reports the
       largest current drawn from vdd, with each block's share in that state. The row no longer needs
       an as-printed exemption.
     - Row ipd, with the three states printed as ipd_mode_0, ipd_mode_1 and ipd_mode_2.
   * - N4
     - Benches reached hm_core's devices by instance name, which the extracted core renumbers, so
       every extracted run of noise and conv would have failed and the noise groups read zero.
     - noise is a command bench that writes the nulled netlist by net names and groups contributions
       by the nets of each device. The headroom margins moved to a bench that reads hm_core's
       schematic, because a C-only extraction leaves the DC point unchanged. The layout labels
       cg_s, cs_g, q_cg and q_cs.
     - Rows conv_gain, gain_flatness, s11, nf_dsb and power on the extracted core, the headroom rows,
       and the unit tests of the netlist reader.
   * - N5
     - make test had no layout prerequisite and ran one configuration, so CI would never have built
       or judged the layout.
     - make test depends on the layout and runs signoff on every configuration in signoff/.
     - .ci/run on a clean clone.
   * - N6
     - A sequencer bench with no corners would have run the model on constants.
     - The sequencer bench lists the four blocks as cells and makes its own block runs at tt.
     - Rows sequencer_bench and sequencer_reset, and the planted early-precharge fault, which the
       sequencer bench catches.
   * - N7
     - The crossing sweep missed fast and hot at low supply.
     - The sweep runs ss at -40 C and 1.9 V, ss at 85 C and 1.7 V, ff at 85 C and 1.7 V, and the
       passives against the transistors, from a configuration outside signoff/.
     - make crossings, recorded in doc/crossings.rst.
   * - N8
     - The model bench's CPU budget left out two transients.
     - The budget is restated at 9 CPU minutes a corner on schematics, and a fault that moves the
       model aims at a shorter bench.
     - The model bench prints its CPU time, about 600 s a corner with the core extracted and the
       level sweep (N26). The model-moving fault (the CS replica typed wide) aims at the model's
       noise bench.
   * - N9
     - An IIP3 fit at -24 dBm per tone reads the IF amplifier's clipping, and at -30 dBm the slow
       corner's two products differed by 12 dB.
     - Levels no higher than -30 dBm with reltol 1e-4, both products of a level within 3 dB of each
       other. The two-level growth gate that first stood here was replaced by the level sweep of
       N23.
     - The model bench at every corner, and the fit's unit tests (a cubic of each sign, products
       6 dB apart and products in quadrature, which must fail).
   * - N10
     - The CS servo and the bleed servo in hm_bias are feedback amplifiers with no stability run. A
       5 % step of ibias after precharge overshot vb_cs by 16 % to 18 % at every corner.
     - The stability bench breaks both loops with a Tian probe that only it inserts, the bleed
       servo with pre low and with pre high.
     - Rows bias_servo_cs_phase_margin and bias_servo_bleed_phase_margin.
   * - N11
     - At the slow corner vb_bleed sat at 0.415 V over an OTA tail node at 0.18 V, and 0.34 V after
       a 5 % rise of ibias, leaving the servo's output-side input device little V_DS.
     - The headroom bench prints margin_servo_v, the lowest V_DS - V_DSsat of that input device,
       the tail and the output-side load, held at 0.1 V or more. The tails take their own bias.
     - Project rows on margin_servo_v at every corner and in the mismatch samples, and the crossing
       sweep.
   * - N12
     - Layout capacitance of 1 pF on the input node and 0.3 pF on each q node left S11 at -11.6 dB
       and the NF estimate at 6.68 dB at the fast corner.
     - The layout keeps the input node within 0.7 pF and each q node within 0.2 pF, as extracted.
     - The node capacitances printed from the extracted netlist, and rows s11 and nf_dsb on the
       extracted core.

Minor cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Covered by
   * - The CG and CS currents differ, so bb also carries a common-mode RF current.
     - hm_tia has common-mode input capacitors as well as the differential one.
     - conv, nf_dsb_915_nulled_db.
   * - eta must come from R_L || r_o || C_d, and small coupling capacitors lose current.
     - Output coupling capacitors of at least 10 pF.
     - conv gains at 433, 674 and 915 MHz.
   * - S11 was -9.8 dB with the MIM capacitance 15 % low.
     - C_in of at least 30 pF, R_in 42 to 60 ohm including R_G's conductance.
     - s11 at every corner.
   * - A pfet_01v8 input pair at vcm = 0.55 V leaves its tail about 0.25 V at the slow corner.
     - pfet_01v8_lvt input pair with its body tied to its source.
     - stability and startup at the slow corner.
   * - At the LO crossing all four switches are off at the slow corner and on at the fast corner
       for some tens of ps.
     - Accepted, and budgeted in the gain flatness.
     - gain_flat_db at slow and fast.
   * - The TIA's input capacitors add a pole to the feedback factor.
     - C_F and the compensation are chosen with them in the loop.
     - stability at every corner.
   * - The start-up row allowed 1.0 us while the wake budget needs the TIA settled within 0.6 us.
     - The row is 0.75 us.
     - tia_startup.
   * - d_cosim bridges default to 1.0 V, a 0.5 V undefined level and 1 ns edges.
     - The bridges drive at dvdd with out_undef at 0 and 100 ps edges.
     - wake.
   * - A sequencer output from logic, or a ready pulse after a fall of en_req, would glitch the
       analog blocks.
     - Outputs from flip-flops, asynchronous rst_n, ready gated with the synchronised request, and
       en_req applied just after a clock edge in the bench.
     - wake, and the sequencer bench, which starts en_req just after and just before a clock
       edge and drops it during precharge.
   * - The frozen quad shows the TIA a higher source impedance than the running one, so the
       amplifier's noise share is optimistic.
     - Stated beside the figure.
     - The noise section of the datasheet.
   * - The model's wake-up delay must follow the sequencer's precharge.
     - t_wake is taken with the 400 ns precharge.
     - The block runs of the model bench and of the sequencer bench.
   * - The nulled estimate with the coupling capacitor set to 1 aF left R_G's noise unshunted at the
       CS gate and read 14.1 dB.
     - The nulled netlist returns the coupling capacitor's input side to vss, so the CS gate sits at
       AC ground with R_G still shunted. The figure is called the CS path nulled, because the null
       also removes about 7 dB of signal current.
     - nf_dsb_915_nulled_db.
   * - CG on one side and CS on the other cannot put both centroids on the axis.
     - The finger groups are interleaved A B B A about the axis.
     - LVS of hm_core, and the layout plot.
   * - Equal resistor units give only whole-number ratios.
     - The load unit and ratio were chosen first and the schematic was rewritten to match, with
       shorted dummies that LVS drops.
     - LVS of hm_core.
   * - Magic's generators take the width of one finger while the schematic gave the total.
     - The netlist is written to match the drawing.
     - LVS of hm_core.
   * - matplotlib is not installed.
     - Plots use Debian's gnuplot-nox, and the layout plot KLayout's Python module.
     - make layout-png.

Third round
-----------

The signed-off design was read and run again with the core extracted, and the plan for the drawn
macro and the I/Q mode was reviewed with only the specification and the plan in hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - N13
     - The model bench printed the transistor noise estimate passed through, and its gain run
       measured only the tone, so no run showed that EN_RTHZ gives the model the noise figure that
       it claims. The feedback-resistor fault failed a transistor row and never reached the model.
     - Bench modelnoise makes the block runs that the model's noise needs, runs the model with
       seeded source noise of 4kT R_s at rf_in and reads the IF density from 5 to 15 MHz against
       the tone of the same run. The model's noise now enters after the quad as a
       double-sideband current, because white noise added at rf folded from every odd LO harmonic.
     - Project rows model_nf_dsb (at most 7 dB) and model_noise_agreement (within 0.5 dB of the
       transistor estimate), the fault cs_replica, which fails model_nf_dsb, and the unit
       tests of the density measurement.
   * - N14
     - The estimate at 433 MHz read 6.91 dB at the fast corner with no row on it. The terms that
       grow from 915 to 433 MHz are the CS devices' flicker noise (F - 1 from 2.11 to 2.38) and
       R_G, whose noise reaches the CS gate through its capacitance (0.08 to 0.29).
     - The noise bench prints every contribution at 433 MHz, and Ccs is three MIM units in place
       of one, which reads 6.49 dB at fast. The three units were first withdrawn because they moved
       the model's two-tone fit under its growth gate at fast, and came back once the fit no longer
       asked for a pure cube (N23).
     - Project row nf_dsb_433 at every corner, and the unit tests of the 433 MHz shares.
   * - N15
     - signoff's value table (spec/values.csv) labels every row of the mixer's configuration
       "schematic", while the run's netlists folder holds hm_core extracted from its layout.
     - The label could not be mended in the project, so a pending row whose reason started with
       'tool:' said what was seen, and the datasheet takes each row's source from the run's
       netlists folder. With all four blocks drawn, the table gives "configured" for every row, so
       nothing failed under the row and it was removed.
     - The datasheet generator's unit tests of each block's source.
   * - N16
     - The model carried a clip level, V_CLIP, that no run set.
     - A block run drives hm_tia with the frozen quad as its source by a 10 MHz current that
       rises by 20 dB over 30 periods, and V_CLIP is set so that the model's hard clip compresses
       by 1 dB at the TIA's own 1 dB compression point. At the fit level the largest output lies
       below V_CLIP, where the hard clip is the identity, so the clip leaves iip3_dbm unchanged.
       The margin is small at tt and slow (a few dB, see fit_clip_margin_db in the datasheet), so
       the -24 dBm level, which the model bench does not fit, reads the clip.
     - The model bench's v_clip_v and fit_clip_margin_db, the datasheet's table of the model's
       two-tone at -24 dBm beside the transistor sweep, and the swing tests.
   * - Model gain
     - model_agreement had 0.17 dB of room at the fast corner, because the model commutated the
       frozen quad's current as an ideal square wave.
     - A block run drives the quad, LO running, by a 915 MHz current between q_cs and q_cg into
       the real hm_tia, and the model takes the ratio to the frozen quad's current as QUAD_GAIN
       (-0.78, -0.65 and -1.11 dB at tt, slow and fast). The model now reads about 0.27 dB low,
       because its single pole gives a slightly lower transimpedance at the IF than the amplifier.
     - Row model_agreement and the model bench's quad_gain_db.
   * - N17
     - After a 5 % step of ibias vb_cs overshot its new value by 17 % to 19 %, while the probe read
       78 deg or more for the CS servo.
     - The probe is right and the overshoot is feedforward. The step also lifts vb_cg by about
       24 mV within 50 ns, the CG device carries it to cg_s, Ccs couples it onto cs_g, and it
       drains through R_G into vb_cs ahead of the servo. A step of the replica current alone,
       inside the loop, does not overshoot at any corner.
     - The stability bench prints both steps and their overshoot beside pm_cs_servo_deg, with unit
       tests of the step measurement, and rows bias_servo_cs_phase_margin and
       bias_servo_bleed_phase_margin.
   * - N18
     - With a second hm_tia on the same pre and vcm and held in power-down, its bb clamps and its
       precharge switches in series pulled vcm from 0.50 V to 0.08 V for the whole precharge at
       tt (vcm error 421 mV), so the live amplifier was precharged to the wrong level.
     - A switch on en in series with each precharge switch, so that hm_tia precharges only while
       it is enabled. It was first withdrawn because its junction capacitance at bb moved the
       model's two-tone fit out of its growth window at slow (22.1 dB) and fast (14.99 dB), and
       came back with the level sweep of N23. The CMFB reference gate of a powered-down amplifier
       still put about 2 pF on vcm, which read 20.9 mV of shift at the crossing ss with R and C
       low, so that gate is switched off vcm in power-down too.
     - Bench preshare, which runs the mixer alone beside the mixer with a powered-down hm_tia on
       the same pre and vcm, and project row precharge_vcm (at most 20 mV of vcm shift during
       pre at every corner), also run at the crossings.

Fourth round
------------

The landing of the repairs was run again from a clean clone, and the transistor two-tone of the
model bench was read from its traces at every corner, with more levels at the fast corner and a run
with the tones far down for the numerical floor.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - N21
     - With the wiring between blocks as capacitors in spice/hurdle_mixer.spice, the macro's LVS
       would meet ideal elements in its schematic and fail, and a deck of the macro that included
       that file would define hurdle_mixer beside the extracted macro and simulate the schematic.
     - spice/hurdle_mixer.spice holds only the four block instances and is the macro's LVS
       schematic. The route capacitances, read by nodecap from the macro's flat extraction, are
       capacitors to vss in spice/hurdle_mixer_sim.spice, which defines the same subcircuit and is
       what the decks and command benches of the mixer's configuration include. benches/macro.sp,
       the deck of the macro's configuration, includes neither file, so hurdle_mixer can only come
       from the macro's extraction.
     - The macro configuration's LVS and its row conv_gain_macro on the flat extracted macro, and
       the unit tests that hold the simulation top's instances equal to the top level's in both
       orders, allow it only capacitors to vss and keep the top level free of ideal elements.
   * - N23
     - The fit asked both IM3 products to grow 18 +/- 3 dB from -36 to -30 dBm. At the fast corner
       they are a cubic and higher orders of different phase that partly cancel. They grew
       15.1 dB, with their phase turning about 16 deg between the two levels, so every change near
       bb or the CS gate (the gated precharge, three Ccs units, each leaner output stage) stopped
       the bench from printing an IIP3 while the IIP3 row kept 5 dB of room. With the tones at -80
       and -74 dBm the 9 and 12 MHz bins read -110 to -123 dBV at tt and fast, so levels under
       -36 dBm cannot be read there.
     - One transient holds a tones-off window, which gives the floor in the 9 and 12 MHz bins over
       a third of a microsecond, then -36, -33 and -30 dBm per tone, each read over the last
       microsecond of its 1.25 us. A level whose products lie less than 10 dB above the floor is
       withheld, and so is one that fails its spread or sign check, since at slow the products can
       differ by 6.5 dB in a steady state. a3 comes from the level with the lowest implied IIP3, so
       the model is never more linear than the transistors at a swept level, and a level withheld
       for its spread or sign fails the bench where its larger product implies a lower IIP3 still.
       The bench also fails if no level clears.
     - The model bench's floor_dbv, transistor_iip3_m36_dbm, _m33_ and _m30_, fit_level_dbm and
       levels_cleared at every corner. Unit tests of the fit on a cubic plus a quintic whose worst
       level is known, in both orders of the levels, on a floor-only trace and on a garbled file.
       The datasheet's plot of tone and IM3 against input level.
   * - N24
     - The leaner amplifier's CMFB could only trim its output sinks. At ff, 1.9 V and 85 C with R
       and C high the driver copied from the first-stage load took the whole output source
       current, the sinks stopped at zero and the outputs sat 300 mV below vcm. It also missed
       both phase-margin rows at crossings.
     - The CMFB is a two-stage amplifier whose second stage is the sinks: a 60 uA pair and mirror
       drive the sinks' gates, with 1 pF and 5 kohm in series from that node to each output. Its
       gain holds the outputs within 1.2 mV of vcm at every corner and crossing whatever share of
       the source current xmop takes, so the load replica and its 0.4 mA are gone. The sinks pull
       down with full authority, also with the input pair cut off, and pull up by their standing
       current: 1.3 mA sources against xmop's 0.46 to 1.08 mA leave the sinks 0.19 to 0.76 mA over
       the corners and crossings. The source gates were tried as the actuator, with no standing
       sink current, and failed twice (see the design failures): through a PMOS mirror, which does
       not invert, the Miller capacitor made the common mode oscillate, and as a copy of the
       first-stage load gate they answered against xmop inside the output stage's common-mode
       loop. R_F is 1.5 kohm. hm_tia draws 4.47 mA at tt against 7.56 mA, and its share of
       F - 1 at the fast corner is 0.34 against 0.61.
     - Rows tia_supply (at most 5.4 mA at tt) and tia_noise_share (at most 0.45 at every corner),
       tia_phase_margin_dm, tia_phase_margin_cm and tia_startup at every corner, the feedback-
       resistor fault, which fails tia_noise_share, and the crossing record of hm_tia's shortest
       benches.
   * - N25
     - The README's files table named a preshare deck that had been withdrawn from benches/.
     - The deck is back with the gated precharge, and the table names the decks in benches/.
     - A unit test that compares the README's list of decks with benches/.
   * - N26
     - CI took 19.1 min on a clean clone and 27.2 min on the landing's own run, with the model bench
       the longest at about 360 s of CPU a corner. The level sweep makes it longer.
     - The sweep's tones-off window is a third of a microsecond. In the signoff run of this landing
       the transistor two-tone took 393 to 424 s of CPU a corner and the whole model bench 591 to
       615 s. The README gives the wall time of the last clean-clone run of .ci/run.
     - The model bench's cpu_s and cpu_twotone_s, and the README's CI time.
   * - N27
     - ngspice gave the source, written temp=16.85, 317 K of noise at every corner: F - 1 read 0.915
       of its value.
     - The source follows the circuit temperature; its noise is scaled to 290 K.
     - Tests noise-source-1 and -2, through ngspice.

I/Q mode
--------

The I/Q mode adds a second quad and a second hm_tia to the macro. Its plan was reviewed against the
IF mode's rows and the new ones, and each case below was shown by hand before the circuit was
changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - N18
     - In IF mode the Q amplifier is powered down with its bb clamped to vss while pre, shared,
       is high. Had its precharge switches closed, about 0.6 kohm would have loaded vcm's
       2.9 kohm source, taken vcm from 0.52 V to about 0.1 V for the whole precharge and
       precharged the I amplifier 0.43 V off.
     - hm_tia precharges only while its own en is high (the fix of the third round, kept), so the
       Q amplifier's precharge switches stay open in IF mode.
     - Bench preshare now wakes the mixer in IF mode with its own Q path attached and powered
       down, beside the simulation top less the Q amplifier and its output routes, with the
       same routes, which a unit test holds to the simulation top. Row precharge_vcm (at most
       20 mV of difference during pre) at every corner. The routes alone move vcm's ringing
       precharge transient by 29.5 mV, so a reference without them cannot stand in.
   * - N19
     - hm_tia pulls its ib_tia line to vdd in power-down, so a shared line would have switched
       the I amplifier off in IF mode, and in I/Q mode two diodes on one 20 uA sink would have
       halved both amplifiers' bias.
     - hm_bias has a sink for each amplifier (ib_tia and ib_tia_q), each with an enable switch in
       series and its own clamp to vdd, so the Q sink draws nothing in IF mode. The two sinks
       are interleaved about the ibias reference.
     - Every row of both modes, with the Q amplifier powered down in the IF-mode benches and on in
       the I/Q ones.
   * - N20
     - With the amplifier of the second round, the I/Q estimate doubled the TIA's share of
       F - 1 at fast to 1.22 and two amplifiers drew 32.8 mW.
     - The leaner amplifier of the fourth round (4.15 mA at tt, its share 0.33 of F - 1 at fast)
       is the Q amplifier too. No change to the CS device was needed.
     - Rows iq_nf_dsb (at most 7 dB, each path frozen in one quarter state) and iq_tia_noise
       (at most 0.9) at every corner, and iq_power (at most 25 mW at tt).
   * - N22
     - Nothing held the Q LO lines to the I lines. 0.3 pF more on one line than another skews it
       by 15 ps through 50 ohm, 4.9 deg at 905 MHz.
     - The four LO lines run side by side down the gap between the amplifiers to the quad, and
       every gate stub runs to the top LO row, so each line meets the same crossings. The
       simulation top sizes each line's route on its own from the flat extraction.
     - Row spread_lo of hm_macro.toml (the four lines, pin to gate, within 40 fF of each other)
       from the flat extraction, and the flat macro's own I/Q rows, conv_gain_macro_iq,
       iq_gain_imbalance_macro and iq_phase_error_macro, beside the mixer's phase-error rows.

Each I/Q balance row is run at every corner and again over 5 mismatch samples at tt, because
signoff draws samples at the typical corner only.
