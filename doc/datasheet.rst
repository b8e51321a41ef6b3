hurdle-mixer datasheet
======================

hurdle-mixer is an inductorless, noise-cancelling downconversion mixer for 400 MHz to 1 GHz,
delivered as an analog hard macro in SKY130 with a small digital wake-up sequencer. It is the
front of a duty-cycled sensor-node receiver. A single-ended 50 ohm RF input is converted to a
differential 10 MHz IF into 10 kohm and 2 pF, with about 30 dB of conversion gain, and the macro
wakes from power-down to full gain in under 1 us.

A common-gate (CG) device sets the 50 ohm match and a common-source (CS) device senses the same
input node. The CG channel noise appears in phase at both drains and cancels in the differential
output, while the signal adds. PMOS bleeding sources carry part of each drain current, so the load
resistors can grow within the headroom at 1.7 V. The two drain currents pass through a passive
nfet_01v8_lvt quad into the virtual ground of a two-stage Miller fully differential transimpedance
amplifier (TIA) with resistive-sense common-mode feedback.

In its I/Q mode a second quad shares the transconductor and feeds a second TIA, as in the BLIXER
topology, and a four-phase 25 % LO gives the receiver the quadrature outputs that it needs for
image rejection at a 10 MHz IF. The IF mode is the default and meets every figure below with the
second path attached and powered down.

Block diagram
-------------

::

                 vdd                    vdd
                  |                      |
                 R_L + bleed            R_L + bleed
                  |                      |
 rf_in --C_in--+--CG (vb_cg)----cg_d--C--+               +---------------+
 50 ohm        |                         +-- quad ------>| hm_tia        |--> if_p
              R_B     +--CS (vb_cs)--cs_d--C--+  (lvt)   | R_F || C_F    |--> if_n
               |      |                       bb_p, bb_n | RS-CMFB, pre  |
              vss   C_cs, R_G                lo_p lo_n   +---------------+

 ibias (10 uA) --> hm_bias --> vb_cg, vb_cs, vb_bleed, ib_tia, vcm
 clk, en_req --> hm_seq --> en (bias_en), pre, ready

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Block
     - Source
     - Contents
   * - hm_core
     - spice/hm_core.spice, layout/hm_core.tcl
     - C_in, R_B, CG and CS devices, CS gate coupling and R_G, two R_L, two output coupling
       arrays, the I and Q quads. Drawn as one common-centroid layout.
   * - hm_bleed
     - spice/hm_bleed.spice
     - two source-degenerated PMOS bleeding sources
   * - hm_tia
     - spice/hm_tia.spice
     - two-stage Miller fully differential TIA, R_F and C_F, a two-stage CMFB whose second
       stage is the output sinks, input precharge and power-down clamps. The precharge switches
       and the CMFB reference gate reach vcm only while en is high, so a powered-down TIA leaves a
       shared vcm alone. The macro holds two, one for each path.
   * - hm_bias
     - spice/hm_bias.spice
     - mirrors from ibias, vcm reference, CS and bleed servos that hold the drop across R_L,
       a bias line for each TIA with its own power-down switch
   * - hm_seq
     - rtl/hm_seq.sv
     - wake-up sequencer on a 20 MHz clock
   * - hm_mixer_rnm
     - model/hm_mixer_rnm.sv
     - timed real-number model of the whole mixer

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 12 61

   * - Pin
     - Direction
     - Domain
     - Description
   * - rf_in
     - input
     - RF
     - single-ended RF, 50 ohm, DC-blocked on chip
   * - lo_p, lo_n
     - input
     - LO
     - IF mode: complementary square waves from 0 to vdd, 50 % duty cycle. I/Q mode: the 0 and
       180 deg phases, 25 % duty cycle. Driven from 50 ohm.
   * - lo_qp, lo_qn
     - input
     - LO
     - I/Q mode: the 90 and 270 deg phases, 25 % duty cycle, driven from 50 ohm. Held at 0 in IF
       mode.
   * - if_p, if_n
     - output
     - IF
     - differential IF (the I path in I/Q mode) at vcm (about 0.28 vdd), load 10 kohm and 2 pF
       across the pair
   * - if_qp, if_qn
     - output
     - IF
     - the Q path's differential IF at vcm, the same load, held at vss while en_q is low
   * - ibias
     - input
     - bias
     - 10 uA reference current sunk by the macro, not counted in the vdd current; while en is low
       hm_bias sinks it to vss, so the reference must be switched off with en
   * - en
     - input
     - vdd
     - from bias_en of hm_seq, low is power-down
   * - pre
     - input
     - vdd
     - from pre of hm_seq, high holds the TIA inputs at vcm and speeds the bleed servo
   * - en_q
     - input
     - vdd
     - from en_q of hm_seq, high enables the Q path's TIA and its bias line
   * - vdd, vss
     - supply
     -
     - 1.7 V to 1.9 V

hm_seq has these ports.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 20 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - en_req
     - input
     - wake-up request, asynchronous to clk
   * - iq_req
     - input
     - I/Q mode request, asynchronous to clk
   * - bias_en
     - output
     - drives en of the macro
   * - en_q
     - output
     - drives en_q of the macro, bias_en and the synchronised iq_req
   * - pre
     - output
     - drives pre of the macro
   * - ready
     - output
     - the IF gain is settled

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - supply vdd
     - 1.7
     - 1.8
     - 1.9
     - V
   * - junction temperature
     - -40
     - 27
     - 85
     - C
   * - RF frequency
     - 400
     -
     - 1000
     - MHz
   * - IF frequency
     -
     - 10
     -
     - MHz
   * - LO edges (10 % to 90 %)
     -
     - 100
     -
     - ps
   * - ibias
     -
     - 10
     -
     - uA
   * - sequencer clock
     -
     - 20
     -
     - MHz

The three corners of every run are tt (1.8 V, 27 C), slow (ss, 1.7 V, -40 C, resistors and
capacitors high) and fast (ff, 1.9 V, 85 C, resistors and capacitors low). Each block's shortest
bench was also run at the crossings of these ranges, and the crossing corners document records the
results.

Electrical characteristics
--------------------------

Every figure below comes from the `signoff run` on each configuration that each table names, the
runs that `.ci/run` made on a clean clone of commit 48294bd from 08:35 UTC on 2026-12-25, and the
tables are written by `make datasheet`. In the mixer's configuration all four blocks are extracted
from their layouts with capacitance only. The RF rows also give schematic runs of all four blocks, so the
cost of the layout shows beside each figure. Each leaf's own configuration adds one table, with
that leaf extracted and the others as schematics. The macro's configuration adds the last table,
whose route capacitances are read from the flat extraction of the whole macro and whose conversion
gain is simulated on that extraction, routes included. The source column is taken from the
netlists that each run simulated. The headroom rows read every block's schematic, since a
capacitance-only extraction leaves the operating point unchanged and renumbers the devices. The
phase margins are Tian return ratios with each loop broken where the stability bench breaks it:
hm_tia's differential and common-mode loops at its outputs if_p and if_n, between the output
devices with their Miller capacitors and all else on those nets, and each servo of hm_bias at its
OTA's output, between the devices that drive vb_cs or vb_bleed and the gates, capacitor and
port that the line feeds.

The benches simulate each leaf's own flat Magic extraction, in which scripts/fingers.tcl joins
equal parallel fingers into one device with m and mult. The decks of the mixer's configuration,
of kind models, include spice/hurdle_mixer_sim.spice, the top level with each route between the
blocks as a capacitor to vss sized from the macro's extraction. spice/hurdle_mixer.spice holds
the same five instances and no ideal element, and is the macro's LVS schematic.

.. include:: characteristics.rst

Wake-up
-------

hm_seq synchronises en_req in two flip-flops, then raises bias_en and pre together. pre is held
for 8 clocks (400 ns) and then released, and ready rises 8 clocks later, so ready rises at most
950 ns after en_req. bias_en, pre and ready come straight from flip-flops, and rst_n clears them
asynchronously. A fall of en_req or rst_n drops all three within three clocks and restarts the
count on the next request, and ready is gated with the synchronised request, so no ready pulse can
follow a fall. A request pulse that only one clock edge samples raises bias_en and pre for one
clock (50 ns) and drops them again, while ready stays low, and the next request gets a whole
sequence.

While pre is high the TIA inputs are held at vcm and the bleed servo runs with five times its tail
current, so the drains' wake-up swing is absorbed before the signal path is released. The analog
blocks reach 0.5 dB of their final gain well before ready rises at every corner.

.. image:: wakeup.png
   :alt: wake-up waveform of the differential IF and ready

The sequencer bench drives the model with hm_seq through the cases that can break the sequence:
en_req raised just after and just before a clock edge, dropped in the middle of precharge and raised
again, rst_n asserted in each state, and a request shorter than the synchroniser. It counts a
failure wherever ready rises before the analog blocks' T_WAKE, pulses after a fall or comes later
than 950 ns after en_req, and wherever pre or ready misses its clock count. Its block runs for
T_WAKE and the gain are its own, at tt. A separate Icarus run counts the outputs that are unknown
after reset. hm_seq goes through the stock OpenROAD flow on sky130hd and is timed after routing at
the ss, -40 C, 1.60 V and ff, -40 C, 1.95 V Liberty corners, each alone, with a 5 % derate. Both
lie beyond the mixer's own supply range.

.. include:: sequencer_table.rst

I/Q mode
--------

In I/Q mode the Q quad, on lo_qp and lo_qn, takes its inputs from the same q_cg and q_cs nodes as
the I quad and feeds a second hm_tia, enabled by en_q. The four LO phases are each high for a
quarter period, so exactly one switch pair conducts from each q node at any time and the two paths
never share the transconductor's current. Each path is commutated by a three-level wave
(+1, 0, -1, 0), whose fundamental is 2 sqrt(2)/pi against the square wave's 4/pi, so each path's
gain lies about 3 dB below the IF mode's. In IF mode lo_qp and lo_qn are held at 0, en_q is low,
and the Q amplifier is powered down with its bb, its outputs and its bias line clamped, and its
precharge switches open so that it leaves the shared vcm alone.

.. list-table:: LO phases in I/Q mode, each from 50 ohm with 100 ps edges
   :header-rows: 1
   :widths: 20 20 60

   * - Pin
     - Phase
     - High
   * - lo_p
     - 0 deg
     - from 0 to T/4, measured at half amplitude
   * - lo_qp
     - 90 deg
     - from T/4 to T/2
   * - lo_n
     - 180 deg
     - from T/2 to 3T/4
   * - lo_qn
     - 270 deg
     - from 3T/4 to T

hm_seq selects the mode with iq_req, synchronised like en_req, and drives en_q with bias_en and the
synchronised mode. A change of mode while bias_en is high is a new wake-up: ready falls, pre rises
again so that both amplifiers precharge, and ready rises at most 950 ns after the change.

The rows below are the project's own for this mode, from the signoff runs that `.ci/run` made on a
clean clone from 08:35 UTC on 2026-12-25, with all four leaves extracted and the routes of the simulation top, except the macro's
rows, which simulate the whole macro extracted flat. The gain and phase of both outputs come from
one transient by DFT over the whole IF periods from 0.3 to 0.7 us, and the image rejection is
computed from the two, IRR = (1 + 2 g cos e + g^2) / (1 - 2 g cos e + g^2) with g the amplitude
ratio and e the phase error. The noise figure is a .noise estimate, double-sideband, with the quad
frozen in one quarter state (lo_p high for I, lo_qp high for Q), F = F_rf + S_tia / ((4 / pi^2)
S_src), and is labelled so wherever it is quoted.

.. list-table:: I/Q mode, worst over tt, slow and fast unless a corner is named
   :header-rows: 1
   :widths: 44 16 14 26

   * - Row
     - Limit
     - Figure
     - Where
   * - conversion gain of each path, 433 and 915 MHz (iq_conv_gain)
     - >= 14 dB
     - 26.13 dB
     - fast (27.65 at tt)
   * - S11, 400 MHz to 1 GHz, quad frozen in each quarter state (iq_s11)
     - <= -10 dB
     - -14.08 dB
     - fast
   * - DSB noise-figure estimate of each path at 915 MHz, quad frozen (iq_nf_dsb)
     - <= 7 dB
     - 6.54 dB
     - fast (5.84 at tt)
   * - TIA's share of F - 1 in that estimate (iq_tia_noise)
     - <= 0.9
     - 0.720
     - fast
   * - I/Q gain imbalance at 915 MHz (iq_gain_imbalance)
     - <= 0.3 dB
     - 0.062 dB
     - tt
   * - the same over 5 mismatch samples (iq_gain_imbalance_mismatch)
     - <= 0.3 dB
     - 0.259 dB
     - tt, sample 1
   * - I/Q phase error at 915 MHz (iq_phase_error)
     - <= 2 deg
     - 0.180 deg
     - tt
   * - the same over 5 mismatch samples (iq_phase_error_mismatch)
     - <= 2 deg
     - 0.382 deg
     - tt, sample 4
   * - image rejection implied at 915 MHz (iq_image_rejection)
     - >= 30 dB
     - 48.2 dB
     - tt
   * - the same over 5 mismatch samples (iq_image_rejection_mismatch)
     - >= 30 dB
     - 36.4 dB
     - tt, sample 1
   * - active power, both amplifiers on (iq_power)
     - <= 25 mW
     - 20.42 mW
     - tt
   * - wake-up in I/Q mode from power-down (wakeup_iq)
     - <= 1.5 us
     - 0.950 us
     - tt
   * - wake-up from a change of mode, IF to I/Q while ready (wakeup_mode_change)
     - <= 1.5 us
     - 0.902 us
     - tt
   * - the model's I/Q gain against the transistors' (model_agreement_iq)
     - <= 1 dB
     - 0.42 dB
     - tt
   * - flat macro, conversion gain of each path (conv_gain_macro_iq)
     - >= 14 dB
     - 26.12 dB
     - fast
   * - flat macro, I/Q gain imbalance and phase error at 915 MHz
     - <= 0.3 dB, <= 2 deg
     - 0.025 dB, 0.010 deg
     - fast, slow

Mismatch sets the balance: without it the two paths are copies, and the routes of the simulation
top leave 0.06 dB and 0.18 deg at tt, while over 5 mismatch samples the worst imbalance is 0.26 dB
and the worst phase error 0.38 deg, an image rejection of 36.4 dB at the worst sample. The four LO
lines of the drawn macro lie within 2.5 fF of each other, pin to gate.

.. image:: iq.png
   :alt: both IF outputs in I/Q mode at 915 MHz

The plot is written by `make plots PLOT_STEPS=iq` from the iq bench at tt of the signoff run of
2026-12-25 09:00 UTC, the one of the tables.

Typical curves
--------------

The gain, S11 and wake-up curves were last drawn by `make plots` for the leaner IF amplifier,
committed at 04:14 UTC on 2026-12-24, from bench runs with hm_core extracted and the other blocks
as schematics, before hm_bleed, hm_tia and hm_bias were drawn and the macro assembled. They have
not been drawn again since, and the tables above give the figures of the drawn macro. The noise
plot is drawn from the signoff run of the tables, as its section says.

.. image:: gain.png
   :alt: conversion gain against RF frequency at three corners

.. image:: s11.png
   :alt: S11 against frequency at three corners

Noise
-----

ngspice has no periodic noise analysis, so the noise figure is an estimate from .noise with the
quad frozen (lo_p high, lo_n low). The front end's noise factor F_rf and the source part S_src of
the differential current into the TIA are taken at the RF frequency, and the TIA's own input
current noise S_tia at 10 MHz from hm_tia's devices only. The double-sideband estimate is

::

    F_dsb = F_rf + S_tia / ((8 / pi^2) * S_src)

with the source's noise at 290 K at every corner: the 50 ohm source sits at the circuit
temperature, each noise run prints that temperature, and the bench scales the source's noise by
290 K over it. LO harmonic folding is not included, and the frozen quad shows the TIA a higher
source impedance than the running one, so the amplifier term is optimistic. The stretch row
nf_dsb_typical (at most 5.5 dB at tt) is not met: the estimate reads 5.53 dB at tt.

.. include:: noise_table.rst

.. image:: noise.png
   :alt: contributions to F - 1 at 915 MHz

The plot is written by `make plots PLOT_STEPS=noise` from the noise bench at tt, slow and fast in
the signoff run that its title names, the one of the tables above, with all four leaves extracted.

Linearity
---------

The IIP3 row is judged on the real-number model, whose cubic term is fitted at each corner from a
two-tone transient of the transistor mixer (front end, quad and TIA). The tones are at 915 and
916 MHz with the LO at 905 MHz, so they fall at 10 and 11 MHz and the IM3 products at 9 and 12 MHz.
One transient, with reltol 1e-4 and a maximum step of a fortieth of the RF period, starts with the
tones off and then holds them at -36, -33 and -30 dBm per tone for 1.25 us each. The tones-off
window gives the numerical floor in the two product bins, and each level is read over its last
microsecond. A level whose products lie less than 10 dB above that floor is withheld and implies no
IIP3. So is a level whose two products differ by more than 3 dB or do not show the same sign of a
cubic. Every other level implies an IIP3 of P + (tone - IM3)/2, and a3 is taken from the level
with the lowest implied IIP3. A level withheld for its spread or sign must not imply a lower IIP3
from its larger product, or the bench gives no figure.

The transistors' IM3 is a cubic term and higher orders of a different phase, which partly cancel,
so the products do not grow by the 9 dB per 3 dB step of a cubic. In the sweep of make twotone from
-39 to -24 dBm that ended on 2026-12-24 at 03:50 UTC, with hm_core extracted, they grow by 0.2 to
26.1 dB per step at slow and 5.9 to 19.5 dB at fast, and at slow the products of -42, -39 and
-36 dBm differ by up to 9.2 dB or lie off the phase of a cubic, so those levels are withheld. From
-30 dBm up at tt and slow, and from -27 dBm up at fast, the products grow by 13 to 26 dB a step,
as the two-tone peak nears the amplifier's own 1 dB compression point, 1.11 to 1.17 V of
differential peak in its block run; the outputs sit at vcm, near 0.5 V, which leaves them far less
room below than above. In the signoff run whose tables stand below, with all four blocks
extracted, the model bench's products grow by 6.6 and 18.1 dB a step at slow and 6.6 and 6.6 dB at
fast, and at slow the levels of -36 and -33 dBm are withheld. No single level stands for the
others, so the fit takes the worst one, and the model is then no more linear than the transistors
at any swept level. a3 is negative at every corner in that run, so the net third-order term of the
mixer, referred to rf_in, is compressive.

The sweep of make twotone and the plot below were made before hm_bleed, hm_tia and hm_bias were
drawn, with only hm_core extracted, and have not been repeated with all four blocks extracted.

.. figure:: twotone.png
   :alt: IF tone and IM3 against input level per tone at three corners

   IF tone and IM3 product, each the mean of its pair in dBV of the differential peak, against the
   available level per tone at tt, slow and fast. The dots are the transistors at the model bench's
   swept levels in the signoff run of 2026-12-24 03:53 UTC, open where the level was withheld, and
   the squares the transistors in the sweep of make twotone that ended at 03:50 UTC, each with
   hm_core extracted and the other blocks as schematics. The lines join the model's own two-tone of
   the same signoff run at the swept levels and at -24 dBm. `make plots PLOT_STEPS=twotone` draws it
   from the last signoff run and the logs of `make twotone`.

The model then runs its own two-tone at every swept level and at -24 dBm, and its IIP3 at the fit
level is the figure of the row. The table sets the transistors beside the model at each swept level,
with the tones and IM3 products in dBV of the differential peak and each level's implied IIP3, or
withheld. The transistor two-tone sweep records the sweep from -42 to -24 dBm per tone that
`make twotone` runs, which shows where the IF amplifier begins to clip.

.. include:: twotone_table.rst

The model also carries the IF amplifier's output swing as a hard clip, V_CLIP, set so that the
clip compresses by 1 dB at the output where a block run of hm_tia does. The clip leaves smaller
outputs unchanged, and at the fit level the largest output lies 2.4 dB (slow) to 12.0 dB (fast)
below V_CLIP in the signoff run, so the clip leaves the IIP3 unchanged. At -24 dBm the model's output
reaches the clip at slow, where its IM3 rises by 40 dB from -30 dBm. The second table sets the
model's two-tone at -24 dBm per tone beside the transistor sweep at the same level.

.. include:: twotone_strong_table.rst


Real-number model
-----------------

hm_mixer_rnm (model/hm_mixer_rnm.sv) is timed real-number SystemVerilog that runs in Icarus
Verilog. Its ports are rf (real, the voltage at rf_in), lo_p, lo_n, en and if_diff (real, the
differential IF). At each 5 ps step it computes

::

    i = g_m eta (v + a3 v^3),    v = v(rf)
    i_lo = QUAD_GAIN (sign(lo) i + i_n)
    if_diff = 2 R_F i_lo through one pole at f_pole, clipped at +/- V_CLIP

where the LO sign is averaged over the step, so an edge between steps is not moved to the next one.
i_n is gaussian noise after the quad, scaled so that it stands for EN_RTHZ at rf_in in both
sidebands, drawn from a seeded generator and scaled to the step. Noise added at rf would fold
from every odd LO harmonic. if_diff is held at zero until T_WAKE after en rises.

Every parameter comes from block runs that the model bench makes at its own corner, with all four
blocks extracted. g_m eta is the current into each quad side per volt
at rf_in at 915 MHz, from an AC run with the quad frozen. R_F and f_pole come from the TIA's
transimpedance, R_F at 100 kHz and the pole from the phase at 10 MHz (the response peaks slightly,
so no single pole fits its magnitude). EN_RTHZ comes from the DSB noise-figure estimate of the
noise bench's method, as (F - 1) k 290 K R_s at rf_in. T_WAKE is the end of the last IF period
that is more than 0.5 dB from the powered-up gain, after an enable with the sequencer's 400 ns
precharge. QUAD_GAIN is the running quad's loss in its 100 ps LO edges and on-resistance: a
block run drives the quad, LO running, by a 915 MHz current between q_cs and q_cg into the real
hm_tia and compares the IF with the frozen quad's current at the same drive. QUAD_GAIN_IQ is the
same loss with the four 25 % phases and both amplifiers on, against an ideal three-level wave, the
mean of the two paths (0.94 at tt against QUAD_GAIN's 0.87), and the model uses it on both paths
while en_q is high. A 0.5 us transient of the transistor mixer in I/Q mode gives the
model_agreement_iq row, 0.36 to 0.42 dB over the corners. V_CLIP comes from a
block run that drives hm_tia, with the frozen quad as its source, by a 10 MHz current rising by
20 dB over 30 periods. The bench compares the model's conversion gain at 915 MHz and -40 dBm with
a 1 us transient of the transistor mixer, which gives the model_agreement row. In the signoff run
of 2026-12-24 03:53 UTC the model reads 0.29 to 0.33 dB low, because its single pole, fitted to the phase at 10 MHz, gives a slightly lower
transimpedance at the IF than the amplifier has.

.. include:: model_table.rst

A second command bench, modelnoise, makes the small-signal and noise block runs, then runs the
model with seeded source noise of 4kT R_s at rf_in beside its own noise and reads the IF noise
density from 5 to 15 MHz against the tone of the same run. It prints the model's DSB noise
figure, which rows model_nf_dsb (at most 7 dB) and model_noise_agreement (within 0.5 dB of the
transistor estimate) hold at every corner. With 16384 samples the figure has a standard error of
0.13 dB.

.. include:: model_noise_table.rst


Layout
------

Each leaf is drawn in batch Magic from the kit's device generators by its own script in layout/,
placed and wired at explicit coordinates. hm_core is mirrored about a vertical axis. The CG and CS
halves sit on the axis in the order A B B A, so both centroids fall on it and a linear gradient
moves the two transconductances together, and the CG and CS replicas that set their gates lie at
the two ends of the same group. The load array (dummy, R_Lcg unit, R_Lcs, R_Lcg unit, dummy) lies
above them, the output coupling arrays in a mirrored row above that, and the two quads at the top
as one row of sixteen halves, A E B F C G D H H D G C F B E A, where A to D are the I switches and
E to H the Q switches. I and Q alternate and each half's twin lies mirrored about the axis, so both
quads are common-centroid about the same axis and each q node sees both alike. bb_p, bb_n and the
four LO lines leave at the top towards the I amplifier, and bb_qp and bb_qn east of them towards
the Q amplifier. The C_in array lies at the bottom with its bottom plates on rf_in. A vss ring
surrounds the core, and vss is the only net that taps the substrate. The core measures 457.3 um by
209.3 um.

hm_bleed (96.9 um by 39.6 um) is one row of equal finger and degeneration units with the bleed
replica on its axis. hm_tia (173.3 um by 199.8 um) has its amplifier on its axis, with the input
pair, loads, output devices and CMFB pair interleaved about it and R_F, C_F and the Miller
capacitors mirrored in columns each side, and bb_p and bb_n leave its bottom edge where the quad's
ports lie. hm_bias (78.3 um by 101.1 um) builds its mirrors and its tgt and vcm divider from equal
interleaved units.

.. image:: hm_core_layout.png
   :alt: layout of hm_core

The plot is written by `make layout-png` from build/layout/hm_core.gds.

Macro
~~~~~

layout/hurdle_mixer.tcl places the four leaves from their saved cells and joins them with its own
straight routes, and `make layout` writes build/layout/hurdle_mixer.gds with its LEF abstract. The
macro measures 607 um by 455.6 um. hm_core spans the bottom, and the two amplifiers sit over it
side by side, the I amplifier west and the Q amplifier east, 17 um apart. hm_bleed, turned by 180
degrees, sits west of the I amplifier with its drains facing down at the core, and hm_bias,
mirrored, sits at the top east, its lines to the core coming down east of the Q amplifier. The
control lines run on metal3 tracks above the amplifiers.

Each bb pair leaves the quad towards its own amplifier, its two lines of equal length with their
entries 12 um apart like the amplifier's pins. The four LO lines run straight down the gap between
the amplifiers from their pins at the north edge to the quad, side by side, and within the core
every gate stub runs to the top LO row, so each line meets the same crossings. Pin to gate the
four lines lie within 2.5 fF of each other in the flat extraction. The macro's table under
Electrical characteristics gives each route's extracted capacitance and how far each pair lies
apart.

A vss ring of metal5 over a substrate tap runs round the edge, and a 12 um vdd strap across the top
feeds every block, about 11.5 mA in I/Q mode at tt. Every pin lies on an edge.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Pin
     - Edge
     - Layer
   * - vdd
     - north
     - metal4
   * - vss
     - north
     - metal5, the ring
   * - rf_in
     - south
     - metal3
   * - lo_p, lo_n, lo_qp, lo_qn
     - north
     - metal4
   * - if_p, if_n, if_qp, if_qn
     - north
     - metal4
   * - ibias, en, pre, en_q
     - east
     - metal4

.. image:: hurdle_mixer_layout.png
   :alt: layout of the hurdle_mixer macro

The plot is written by `make layout-png` from build/layout/hurdle_mixer.gds.
