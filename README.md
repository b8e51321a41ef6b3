# hurdle-mixer

hurdle-mixer is an inductorless, noise-cancelling downconversion mixer for a duty-cycled sensor-node
receiver, built as an analog hard macro in SKY130. It takes a single-ended 50 ohm RF input from
400 MHz to 1 GHz and delivers a differential 10 MHz IF into 10 kohm and 2 pF. A common-gate and
common-source balun transconductor with PMOS current bleeding feeds a passive nfet_01v8_lvt quad,
whose currents go into the virtual ground of a two-stage Miller fully differential transimpedance
amplifier. A bias block with power-down and precharge, driven by a small SystemVerilog sequencer,
brings the macro from power-down to full gain in under 1 us.

```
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
```

The CG device sets the 50 ohm match and the CS device senses the same input node, so the CG
channel noise appears in phase at both drains and cancels differentially while the signal adds.
The drop across each R_L is held by a replica servo in hm_bias, so the drains keep their headroom
over process, supply, temperature and mismatch.

## Key parameters

hm_core (transconductor, loads, coupling capacitors and quad) extracted from its layout, the other
three blocks as schematics with estimated wire loads, from the signoff run described under Results.
Minimum and maximum are over the slow (ss, 1.7 V, -40 C) and fast (ff, 1.9 V, 85 C) corners and the
typical one (tt, 1.8 V, 27 C).

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V |
| RF input | 400 | | 1000 | MHz |
| IF | | 10 | | MHz |
| conversion gain, 433 to 915 MHz | 28.8 | 30.5 | 32.1 | dB |
| gain flatness, 433 to 915 MHz | | 0.11 | 0.11 | dB |
| S11, 400 MHz to 1 GHz | | -14.6 | -14.1 | dB |
| DSB noise-figure estimate at 915 MHz | 4.5 | 5.2 | 5.9 | dB |
| DSB noise-figure estimate at 433 MHz | 4.9 | 5.6 | 6.2 | dB |
| wake-up from en_req | | 0.95 | 0.95 | us |
| IIP3, model, two tones near 915 MHz | -4.4 | -0.4 | -0.4 | dBm |
| active power, LO running | 12.8 | 14.1 | 15.4 | mW |
| hm_tia supply current | | 4.47 | | mA |
| power-down current | | | 0.02 | uA |
| bias reference ibias | | 10 | | uA |
| hm_core area | | 457 x 204 | | um |

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| rf_in | input | RF | single-ended, 50 ohm, DC-blocked on chip |
| lo_p, lo_n | input | LO | complementary 0 to vdd square waves, 50 % duty cycle |
| if_p, if_n | output | IF | differential IF at vcm (about 0.28 vdd), load 10 kohm and 2 pF across the pair |
| ibias | input | bias | 10 uA reference current sunk by the macro, not counted in the vdd current |
| en | input | vdd | bias_en of hm_seq, low is power-down |
| pre | input | vdd | pre of hm_seq, high holds the TIA inputs at vcm and speeds the bleed servo |
| vdd, vss | supply | | 1.7 V to 1.9 V |

hm_seq runs on a 20 MHz clock. It synchronises en_req in two flip-flops, raises bias_en and pre
together, releases pre after 8 clocks (400 ns) and raises ready 8 clocks later, so ready rises at
most 950 ns after en_req. A fall of en_req or rst_n drops all three outputs within three clocks.

| port | direction | description |
|---|---|---|
| clk | input | 20 MHz clock |
| rst_n | input | asynchronous reset, active low |
| en_req | input | wake-up request, asynchronous |
| bias_en | output | en of the macro |
| pre | output | pre of the macro |
| ready | output | gain is settled |

## Results

Every figure below comes from `signoff run signoff/hm_core.toml` (SIGNOFF PASS, ended 2026-12-24
03:35 UTC) and `signoff run signoff/hurdle_mixer.toml` (SIGNOFF PASS, ended 2026-12-24 03:53 UTC),
the two runs that `make test` makes, with every planted fault caught. The clean-clone CI run named
below gave the same verdicts. In the mixer's configuration hm_core is extracted from
build/layout/hm_core.gds with capacitance only, and hm_bleed, hm_tia and hm_bias are schematics with
estimated wire loads. The headroom bench reads hm_core's schematic instead, because a C-only
extraction leaves the operating point unchanged and renumbers the devices. The sequencer acts
through d_cosim with Verilator in the wake bench, and around the real-number model in Icarus in
the sequencer bench. The IIP3 row is judged on the model, whose parameters come from block runs of
the same corner. Its cubic term comes from one transistor two-tone run that sweeps -36, -33 and
-30 dBm per tone after a tones-off window, at the level with the lowest implied IIP3 (-30, -30 and
-36 dBm at tt, slow and fast). The noise figure is a `.noise` estimate,
double-sideband, with the quad frozen with lo_p high, and is labelled as such. The datasheet,
doc/datasheet.rst, holds the same figures in its generated tables, with schematic runs beside the
extracted core, the model's parameters and two-tone response, and the typical curves.

| row | limit | tt | worst | where | hm_core |
|---|---|---|---|---|---|
| function_typical, function (wake.if_gain_db) | >= 14 dB | 30.64 | 28.88 | fast | extracted |
| conv_gain (conv.gain_min_db) | >= 14 dB | 30.53 | 28.77 | fast | extracted |
| gain_flatness (conv.gain_flat_db) | <= 0.5 dB | 0.108 | 0.108 | tt | extracted |
| s11 (s11.s11_max_db) | <= -10 dB | -14.61 | -14.05 | fast | extracted |
| nf_dsb (noise.nf_dsb_915_db), estimate | <= 7 dB | 5.24 | 5.87 | fast | extracted |
| nf_dsb_433 (noise.nf_dsb_433_db), estimate | <= 7 dB | 5.63 | 6.21 | fast | extracted |
| wakeup (wake.wake_us) | <= 1.5 us | 0.950 | 0.950 | every corner | extracted |
| ipd (ipd.ipd_ua) | <= 5 uA | | 0.019 | fast | extracted |
| power (conv.power_mw) | <= 25 mW | 14.14 | | tt | extracted |
| conv_gain_mismatch, 5 samples | >= 14 dB | | 29.97 | tt | extracted |
| nf_dsb_mismatch, 20 samples, estimate | <= 7 dB | | 5.26 | tt | extracted |
| tia_phase_margin_dm | >= 50 deg | 68.7 | 59.3 | fast | extracted |
| tia_phase_margin_cm | >= 45 deg | 67.6 | 67.6 | tt | extracted |
| bias_servo_cs_phase_margin | >= 45 deg | 86.4 | 77.7 | slow | extracted |
| bias_servo_bleed_phase_margin, lower of pre low and high | >= 45 deg | 74.2 | 70.4 | slow | extracted |
| tia_startup (startup.settle_us) | <= 0.75 us | 0.375 | 0.381 | slow | extracted |
| precharge_vcm (preshare.vcm_shift_mv) | <= 20 mV | 0.22 | 0.22 | tt | extracted |
| iip3 (model.iip3_dbm) | >= -10 dBm | -0.44 | -4.36 | fast | model, parameters from extracted runs |
| model_agreement (model.gain_error_db) | <= 1 dB | 0.31 | 0.33 | fast | model against extracted |
| model_nf_dsb (modelnoise.nf_dsb_db) | <= 7 dB | 4.97 | 5.60 | fast | model, parameters from extracted runs |
| model_noise_agreement (modelnoise.nf_error_db) | <= 0.5 dB | 0.27 | 0.28 | slow | model against extracted |
| sequencer_bench (seq.failures) | 0 | 0 | | tt | model with hm_seq RTL |
| sequencer_reset (seq.unknown_outputs) | 0 | 0 | | tt | hm_seq RTL in Icarus |
| sequencer_setup_slack (flow.setup_slack_ns) | >= 0 ns | | 38.22 | ss, -40 C, 1.60 V cells | routed hm_seq |
| sequencer_hold_slack (flow.hold_slack_ns) | >= 0 ns | | 0.204 | ff, -40 C, 1.95 V cells | routed hm_seq |
| sequencer_route (flow.route_violations) | 0 | | 0 | | routed hm_seq |
| core_s11, hm_core.toml | <= -10 dB | -14.61 | -14.05 | fast | extracted |
| tia_supply (headroom.tia_supply_ma), project | <= 5.4 mA | 4.47 | | tt | hm_tia schematic |
| tia_noise_share (noise.f1_tia), project | <= 0.45 | 0.252 | 0.341 | fast | extracted |
| nf_dsb_typical, stretch, estimate | <= 5.5 dB | 5.24 | | tt | extracted, met |
| iip3_stretch, stretch | >= -6 dBm | -0.44 | -4.36 | fast | model, met |

The project's own rows hold the headroom (schematic, as above) at every corner, in 5 mismatch
samples at tt, and at ss with 85 C and 1.7 V, the crossing where the bleed current peaks.

| margin | limit | tt | worst | where |
|---|---|---|---|---|
| CG, V_DS - V_DSsat | >= 0.15 V | 0.351 | 0.216 | ss, 85 C, 1.7 V |
| CS, V_DS - V_DSsat | >= 0.15 V | 0.865 | 0.804 | slow |
| CG-side bleed, V_SD - V_SDsat | >= 0.15 V | 0.601 | 0.334 | ss, 85 C, 1.7 V |
| CS-side bleed, V_SD - V_SDsat | >= 0.15 V | 0.505 | 0.266 | ss, 85 C, 1.7 V |
| bleed servo, lowest of input device, tail and load | >= 0.1 V | 0.201 | 0.126 | slow |

hm_core.toml also judges the layout: zero DRC errors in Magic's full rules and the kit's KLayout
deck, an LVS match, and the wiring and bottom-plate capacitance that nodecap reads from the
extracted netlist. The couplings in parallel with C_in, Ccs and the output coupling arrays load
nothing and are left out.

| node | budget | extracted |
|---|---|---|
| rf_in with cg_s | 700 fF | 381 fF |
| q_cg | 200 fF | 160 fF |
| q_cs | 200 fF | 159 fF |
| lo_p, lo_n | | 37 fF each |

The mixer draws 14.14 mW at tt with the LO running, against 19.19 mW in the signoff run of
2026-12-24 00:08 UTC before the IF amplifier was redesigned. hm_tia draws 4.47 mA at tt, against
7.56 mA then: 1.89 mA in the input pair's tail, 1.25 mA in each output source and 53 uA in the CMFB
amplifier. Its CMFB is a two-stage amplifier whose second stage is the output sinks, so the outputs
stay within 1.2 mV of vcm without the 0.4 mA load replica of the amplifier before (operating points
of the noise bench at the three corners and five crossings, `signoff sim` on this design), and R_F
is 1.5 kohm, which with the quieter amplifier takes hm_tia's share of F - 1 at the fast corner
from 0.61 to 0.34 (design review N24).

The power-down current is tens of nA per block, most of it in hm_bias. The ipd bench takes the
largest of three power-down transients, with the LO parked low, parked high and running. With the
LO running, the quad's gate charge pumps current back into vdd and the total reads -0.07 uA, so the
parked states set the figure.

At 915 MHz the estimate's F - 1 at tt is 2.34. The CS channel gives 1.66, R_B 0.13, R_L 0.11, the
bleed sources 0.14, R_G 0.02, the CG residue 0.02, the quad 0.01, R_F 0.09 and the amplifier 0.16.
At the fast corner F - 1 is 2.86 (CS channel 1.95, R_F 0.13, amplifier 0.21), so hm_tia's share
is 0.34 against its budget of 0.45, which leaves room for the I/Q mode, where it counts twice. Ccs
is three MIM units, which cuts the R_G and CS flicker terms that grow towards 433 MHz. The frozen
quad shows the TIA a higher source impedance than the running one, so the amplifier term is
optimistic. With the CS path nulled (the CS gate held at AC ground with R_G still shunted,
nf_dsb_915_nulled_db) the estimate is 11.6 dB at tt. The null also removes about 7 dB of the
signal current, so that figure is the CS path nulled, not the cancellation alone.

Each block's shortest bench was also run at the crossings of the corners by `make crossings`,
recorded in doc/crossings.rst, and the transistor two-tone sweep by `make twotone`, recorded in
doc/twotone.rst. Every row of the specification is built and met, and so are both stretch rows
and the project's own. signoff/pending, which every run prints, holds one row whose reason starts
with 'tool:': signoff's value table (spec/values.csv) labels every row of the mixer's configuration
"schematic", while the run's netlists folder holds hm_core extracted from its layout. The
datasheet takes each row's source from the netlists folder instead.

## Layout

hm_core is drawn by layout/hm_core.tcl in batch Magic from the kit's device generators, placed and
wired by explicit coordinates and mirrored about a vertical axis. The C_in array lies at the bottom
with its bottom plates on rf_in. The CG and CS halves sit on the axis in the order A B B A, under
the load array (dummy, R_Lcg unit, R_Lcs, R_Lcg unit, dummy). The two output coupling arrays run in
one mirrored row above, and the quad (layout/hm_quad.tcl) sits on the axis at the top, its eight
halves in the order A B C D D C B A, with bb_p, bb_n, lo_p and lo_n leaving at the top edge towards
hm_tia. A vss ring surrounds the core, and vss is the only net that taps the substrate. Every port
is labelled on metal in the top cell, as are cg_s, cs_g, q_cg and q_cs, which the benches probe.
Some ports (vb_cs, vb_cg, vdd, vss, cg_d and cs_d) are labelled inside the core, not at its edge.

![hm_core layout](doc/hm_core_layout.png)

The plot is written by `make layout-png` from build/layout/hm_core.gds.

## Use

The project needs these tools on PATH, as this machine has them:

| tool | use |
|---|---|
| signoff | the project's sign-off: `signoff run` judges every row at every corner. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE | benches, d_cosim and `ngspice vlnggen` |
| Verilator | the d_cosim library of hm_seq |
| Icarus Verilog | the real-number model, the sequencer's testbench and its reset test |
| OpenROAD-flow-scripts in $FLOW_HOME, with OpenROAD and Yosys | the flow of hm_seq on sky130hd |
| tclsh 8.6 with tcllib | measurement scripts, the Tian probe and the unit tests |
| Magic, netgen, KLayout | the layout of hm_core, its DRC, LVS and extraction |
| $PYTHON_EXE with the klayout module | the layout plot |
| gnuplot (Debian's gnuplot-nox, installed by `make plots`) | the datasheet's curves |
| SKY130 PDK | sky130A under $PDK_ROOT |

| command | what it does |
|---|---|
| `make` | builds build/hm_seq_cosim.so from rtl/ with `ngspice vlnggen`, and the layout |
| `make layout` | draws hm_core in batch Magic into build/layout/hm_core.gds |
| `make layout-png` | renders doc/hm_core_layout.png from the layout |
| `make sim` | runs conv and wake at the typical corner and prints their figures |
| `make unit` | runs the unit tests of the measurement scripts |
| `make crossings` | runs each block's shortest bench at the crossings of the corners and writes doc/crossings.rst, outside CI |
| `make twotone` | runs the transistor two-tone sweep from -42 to -24 dBm per tone at three corners and writes doc/twotone.rst, outside CI |
| `make flow` | runs the OpenROAD flow of hm_seq in build/flow and prints its slack and routing violations |
| `make plots` | draws the two-tone plot from the last signoff run, then runs conv, s11, noise and wake at three corners and draws the other PNGs in doc/ |
| `make plots PLOT_STEPS=twotone` | draws only the two-tone plot, doc/twotone.png, from the last signoff run and the logs of `make twotone` |
| `make datasheet` | writes the datasheet's generated tables from the last signoff run and schematic runs of conv, s11 and noise |
| `make test` | the unit tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Debian packages that it uses and calls `make test`. On 8 cores the last run of
`.ci/run` on a clean clone, on 2026-12-24, took 14.7 minutes of wall time (881 s), layout, unit tests
and the four planted faults of the mixer's configuration included. The model bench is the longest.
In the signoff run named under Results, which shared the cores with the two-tone sweep of
`make twotone`, a corner of the model bench took 644 to 688 s of CPU, 446 to 475 s of it the
transistor two-tone, a corner of wake 311 to 330 s of analysis, the three transients of conv 134 to
165 s together and the sequencer bench 239 s of CPU at tt. The flow takes about a minute and the
other benches under half a minute each.

## Files

| path | contents |
|---|---|
| spice/ | hm_core (written to match its layout), hm_bleed, hm_tia, hm_bias and the top level hurdle_mixer |
| layout/ | the Magic Tcl layout of hm_core and its quad, and the plot script |
| rtl/ | hm_seq and its d_cosim wrapper |
| model/ | hm_mixer_rnm, the timed real-number model, and its tone testbench |
| tb/ | the self-checking testbench of hm_seq around the model, and the reset test |
| flow/ | the OpenROAD flow configuration, constraints and timing script of hm_seq |
| benches/ | ngspice decks: conv, s11, wake, ipd, startup, preshare |
| scripts/ | Tcl measurements run after the decks, the command benches noise, headroom, stability (Tian probe), nodecap, model, modelnoise, seq and flow, and the plot and datasheet generators |
| tests/ | tcltest unit tests, inputs in tests/cases/, the planted faults in tests/faults/ |
| signoff/ | the locked limits, the two configurations and the pending list |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| twotone/ | the configuration of the two-tone sweep, which CI does not run |
| doc/ | the datasheet with its plots and generated tables, design review table, design failures, the crossing and two-tone records, and the layout plot |
