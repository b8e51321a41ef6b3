.subckt hm_bias vdd vss ibias en pre vb_cg vb_cs vb_bleed ib_tia vcm rd csr en_q ib_tia_q

* junction areas: ad = as = 0.29 w, pd = ps = 2 (w + 0.29 nf)

* enable inverter
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference and pmos mirror
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnp pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* drain target and vcm divider, 14 : 8 : 9 equal units
XMdiv dtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ l=0.15 leaks 1.4 uA at ff and 85 C
XRd1_1 dtop div1 vss sky130_fd_pr__res_high_po_1p41 l=0.74   $ short units, since each one adds about 280 ohm of head resistance to the 13.9 kohm total
XRd1_2 div1 div2 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd1_3 div2 div3 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd1_4 div3 div4 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd1_5 div4 div5 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd1_6 div5 div6 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd1_7 div6 div7 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd1_8 div7 div8 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd1_9 div8 div9 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd1_10 div9 div10 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd1_11 div10 div11 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd1_12 div11 div12 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd1_13 div12 div13 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd1_14 div13 tgt vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd2_1 tgt div14 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd2_2 div14 div15 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd2_3 div15 div16 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd2_4 div16 div17 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd2_5 div17 div18 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd2_6 div18 div19 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd2_7 div19 div20 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd2_8 div20 vcm vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd3_1 vcm div21 vss sky130_fd_pr__res_high_po_1p41 l=0.74   $ 2.9 kohm thevenin at vcm
XRd3_2 div21 div22 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd3_3 div22 div23 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd3_4 div23 div24 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd3_5 div24 div25 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd3_6 div25 div26 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd3_7 div26 div27 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd3_8 div27 div28 vss sky130_fd_pr__res_high_po_1p41 l=0.74
XRd3_9 div28 vss vss sky130_fd_pr__res_high_po_1p41 l=0.74

* servo tail bias
XMptb tbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMntb tbias tbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ w/l 8 times xmref at the same current, so the tails keep 0.1 V at slow

* cs gate bias, the replica finger in hm_core held at the drain target
XMpcs csr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
XRcsr csr tgt vss sky130_fd_pr__res_high_po_0p69 l=9.5   $ caps the gain at csr for loop stability, carries no current when settled
XCcsb vb_cs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ dominant pole of the cs servo

* cs servo
XMt2 cs_t tbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMi3 cs_d1 csr cs_t vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMi4 vb_cs tgt cs_t vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMl3 cs_d1 cs_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMl4 vb_cs cs_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* cg gate bias into the replica finger in hm_core
XMpcg vb_cg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 nf=7 ad=20.3 as=20.3 pd=144.06 ps=144.06   $ wide for a small vdsat, vb_cg sits 0.37 V below vdd at slow

* bleed replica, 24 x the cs load and bleed; its bleed finger is drawn in hm_bleed's group on rd
XMpx snk pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ copies the xmpcs current, a one-finger cs replica here put its mismatch on vb_bleed
XMnd snk snk vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsnk rd snk vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32   $ 4 x xmnd, long for matching
XRrl vdd rd vss sky130_fd_pr__res_high_po_0p69 l=30.12

* bleed servo
XMtail ota_t tbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMtailb ota_b tbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XMtsw ota_t pre ota_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ five times the tail while pre is high
XMin1 ota_d rd ota_t vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMin2 vb_bleed tgt ota_t vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ weak inversion leaves the tail room at a 0.9 V input
XMld1 ota_d ota_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMld2 vb_bleed ota_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* tia bias sinks, one for each amplifier, since a powered-down hm_tia pulls its line to vdd
* The series switch keeps the Q sink from drawing its 20 uA through the clamps in IF mode; the I
* sink has the same switch on en so that the two lines stay alike.
XMtia ib_tia ibias tia_s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMtias tia_s en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 1 mV at 20 uA
XMtiaq ib_tia_q ibias tiaq_s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMtiaqs tiaq_s en_q vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
XMoffref ibias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMofftb tbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffcs vb_cs en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffcg vb_cg en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffbl vb_bleed en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMofftia ib_tia en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMofftiaq ib_tia_q en_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffvcm vcm en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends hm_bias
