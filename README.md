# hurdle-mixer

hurdle-mixer is an inductorless, noise-cancelling downconversion mixer for a duty-cycled sensor-node
receiver, built as an analog hard macro in SKY130. It takes a single-ended 50 ohm RF input from
400 MHz to 1 GHz and delivers a differential 10 MHz IF into 10 kohm and 2 pF. A common-gate and
common-source balun transconductor with PMOS current bleeding feeds a passive nfet_01v8_lvt quad,
whose currents go into the virtual ground of a two-stage Miller fully differential transimpedance
amplifier. A bias block with power-down and precharge, driven by a small SystemVerilog sequencer,
brings the macro from power-down to full gain in under 1 us. In its I/Q mode a second quad shares
the transconductor and feeds a second amplifier, and a four-phase 25 % LO gives the quadrature
outputs that the receiver needs for image rejection at a 10 MHz IF.

```
                 vdd                    vdd
                  |                      |
                 R_L + bleed            R_L + bleed
                  |                      |
 rf_in --C_in--+--CG (vb_cg)----cg_d--C--+               +---------------+
 50 ohm        |                         +-- quad ------>| hm_tia        |--> if_p
              R_B     +--CS (vb_cs)--cs_d--C--+  (lvt)   | R_F || C_F    |--> if_n
               |      |                   |   bb_p, bb_n | RS-CMFB, pre  |
              vss   C_cs, R_G             |  lo_p lo_n   +---------------+
                                          |
                                          +-- Q quad --->| hm_tia (en_q) |--> if_qp, if_qn
                                             lo_qp lo_qn  bb_qp, bb_qn

 ibias (10 uA) --> hm_bias --> vb_cg, vb_cs, vb_bleed, ib_tia, ib_tia_q, vcm
 clk, en_req, iq_req --> hm_seq --> en (bias_en), en_q, pre, ready
```

The CG device sets the 50 ohm match and the CS device senses the same input node, so the CG
channel noise appears in phase at both drains and cancels differentially while the signal adds.
The drop across each R_L is held by a replica servo in hm_bias, so the drains keep their headroom
over process, supply, temperature and mismatch.

## Key parameters

All four blocks extracted from their layouts, from the signoff run described under Results.
Minimum and maximum are over the slow (ss, 1.7 V, -40 C) and fast (ff, 1.9 V, 85 C) corners and the
typical one (tt, 1.8 V, 27 C).

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V |
| RF input | 400 | | 1000 | MHz |
| IF | | 10 | | MHz |
| conversion gain, 433 to 915 MHz | 28.4 | 30.2 | 31.8 | dB |
| gain flatness, 433 to 915 MHz | | 0.26 | 0.28 | dB |
| S11, 400 MHz to 1 GHz | | -14.7 | -14.1 | dB |
| DSB noise-figure estimate at 915 MHz | 4.8 | 5.5 | 6.2 | dB |
| DSB noise-figure estimate at 433 MHz | 5.1 | 5.9 | 6.5 | dB |
| wake-up from en_req | | 0.95 | 0.95 | us |
| IIP3, model, two tones near 915 MHz | -3.5 | 1.4 | 1.4 | dBm |
| active power, LO running | 11.8 | 13.3 | 14.6 | mW |
| hm_tia supply current | | 3.98 | | mA |
| I/Q mode: conversion gain of each path, 433 and 915 MHz | 26.1 | 27.7 | 29.1 | dB |
| I/Q mode: image rejection at 915 MHz, 5 mismatch samples at tt | 36.4 | | | dB |
| I/Q mode: DSB noise-figure estimate at 915 MHz, each path | 5.0 | 5.8 | 6.5 | dB |
| I/Q mode: active power, both amplifiers on | | 20.4 | | mW |
| power-down current | | | 0.02 | uA |
| bias reference ibias | | 10 | | uA |
| macro area | | 607 x 455.6 | | um |
| hm_core area | | 457 x 209 | | um |
| hm_tia, hm_bias, hm_bleed areas | | 173 x 200, 78 x 101, 97 x 40 | | um |

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| rf_in | input | RF | single-ended, 50 ohm, DC-blocked on chip |
| lo_p, lo_n | input | LO | IF mode: complementary 0 to vdd square waves, 50 % duty cycle; I/Q mode: the 0 and 180 deg phases, 25 % duty cycle |
| lo_qp, lo_qn | input | LO | I/Q mode: the 90 and 270 deg phases, 25 % duty cycle; held at 0 in IF mode |
| if_p, if_n | output | IF | differential IF (I path in I/Q mode) at vcm (about 0.28 vdd), load 10 kohm and 2 pF across the pair |
| if_qp, if_qn | output | IF | Q path's differential IF at vcm, same load; held at vss while en_q is low |
| ibias | input | bias | 10 uA reference current sunk by the macro, not counted in the vdd current; while en is low hm_bias sinks it to vss, so the reference must be switched off with en |
| en | input | vdd | bias_en of hm_seq, low is power-down |
| pre | input | vdd | pre of hm_seq, high holds the TIA inputs at vcm and speeds the bleed servo |
| en_q | input | vdd | en_q of hm_seq, high enables the Q amplifier and its bias line |
| vdd, vss | supply | | 1.7 V to 1.9 V |

hm_seq runs on a 20 MHz clock. It synchronises en_req in two flip-flops, raises bias_en and pre
together, releases pre after 8 clocks (400 ns) and raises ready 8 clocks later, so ready rises at
most 950 ns after en_req. A fall of en_req or rst_n drops all its outputs within three clocks.
iq_req is synchronised in the same way and selects the mode, and en_q is bias_en with the
synchronised mode. A change of mode while bias_en is high, in precharge, in settling or when
ready, is a new wake-up: ready falls, pre rises again so both amplifiers precharge, and ready rises
within 950 ns of the change. A change in settling would otherwise give the Q amplifier less than
its wake time before ready. A change while asleep only sets the mode.

| port | direction | description |
|---|---|---|
| clk | input | 20 MHz clock |
| rst_n | input | asynchronous reset, active low |
| en_req | input | wake-up request, asynchronous |
| iq_req | input | I/Q mode request, asynchronous |
| bias_en | output | en of the macro |
| en_q | output | en_q of the macro |
| pre | output | pre of the macro |
| ready | output | gain is settled |

## Results

Every figure below comes from the `signoff run` on each configuration that `.ci/run` made at
once on a clean clone of commit 48294bd from 08:35 UTC on 2026-12-25: signoff/hurdle_mixer.toml,
hm_core.toml, hm_macro.toml, hm_bleed.toml, hm_tia.toml and hm_bias.toml, each SIGNOFF PASS, with
the four planted faults of the mixer's configuration and the one of hm_core's caught. In the mixer's
configuration all four blocks are simulated from their own flat Magic extractions with
capacitance only and equal fingers joined (see Macro under Layout), and the routes between them
are the capacitors of spice/hurdle_mixer_sim.spice, sized from the macro's extraction. The
headroom bench reads every block's schematic instead, because a C-only extraction leaves the
operating point unchanged and renumbers the devices. The sequencer acts through d_cosim with
Verilator in the wake bench, and around the real-number model in Icarus in the sequencer bench.
The IIP3 row is judged on the model, whose parameters come from block runs of the same corner. Its
cubic term comes from one transistor two-tone run that sweeps -36, -33 and -30 dBm per tone after
a tones-off window, at the level with the lowest implied IIP3 (-30, -30 and -36 dBm at tt, slow
and fast). The noise figure is a `.noise` estimate, double-sideband, with the quad frozen with
lo_p high in IF mode and in one quarter state in I/Q mode (lo_p high for I, lo_qp high for Q), and
is labelled as such. Its 50 ohm source sits at the circuit temperature, and the bench scales the
source's noise to 290 K from the temperature that each run prints. The datasheet, doc/datasheet.rst, holds the same figures in
its generated tables, with schematic runs beside the extracted blocks, the model's parameters and
two-tone response, and the typical curves.

The column "before the I/Q path" gives each row's worst figure in the make test run of 2026-12-24
17:08 UTC, before the Q quad, the second amplifier and the I/Q rows were added, and "new" marks a
row that did not exist then. The IF-mode rows run with the Q path attached and powered down.
That run's noise rows, nf_dsb to tia_noise_share and the model's two, were read with the source
making the noise of 317 K, which put F - 1 and each share of it at 0.915 of its value (design
review N27), so those noise figures lie 0.27 to 0.30 dB below what the same circuit reads now.

| row | limit | tt | worst | where | before the I/Q path | source |
|---|---|---|---|---|---|---|
| function_typical, function (wake.if_gain_db) | >= 14 dB | 30.35 | 28.67 | fast | 28.80 | extracted |
| conv_gain (conv.gain_min_db) | >= 14 dB | 30.08 | 28.40 | fast | 28.59 | extracted |
| gain_flatness (conv.gain_flat_db) | <= 0.5 dB | 0.264 | 0.284 | slow | 0.210 | extracted |
| s11 (s11.s11_max_db) | <= -10 dB | -14.66 | -14.08 | fast | -14.07 | extracted |
| nf_dsb (noise.nf_dsb_915_db), estimate | <= 7 dB | 5.53 | 6.18 | fast | 5.87 | extracted |
| nf_dsb_433 (noise.nf_dsb_433_db), estimate | <= 7 dB | 5.88 | 6.49 | fast | 6.19 | extracted |
| wakeup (wake.wake_us) | <= 1.5 us | 0.950 | 0.950 | every corner | 0.950 | extracted |
| ipd (ipd.ipd_ua) | <= 5 uA |  | 0.020 | fast | 0.020 | extracted |
| power (conv.power_mw) | <= 25 mW | 13.26 |  | tt | 13.58 | extracted |
| conv_gain_mismatch, 5 samples | >= 14 dB |  | 29.68 | tt | 30.12 | extracted |
| nf_dsb_mismatch, 20 samples, estimate | <= 7 dB |  | 5.54 | tt | 5.26 | extracted |
| tia_phase_margin_dm | >= 50 deg | 63.2 | 55.1 | fast | 56.5 | extracted |
| tia_phase_margin_cm | >= 45 deg | 81.2 | 78.8 | fast | 74.1 | extracted |
| bias_servo_cs_phase_margin | >= 45 deg | 79.2 | 70.4 | slow | 70.7 | extracted |
| bias_servo_bleed_phase_margin, lower of pre low and high | >= 45 deg | 64.2 | 60.0 | slow | 61.7 | extracted |
| tia_startup (startup.settle_us) | <= 0.75 us | 0.400 | 0.412 | slow | 0.408 | extracted |
| precharge_vcm (preshare.vcm_shift_mv) | <= 20 mV | 1.32 | 1.32 | tt | 1.23 | extracted |
| iip3 (model.iip3_dbm) | >= -10 dBm | 1.43 | -3.46 | fast | -3.64 | model, parameters from extracted runs |
| model_agreement (model.gain_error_db) | <= 1 dB | 0.39 | 0.42 | fast | 0.38 | model against extracted |
| model_nf_dsb (modelnoise.nf_dsb_db) | <= 7 dB | 5.26 | 5.91 | fast | 5.60 | model, parameters from extracted runs |
| model_noise_agreement (modelnoise.nf_error_db) | <= 0.5 dB | 0.27 | 0.28 | slow | 0.28 | model against extracted |
| sequencer_bench (seq.failures) | 0 | 0 |  | tt | 0 | model with hm_seq RTL |
| sequencer_reset (seq.unknown_outputs) | 0 | 0 |  | tt | 0 | hm_seq RTL in Icarus |
| sequencer_setup_slack (flow.setup_slack_ns) | >= 0 ns |  | 38.16 | ss, -40 C, 1.60 V cells | 38.22 | routed hm_seq |
| sequencer_hold_slack (flow.hold_slack_ns) | >= 0 ns |  | 0.207 | ff, -40 C, 1.95 V cells | 0.204 | routed hm_seq |
| sequencer_route (flow.route_violations) | 0 |  | 0 |  | 0 | routed hm_seq |
| core_s11, hm_core.toml | <= -10 dB | -14.61 | -14.04 | fast | -14.03 | hm_core extracted |
| bleed_match (leaves.bleed_ratio_cs), hm_bleed.toml, project | 0.97 to 1.03 | 1.0012 | 1.0034 | slow | 1.0034 | hm_bleed extracted |
| tia_transimpedance (leaves.zt_dbohm), hm_tia.toml, project | 67.5 to 71.5 dBohm | 69.68 | 70.44 | slow | 70.44 | hm_tia extracted |
| vcm (leaves.vcm_v), hm_bias.toml, project | 0.45 to 0.55 V | 0.502 | 0.528 | fast | 0.528 | hm_bias extracted |
| tia_supply (headroom.tia_supply_ma), project | <= 5.4 mA | 3.98 |  | tt | 4.15 | hm_tia schematic |
| tia_noise_share (noise.f1_tia), project | <= 0.45 | 0.263 | 0.360 | fast | 0.330 | extracted |
| nf_dsb_typical, stretch, estimate | <= 5.5 dB | 5.53 |  | tt | 5.24 | extracted, not met |
| iip3_stretch, stretch | >= -6 dBm | 1.43 | -3.46 | fast | -3.64 | model, met |
| iq_conv_gain (iq.gain_min_db), project | >= 14 dB | 27.65 | 26.13 | fast | new | extracted |
| iq_s11 (s11.s11_iq_max_db), project | <= -10 dB | -14.66 | -14.08 | fast | new | extracted |
| iq_nf_dsb (noise.nf_dsb_iq_915_db), project, estimate, quad frozen in a quarter state | <= 7 dB | 5.84 | 6.54 | fast | new | extracted |
| iq_tia_noise (noise.f1_tia_iq), project | <= 0.9 | 0.527 | 0.720 | fast | new | extracted |
| iq_gain_imbalance (iq.imbalance_915_db), project | <= 0.3 dB | 0.062 | 0.062 | tt | new | extracted |
| iq_gain_imbalance_mismatch, 5 samples, project | <= 0.3 dB |  | 0.259 | tt | new | extracted |
| iq_phase_error (iq.phase_error_915_deg), project | <= 2 deg | 0.180 | 0.180 | tt | new | extracted |
| iq_phase_error_mismatch, 5 samples, project | <= 2 deg |  | 0.382 | tt | new | extracted |
| iq_image_rejection (iq.irr_915_db), project | >= 30 dB | 48.2 | 48.2 | tt | new | extracted |
| iq_image_rejection_mismatch, 5 samples, project | >= 30 dB |  | 36.4 | tt | new | extracted |
| iq_power (iq.power_mw), project | <= 25 mW | 20.42 |  | tt | new | extracted |
| wakeup_iq (wake_iq.wake_iq_us), project | <= 1.5 us | 0.950 |  | tt | new | extracted |
| wakeup_mode_change (wake_iq.wake_mode_change_us), project | <= 1.5 us | 0.902 |  | tt | new | extracted |
| model_agreement_iq (model.gain_error_iq_db), project | <= 1 dB | 0.42 | 0.42 | tt | new | model against extracted |
| conv_gain_macro (conv.gain_min_db), hm_macro.toml | >= 14 dB | 30.08 | 28.38 | fast | 28.60 | macro extracted flat |
| conv_gain_macro_iq (iq.gain_min_db), hm_macro.toml, project | >= 14 dB | 27.68 | 26.12 | fast | new | macro extracted flat |
| iq_gain_imbalance_macro, hm_macro.toml, project | <= 0.3 dB | 0.020 | 0.025 | fast | new | macro extracted flat |
| iq_phase_error_macro, hm_macro.toml, project | <= 2 deg | 0.001 | 0.010 | slow | new | macro extracted flat |
| spread_lo (nodecap.spread_lo_ff), hm_macro.toml, project | <= 40 fF | 2.54 |  | tt | new | macro extracted flat |

The phase margins are Tian return ratios with each loop broken where the stability bench breaks
it: hm_tia's differential and common-mode loops at its outputs if_p and if_n, between the output
devices with their Miller capacitors and all else on those nets, and each servo of hm_bias at its
OTA's output, between the devices that drive vb_cs or vb_bleed and the gates, capacitor and
port that the line feeds.

The project's own rows hold the headroom (schematic, as above) at every corner, in 5 mismatch
samples at tt, and at ss with 85 C and 1.7 V, the crossing where the bleed current peaks. At slow
and fast the schematics' multi-finger instances see a slightly different corner shift from the
extracted fingers (doc/failures.rst, "Kit's corner shift follows the instance's width").

| margin | limit | tt | worst | where |
|---|---|---|---|---|
| CG, V_DS - V_DSsat | >= 0.15 V | 0.347 | 0.217 | ss, 85 C, 1.7 V |
| CS, V_DS - V_DSsat | >= 0.15 V | 0.861 | 0.803 | slow |
| CG-side bleed, V_SD - V_SDsat | >= 0.15 V | 0.608 | 0.337 | ss, 85 C, 1.7 V |
| CS-side bleed, V_SD - V_SDsat | >= 0.15 V | 0.511 | 0.270 | ss, 85 C, 1.7 V |
| bleed servo, lowest of input device, tail and load | >= 0.1 V | 0.201 | 0.128 | slow |

hm_core.toml also judges the layout: zero DRC errors in Magic's full rules and the kit's KLayout
deck, an LVS match, and the wiring and bottom-plate capacitance that nodecap reads from the
extracted netlist. The couplings in parallel with C_in, Ccs and the output coupling arrays load
nothing and are left out.

| node | budget | extracted |
|---|---|---|
| rf_in with cg_s | 700 fF | 381 fF |
| q_cg | 200 fF | 197 fF |
| q_cs | 200 fF | 195 fF |
| lo_p, lo_n | | 51.5 and 51.8 fF |

The mixer draws 13.26 mW at tt with the LO running in IF mode and 20.42 mW in I/Q mode, against
19.19 mW in the signoff run of 2026-12-24 00:08 UTC before the IF amplifier was redesigned. hm_tia
draws 3.98 mA at tt (headroom bench, schematic), 4.15 mA before its bias sink gained the enable
switch in series, against 7.56 mA then, and against 4.47 mA before its tail and output sources
were drawn in wide fingers (doc/failures.rst). Its CMFB is a two-stage amplifier whose second stage
is the output sinks, so the outputs stay within a few mV of vcm without the 0.4 mA load replica of
the amplifier before, and R_F is 1.5 kohm, which with the quieter amplifier takes hm_tia's share of
F - 1 at the fast corner to 0.36, 0.54 of its share with the amplifier before (design review N24).

The power-down current is tens of nA per block, most of it in hm_bias, and is the vdd current
alone: while en is low hm_bias sinks ibias to vss, so a reference left running keeps its 10 uA
flowing through the macro, and the reference must be switched off with en. The ipd bench takes the
largest of three power-down transients, with the LO parked low, parked high and running. With the
LO running, the quad's gate charge pumps current back into vdd and the total reads -0.07 uA, so the
parked states set the figure.

At 915 MHz the estimate's F - 1 at tt is 2.57. The CS channel gives 1.81, R_B 0.14, R_L 0.13, the
bleed sources 0.16, R_G 0.02, the CG residue 0.03, the quad 0.03, R_F 0.10 and the amplifier 0.16.
At the fast corner F - 1 is 3.15 (CS channel 2.14, R_F 0.14, amplifier 0.22), so hm_tia's share
is 0.36 against its budget of 0.45, which leaves room for the I/Q mode, where it counts twice. Ccs
is three MIM units, which cuts the R_G and CS flicker terms that grow towards 433 MHz. The frozen
quad shows the TIA a higher source impedance than the running one, so the amplifier term is
optimistic. With the CS path nulled (the CS gate held at AC ground with R_G still shunted,
nf_dsb_915_nulled_db) the estimate is 11.9 dB at tt. The null also removes about 7 dB of the
signal current, so that figure is the CS path nulled, not the cancellation alone.

Each block's shortest bench was also run at the crossings of the corners by `make crossings`,
recorded in doc/crossings.rst, and the transistor two-tone sweep by `make twotone`, recorded in
doc/twotone.rst. Both records were made before hm_bleed, hm_tia and hm_bias were drawn, with only
hm_core extracted, and neither has been repeated with all four blocks extracted. Every binding row
of the specification is built and met, and so are the project's own rows and the stretch row
iip3_stretch. The stretch row nf_dsb_typical is not met: 5.53 dB at tt against at most 5.5 dB.
signoff prints it as a missed stretch row in a note, and it gates nothing, so signoff/pending,
which every run prints, holds no row: signoff fails a pending row under which nothing fails.

## Layout

Each leaf is drawn by its own script in layout/ in batch Magic, from the kit's device generators
placed and wired at explicit coordinates, and `make layout` writes build/layout/NAME.gds for each.
Every port is labelled on metal in the top cell, as are the inner nets that the benches probe.
hm_tia's bb ports and hm_bleed's drains sit at cell edges that face the core in the macro's
floorplan, and the core's ports that reach other blocks are labelled inside it, where the macro's
routes land on them.

| leaf | size (um) | drawn as |
|---|---|---|
| hm_core | 457.3 x 209.3 | C_in array, transconductor group with its two replicas, loads, output coupling, both quads |
| hm_bleed | 96.9 x 39.6 | one row of finger and resistor units with the replica on the axis |
| hm_tia | 173.3 x 199.8 | amplifier on the axis, resistor and capacitor columns mirrored each side |
| hm_bias | 78.3 x 101.1 | rows of interleaved mirror units, the divider row, the servo capacitor |

hm_core is mirrored about a vertical axis. The C_in array lies at the bottom with its bottom
plates on rf_in. The CG and CS halves sit on the axis in the order A B B A, and the replica
fingers that set their gates lie at the two ends of the same group and tap ring, in the
orientation of the fingers: the CG replica, with its 16 x R_B, left of the outer CG half and the
CS replica right of the other. The load array (dummy, R_Lcg unit, R_Lcs, R_Lcg unit, dummy) lies
above, the two output coupling arrays run in one mirrored row over it, and the two quads
(layout/hm_quad.tcl) sit on the axis at the top as one row of sixteen halves, A E B F C G D H H D
G C F B E A, where A to D are the I switches and E to H the Q switches. I and Q alternate and each
half's twin lies mirrored about the axis, so both quads are common-centroid about the same axis
and q_cg (the outer four halves each side) and q_cs (the middle eight) see both alike. Every gate
stub runs to the top LO row, so the four LO lines meet the same crossings. bb_p, bb_n and the LO
lines leave at the top edge towards the I amplifier, and bb_qp and bb_qn east of them towards the
Q amplifier. A vss ring surrounds the
core, and vss is the only net that taps the substrate.

hm_bleed is one row of 41 slots at a 1.5 um pitch, each a pfet_01v8_lvt finger (w = 10 um,
l = 0.4 um) over its own 0p69 degeneration unit, so the two devices and their degeneration are
built from equal units in the ratio of their currents (13 CG-side and 24 CS-side units). The
bleed replica's finger sits on the axis, the CG-side units sum to zero about it and the CS-side
units lie 1/24 of a slot off it, with dummies at both ends and in the spare slot beside it. A vb_bleed track runs between the
cg_d and cs_d drain rows, and both drains leave at the top edge on metal4.

hm_tia is mirrored about its axis, p side left. The input pair is a two-dimensional cross of
four halves, and the first-stage loads, output devices, output sinks and CMFB pair are each
interleaved A B B A about the axis. XCD lies on the axis at the bottom, between the precharge
switches and input clamps. The resistors stand in two columns each side, and C_F, the Miller
capacitors, C_K, C_S and C_M in one column beyond them, so R_F, C_F and the Miller capacitors of
the two halves mirror each other. bb_p and bb_n leave the bottom edge on metal4 at x = -6 and
+6 um, where the quad's ports lie, and the outputs, bias and controls leave the top edge.

hm_bias places its devices as single-finger units in rows. Each mirror whose ratio sets a current
is built from equal units, interleaved and mirrored about the middle of its row, with dummies at
the ends: the ibias mirror (reference, the two TIA sinks about it and the pbias legs), the pbias mirror (reference, CG,
CS, bleed replica and servo-tail legs), the tbias mirror of the servo tails, and the bleed
replica's sink. Both servos' input pairs and loads are common-centroid (in1 in2 in2 in1). The
divider that sets tgt and vcm is 31 equal 1p41 units, 14 : 8 : 9 from dtop, with the upper and
middle legs split in halves mirrored about the lower leg and a shorted dummy at each end, so a
linear gradient leaves both ratios alone. vb_cg, vb_cs and csr leave the east edge, which the
macro mirrors to face hm_tia, beside the strip that takes them down to the core.

| replica | copies | placed | distance |
|---|---|---|---|
| bleed replica finger (hm_bleed) | the CG-side and CS-side bleed units | on hm_bleed's axis, in the same row and orientation | 1.5 um to the nearest unit, 0 and 0.06 um to the two centroids |
| CG replica finger and 16 x R_B (hm_core) | the CG fingers | left end of the transconductor group, inside its tap ring | 2.8 um to the nearest CG finger, 16.5 um to the CG centroid |
| CS replica finger (hm_core) | the CS fingers | right end of the transconductor group, inside its tap ring | 9.4 um to the nearest CS finger, 16.5 um to the CS centroid |

![hm_core layout](doc/hm_core_layout.png)

The plot is written by `make layout-png` from build/layout/hm_core.gds.

### Macro

layout/hurdle_mixer.tcl places the four leaves from their saved cells and wires them with its own
straight routes, and `make layout` writes build/layout/hurdle_mixer.gds and its LEF abstract
(Magic's `lef write -hide`). The macro is 607 x 455.6 um (0.277 mm2). The core spans the bottom
with its axis at x = 297 um, and the two amplifiers sit over it side by side, the I amplifier west
(x 115.3 to 288.5 um) and the Q amplifier east (x 305.5 to 478.8 um), 17 um apart. Each bb pair
leaves the quad towards its own amplifier, its two lines of equal length with their entries 12 um
apart like the amplifier's pins. The four LO lines run straight down the gap between the
amplifiers from their pins to the quad, side by side. hm_bleed, turned by 180 degrees, sits west of
the I amplifier with its drains facing down, and hm_bias, mirrored, sits at the top east, its
lines to the core coming down east of the Q amplifier. The control lines run on metal3 tracks
above the amplifiers. A metal5 vss ring over a substrate tap runs round the edge, and a 12 um vdd
strap across the top feeds every block (about 11.5 mA in I/Q mode at tt).

| pin | edge | layer | position (um) |
|---|---|---|---|
| vdd | north | metal4 | x 271 to 283 |
| vss | north | metal5, the ring | x 311 to 323 |
| rf_in | south | metal3 | x 295 to 299 |
| lo_p, lo_n, lo_qp, lo_qn | north | metal4 | x 292.5, 295.5, 298.5, 301.5 |
| if_p, if_n | north | metal4 | x 158.9, 244.9 |
| if_qp, if_qn | north | metal4 | x 349.1, 435.1 |
| ibias, en, pre, en_q | east | metal4 | y 409.95, 406.95, 350.53, 412.95 |

signoff/hm_macro.toml judges the macro's DRC (Magic's full rules and the kit's KLayout deck), LVS
against spice/hurdle_mixer.spice and the leaf netlists, flat extraction and the LEF, and reads
the routes' wiring from the flat netlist with nodecap. Each route is its flat net less the same
net in the own extraction of the leaves that it joins, and the input node is read whole, as
hm_core.toml reads it, with the rf_in route in it.

| node | budget | extracted |
|---|---|---|
| bb_p, bb_n, quad to the I amplifier | 300 fF each, matched within 10 % | 12.32 and 11.55 fF, 6.5 % apart |
| bb_qp, bb_qn, quad to the Q amplifier | 300 fF each, matched within 10 % | 11.56 and 12.39 fF, 6.9 % apart |
| lo_p, lo_n, pin to quad | 300 fF each, matched within 10 % | 25.43 and 27.39 fF, 7.4 % apart |
| lo_qp, lo_qn, pin to quad | 300 fF each | 27.39 and 25.43 fF |
| the four LO lines, pin to gate | within 40 fF of each other | 76.64 to 79.17 fF, 2.54 fF apart |
| if_p, if_n, I amplifier to pin | 200 fF each | 4.90 and 4.54 fF |
| if_qp, if_qn, Q amplifier to pin | 200 fF each | 4.91 and 5.28 fF |
| rf_in, pin to core | within the core's input node | 4.2 fF |
| rf_in with cg_s, route included | 700 fF | 385 fF |

The four LO lines are matched because each drives about 0.3 pF of gate through 50 ohm, so 0.12 pF
between two of them would skew them by 6 ps, 2 deg at 905 MHz.

![hurdle_mixer layout](doc/hurdle_mixer_layout.png)

The plot is written by `make layout-png` from build/layout/hurdle_mixer.gds.

Every bench simulates netlists that `make layout` extracts itself. layout/extract.tcl extracts
each leaf and the macro flat in Magic, with wiring capacitance and no resistance, and
scripts/fingers.tcl joins the equal fingers of each device into one instance with m and mult,
which ngspice simulates exactly as that many fingers in a tenth of the time. Each configuration
names that netlist as the cell's extracted view, and signoff matches it against the schematic.
The mixer's configuration lists the leaves, so the routes between them reach its benches as the
capacitors to vss of spice/hurdle_mixer_sim.spice, each sized from the macro's flat extraction,
while spice/hurdle_mixer.spice, with no ideal element, is the macro's LVS schematic. The macro's
own conversion-gain rows simulate the whole macro extracted flat (benches/macro.sp and, in I/Q
mode, benches/macro_iq.sp) and read 30.08, 31.52 and 28.38 dB in IF mode and 27.68, 29.06 and
26.12 dB in I/Q mode at tt, slow and fast in the signoff run named under Results.

## Use

The project needs these tools on PATH, as this machine has them:

| tool | use |
|---|---|
| signoff | the project's sign-off: `signoff run` judges every row at every corner. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE | benches, d_cosim and `ngspice vlnggen` |
| Verilator | the d_cosim library of hm_seq |
| Icarus Verilog | the real-number model, the sequencer's testbench and its reset test |
| OpenROAD-flow-scripts in $FLOW_HOME, with OpenROAD and Yosys | the flow of hm_seq on sky130hd |
| tclsh 8.6 with tcllib | command benches, measurement scripts and unit tests |
| Magic, netgen, KLayout | the layout of the four leaves and the macro, their DRC, LVS and extraction |
| $PYTHON_EXE with the klayout module | the layout plot |
| gnuplot (Debian's gnuplot-nox, installed by `make plots`) | the datasheet's curves |
| SKY130 PDK | sky130A under $PDK_ROOT |

| command | what it does |
|---|---|
| `make` | builds build/hm_seq_cosim.so from rtl/ with `ngspice vlnggen`, and the layout |
| `make layout` | draws the four leaves and the macro in batch Magic into build/layout/NAME.gds, and the macro's LEF |
| `make layout-png` | renders doc/hm_core_layout.png from the layout |
| `make sim` | runs conv and wake at the typical corner and prints their figures |
| `make unit` | runs the unit tests of the command benches and measurement scripts |
| `make crossings` | runs each block's shortest bench at the crossings of the corners and writes doc/crossings.rst, outside CI |
| `make twotone` | runs the transistor two-tone sweep from -42 to -24 dBm per tone at three corners and writes doc/twotone.rst, outside CI |
| `make flow` | runs the OpenROAD flow of hm_seq in build/flow and prints its slack and routing violations |
| `make plots` | draws the two-tone plot from the last signoff run, then runs conv, s11, noise and wake at three corners and draws the other PNGs in doc/ |
| `make plots PLOT_STEPS=twotone` | draws only the two-tone plot, doc/twotone.png, from the last signoff run and the logs of `make twotone` |
| `make plots PLOT_STEPS=iq` | draws both IF outputs of the I/Q bench at tt, doc/iq.png, from the last signoff run of the mixer |
| `make plots PLOT_STEPS=noise` | draws the contributions to F - 1 at three corners, doc/noise.png, from the last signoff run of the mixer |
| `make datasheet` | writes the datasheet's generated tables from the last signoff run and schematic runs of conv, s11 and noise |
| `make test` | the unit tests, then `signoff run` on every configuration in signoff/, all at once, each log printed in turn |

`.ci/run` installs the Debian packages that it uses and calls `make test`, which runs every
configuration at once and prints each log in turn. The last run of `.ci/run` on a clean clone, of
commit 822c975 from 09:23 UTC on 2026-12-25, ended SIGNOFF PASS on every configuration, layout,
unit tests and the five planted faults included, and took 30.2 minutes of wall time (1810 s) on 8
cores: 10 s over the 30 minutes that CI is allowed with the I/Q rows, so that budget is not met.
The run of commit 48294bd from 08:35 UTC, with the same benches and the figures quoted here, took
24.8 minutes (1490 s), and the one at 23:26 UTC on 2026-12-24 29.8 minutes (1785 s), so the wall
time moves by minutes with the machine's load: a corner of the model bench took 1041 to 1113 s of
CPU in the last run against 890 to 982 s at 08:35. The run before the I/Q path took 17.5 minutes
(1052 s), and the first with it 36.6 minutes, when the I/Q wake-up rows came last among the
mixer's rows, so that their runs started about 1040 s in. They now come first among the project's
rows. In the run of 08:35 the mixer's configuration took 1128 s for its rows and 243 s for its
faults (1361 s and 281 s in the last run), while the other five configurations ran beside it for
about its first seven minutes. Most of the model bench's time is the transistor two-tone at a
reltol of 1e-5; in the run of 08:35 the I/Q wake deck took 626 s of analysis at tt, and the
sequencer bench 240 s. With all benches running at once each takes longer than alone (conv at tt
189 s of analysis against 112 s alone). The benches simulate each leaf's own extraction with its
equal fingers joined.

## Files

| path | contents |
|---|---|
| spice/ | hm_core, hm_bleed, hm_tia and hm_bias, each written to match its layout, the top level hurdle_mixer (the macro's LVS schematic) and hurdle_mixer_sim, the same top level with the routes' capacitances for simulation |
| layout/ | the Magic Tcl layout of each leaf and of the macro, hm_core's quad, the shared drawing procedures, the flat extraction and the plot script |
| rtl/ | hm_seq and its d_cosim wrapper |
| model/ | hm_mixer_rnm, the timed real-number model, and its tone testbench |
| tb/ | the self-checking testbench of hm_seq around the model, and the reset test |
| flow/ | the OpenROAD flow configuration, constraints and timing script of hm_seq |
| benches/ | ngspice decks: conv, iq, s11, wake, wake_iq, ipd, startup, preshare, leaves, macro, macro_iq; command benches: noise, headroom, stability, nodecap, model, modelnoise, seq, flow, twotone |
| scripts/ | the measurement, netlist and TOML libraries, the joining of extracted fingers, the post-processing of the decks, and the crossings, two-tone sweep, plot and datasheet generators |
| tests/ | tcltest unit tests, inputs in tests/cases/, the planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations of the mixer and of each leaf, and the pending list |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| twotone/ | the configuration of the two-tone sweep, which CI does not run |
| doc/ | the datasheet with its plots and generated tables, design review table, design failures, the crossing and two-tone records, and the layout plot |
