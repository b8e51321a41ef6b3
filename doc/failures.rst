Design failures
===============

Each entry is a failure met while the design was brought up, with its cause and the fix that the
design or its benches now carry.

LNTA and bias
-------------

CG drain did not follow the CS drain across corners
   The CG drain moved from 0.74 V to 1.23 V over the corners. The CS current came from a diode
   replica at V_DS = V_GS while the main device sat about 0.3 V higher, so drain-induced barrier
   lowering at L = 0.15 um moved I_CS by -9 % to +14 %, and the shared vb_bleed passed the error to
   the CG drain. Fix: the CS replica finger is servoed to the drain target, so I_CS is a true copy.

hm_bias drew 1.4 uA in power-down at the fast corner
   The pfet that switches the top of the vcm and target divider leaked when off at ff and 85 C
   (w = 40 um, l = 0.15 um). Fix: w = 20 um, l = 0.5 um, which leaks under 1 pA.

CS noise term was 2.3 to 2.7 of F - 1 at L = 0.18 um and 0.25 um
   The kit's model gives the nfet_01v8 about twice the long-channel thermal noise there, with
   flicker still visible at 915 MHz, and a larger gate capacitance weakens the coupling divider.
   Fix: L = 0.15 um and w = 168 um, which brings the term to 1.8 at tt. It remains above the
   architecture's 1.13, so the 5.5 dB stretch row is missed at tt.

Bleed servo tail out of saturation at the slow corner
   The NMOS input pair needed a large V_GS at -40 C with a 0.85 V target. Fix: target raised to
   0.53 vdd and the pair widened to w = 20 um, l = 1 um.

CS servo phase margin of 31 deg at the slow corner with the precharge boost
   The boosted transconductance pushed the crossover towards the replica drain pole. Fix: the boost
   is kept on the bleed servo only, and the CS servo still settles within 200 ns.

Quad at w = 48 um was 23 ohm on at the slow corner
   The current share reaching the TIA fell to about 0.85 at the fast corner. Fix: w = 96 um, 12 ohm.

IF amplifier
------------

Input pair in triode at the fast corner
   With an L = 0.35 um lvt pair the tail sat at 0.75 V at ff and 85 C while the NMOS loads needed
   0.7 V to 0.8 V of V_GS. Fix: L = 0.75 um for a higher V_SG and wide 400/0.5 loads.

38 mV common-mode error at tt
   The CMFB pair was too narrow (0.63 mS) and the sink-to-diode ratio did not balance the needed
   sink current. Fix: the pair is 160 um wide and the ratio is 14.

Common-mode phase margin of 46 deg
   Widening the CMFB pair moved its crossover. Fix: 0.52 pF across each sense resistor and the
   Miller zero resistor raised to 750 ohm, which also lifted the DM crossover to 150 MHz.

Benches and measurements
------------------------

Start-up operating point read 0.545 V
   The operating point was taken with the bb hold switch closed. Fix: the switch control is 0 at
   the operating point and closes only in the transient.

Headroom margins read exactly 0
   Device quantities saved during the transient (vds, vdsat) came out as zero vectors. Fix: conv
   takes the four margins from an operating point of the same netlist with precharge released.

Noise estimate counted the TIA's own 915 MHz noise as front-end noise
   With the quad frozen, hm_tia's device noise at 915 MHz reached v(bb_p, bb_n) and was 1.8 of
   F - 1, so the estimate read 7.7 dB at tt. In the running mixer that noise stays at the RF
   frequency at the TIA output and never reaches the IF, while the TIA's IF noise is already S_tia.
   Fix: F_rf counts every device but hm_tia's, and the bench prints the part left out.

d_cosim library built with no name
   ngspice vlnggen names its library after the first .v argument and, given only .sv sources,
   wrote a file called .so. Fix: the Makefile builds in its own folder and renames the library.
