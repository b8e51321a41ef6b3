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
       common-mode check in conv, s11, noise and wake, which withholds every figure when the IF
       common mode is more than 50 mV from vcm.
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
     - conv prints the four headroom margins at every corner and in the mismatch samples.
   * - R5
     - R_F = 470 ohm alone adds 0.36 to F - 1, and exact cancellation with R_B present needs
       g_m,CS = 1/R_s + 1/R_B, so the budget did not add up at the fast corner.
     - R_F is about 1 kohm, the budget is F - 1 <= 2.1 typical and 2.6 fast, and the source
       resistor is held at 290 K.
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
     - The model bench, which is not built yet and is listed in signoff/pending.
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
     - wake; the sequencer bench is not built yet.
   * - The frozen quad shows the TIA a higher source impedance than the running one, so the
       amplifier's noise share is optimistic.
     - Stated beside the figure.
     - The datasheet, not written yet.
   * - The model's wake-up delay must follow the sequencer's precharge.
     - t_wake is taken with the 400 ns precharge.
     - The model bench, not built yet.
