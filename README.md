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

Schematic transistors with estimated wire loads, from the signoff run described under Results.
Minimum and maximum are over the slow (ss, 1.7 V, -40 C) and fast (ff, 1.9 V, 85 C) corners and
the typical one (tt, 1.8 V, 27 C).

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V |
| RF input | 400 | | 1000 | MHz |
| IF | | 10 | | MHz |
| conversion gain, 433 to 915 MHz | 24.7 | 26.5 | 28.2 | dB |
| gain flatness, 433 to 915 MHz | | 0.05 | 0.06 | dB |
| S11, 400 MHz to 1 GHz | | -14.5 | -13.9 | dB |
| DSB noise-figure estimate at 915 MHz | 5.0 | 5.8 | 6.5 | dB |
| wake-up from en_req | | 0.95 | 0.95 | us |
| active power, LO running | 16.5 | 18.1 | 19.6 | mW |
| power-down current | | | 0.02 | uA |
| bias reference ibias | | 10 | | uA |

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

Every figure below comes from `signoff run signoff/hurdle_mixer.toml` on 2026-12-23, on the
schematic netlists of the four blocks with estimated wire loads (no layout is drawn yet). The
sequencer acts through d_cosim with Verilator in the wake bench. The noise figure is a `.noise`
estimate, double-sideband, with the quad frozen with lo_p high, and is labelled as such.

| row | limit | tt | worst | where | source |
|---|---|---|---|---|---|
| function_typical, function (wake.if_gain_db) | >= 14 dB | 26.58 | 24.76 | fast | schematic |
| conv_gain (conv.gain_min_db) | >= 14 dB | 26.54 | 24.73 | fast | schematic |
| gain_flatness (conv.gain_flat_db) | <= 0.5 dB | 0.055 | 0.061 | slow | schematic |
| s11 (s11.s11_max_db) | <= -10 dB | -14.49 | -13.92 | fast | schematic |
| nf_dsb (noise.nf_dsb_915_db), estimate | <= 7 dB | 5.77 | 6.49 | fast | schematic |
| wakeup (wake.wake_us) | <= 1.5 us | 0.950 | 0.950 | every corner | schematic |
| ipd (ipd.ipd_ua) | <= 5 uA | | 0.0002 | fast | schematic |
| power (conv.power_mw) | <= 25 mW | 18.06 | | tt | schematic |
| conv_gain_mismatch, 5 samples | >= 14 dB | | 26.35 | tt | schematic |
| nf_dsb_mismatch, 20 samples, estimate | <= 7 dB | | 5.81 | tt | schematic |
| tia_phase_margin_dm | >= 50 deg | 59.8 | 55.9 | fast | schematic |
| tia_phase_margin_cm | >= 45 deg | 58.1 | 58.1 | tt | schematic |
| tia_startup (startup.settle_us) | <= 0.75 us | 0.403 | 0.405 | slow | schematic |
| nf_dsb_typical, stretch, estimate | <= 5.5 dB | 5.77 | | tt | schematic, missed |
| iip3, iip3_stretch, model_agreement | | | | | model not built |
| sequencer rows | | | | | not built |

The project also holds the V_DS - V_DSsat margins of the CG and CS devices and V_SD - V_SDsat of
both bleed devices at 0.15 V or more at every corner and in the mismatch samples. The lowest is
0.28 V (CS-side bleed, slow corner).

The power-down current is tens of nA per block. With the LO running, the quad's gate charge pumps a
similar current back into vdd, so the total reads close to zero. Each block's share is printed by
the ipd bench.

At 915 MHz the estimate's F - 1 at tt is 2.78. The CS channel gives 1.81, R_B 0.13, R_L 0.13, the
bleed sources 0.14, R_G 0.06, the CG residue 0.02, the quad 0.02, R_F 0.14 and the amplifier 0.32.
The frozen quad shows the TIA a higher source impedance than the running one, so the amplifier
term is optimistic. The estimate with the CS gate coupling nulled (nf_dsb_915_nulled_db, 14.1 dB
at tt) is dominated by R_G, whose noise reaches the CS gate unattenuated once the coupling is
gone, so it overstates what the cancellation removes.

Rows and parts that are not built or not met stand in `signoff/pending`, which every run prints.

## Use

The project needs these tools on PATH, as this machine has them:

| tool | use |
|---|---|
| signoff | the project's sign-off: `signoff run` judges every row at every corner. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE | benches, d_cosim and `ngspice vlnggen` |
| Verilator | the d_cosim library of hm_seq |
| tclsh 8.6 with tcllib | measurement scripts, the Tian probe and the unit tests |
| SKY130 PDK | sky130A under $PDK_ROOT |

| command | what it does |
|---|---|
| `make` | builds build/hm_seq_cosim.so from rtl/ with `ngspice vlnggen` |
| `make sim` | runs conv and wake at the typical corner and prints their figures |
| `make unit` | runs the unit tests of the measurement scripts |
| `make test` | the unit tests, then `signoff run signoff/hurdle_mixer.toml` |

`.ci/run` installs the Debian packages that it uses and calls `make test`. A whole signoff run takes
about 2 minutes on 8 cores (16 CPU minutes).

## Files

| path | contents |
|---|---|
| spice/ | hm_core, hm_bleed, hm_tia, hm_bias and the top level hurdle_mixer |
| rtl/ | hm_seq and its d_cosim wrapper |
| benches/ | ngspice decks: conv, s11, noise, wake, ipd, startup |
| scripts/ | Tcl measurements run after the decks, and the Tian probe of the stability bench |
| tests/ | tcltest unit tests, inputs in tests/cases/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review table and design failures |
