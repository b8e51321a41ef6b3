.subckt hm_tia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre

* junction areas: ad = as = 0.29 w, pd = ps = 2 (w + 0.29 nf)

* bias
XMB ib_tia ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ unit for 20 uA
XMT tail ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=100 ad=116 as=116 pd=858 ps=858              $ 100x the unit, 2 mA tail

* input pair
XMIP gn bb_p tail tail sky130_fd_pr__pfet_01v8_lvt w=2400 l=0.75 nf=480 ad=696 as=696 pd=5078.4 ps=5078.4          $ wide for gm, so the loads, the replica and the cmfb add less input noise
XMIN gp bb_n tail tail sky130_fd_pr__pfet_01v8_lvt w=2400 l=0.75 nf=480 ad=696 as=696 pd=5078.4 ps=5078.4          $ lvt with well at source keeps the tail saturated at ss, l=0.75 keeps the pair saturated at ff

* first stage loads
XMLP gp cmid vss vss sky130_fd_pr__nfet_01v8 w=230 l=0.5 nf=46 ad=66.7 as=66.7 pd=486.68 ps=486.68          $ 0.4 mA, xrlp takes the rest to keep the load gm low
XMLN gn cmid vss vss sky130_fd_pr__nfet_01v8 w=230 l=0.5 nf=46 ad=66.7 as=66.7 pd=486.68 ps=486.68
XRLP gp vss vss sky130_fd_pr__res_high_po_5p73 l=20.5          $ 1.2 kohm carries 0.55 mA with far less noise than a transistor load
XRLN gn vss vss sky130_fd_pr__res_high_po_5p73 l=20.5
XRCP gp cmid vss sky130_fd_pr__res_high_po_0p35 l=1.31          $ 2.3 kohm, low so that its noise at cmid, which reaches the load gates as common mode, stays small
XRCN gn cmid vss sky130_fd_pr__res_high_po_0p35 l=1.31

* output stage
XMOP if_p gp vss vss sky130_fd_pr__nfet_01v8 w=476 l=0.5 nf=68 ad=138.04 as=138.04 pd=991.44 ps=991.44          $ 2x the load, so 0.83 mA
XMON if_n gn vss vss sky130_fd_pr__nfet_01v8 w=476 l=0.5 nf=68 ad=138.04 as=138.04 pd=991.44 ps=991.44
XMOPL if_p ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=208 l=0.5 nf=40 ad=60.32 as=60.32 pd=439.2 ps=439.2          $ 52x the unit, 1 mA, a little above what xmop takes
XMONL if_n ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=208 l=0.5 nf=40 ad=60.32 as=60.32 pd=439.2 ps=439.2
XMOPS if_p cdrv vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=36 ad=52.2 as=52.2 pd=380.88 ps=380.88          $ 6x the cmfb diode, 0.17 mA, up to 1.2 mA with the pair cut off
XMONS if_n cdrv vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=36 ad=52.2 as=52.2 pd=380.88 ps=380.88

* miller compensation
XRZP gp zp vss sky130_fd_pr__res_high_po_5p73 l=10          $ 640 ohm, zero placed for phase margin at ss with r and c low
XRZN gn zn vss sky130_fd_pr__res_high_po_5p73 l=10
XCCP1 zp if_p sky130_fd_pr__cap_mim_m3_1 w=19 l=19                    $ 1.5 pf each side
XCCP2 zp if_p sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCCN1 zn if_n sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCCN2 zn if_n sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* common-mode feedback
* The sinks alone can pull the outputs down, so a cut-off input pair cannot latch the outputs at vdd:
* cdrv then takes the whole cmfb tail less xmcl, and six times that exceeds the 1 mA sources.
* The sinks carry the source current less the xmop current, and xmop copies the load transistor, whose
* share of the first-stage current moves with r and v_t. xmcl draws a sixth of xmop's current, copied
* from a replica, straight out of cdrv, and half the tail times six is the source current, so the sink
* reference follows xmop and the pair only trims what is left.
XRSP if_p sense vss sky130_fd_pr__res_high_po_0p35 l=10.5                $ 11 kohm
XRSN if_n sense vss sky130_fd_pr__res_high_po_0p35 l=10.5
XCSP if_p sense sky130_fd_pr__cap_mim_m3_1 w=16 l=16                  $ lead zero in the cm loop
XCSN if_n sense sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMCT ctail ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=71 l=0.5 nf=14 ad=20.59 as=20.59 pd=150.12 ps=150.12          $ 17x the unit, 330 uA, half to each side at balance
XMC1 cdump sense ctail ctail sky130_fd_pr__pfet_01v8_lvt w=320 l=0.75 nf=64 ad=92.8 as=92.8 pd=677.12 ps=677.12          $ wide for cm loop gain
XMC2 cdrv vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt w=320 l=0.75 nf=64 ad=92.8 as=92.8 pd=677.12 ps=677.12
XMCD1 cdump cdump vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=18 ad=26.1 as=26.1 pd=190.44 ps=190.44          $ wide, so xmc1 stays saturated at ff
XMCD2 cdrv cdrv vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48          $ the sinks' length, so the mirror ratio holds
XMCL cdrv replica vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28          $ 0.35x one load, 140 uA out of cdrv, so the sinks give way as xmop takes more

* first-stage load replica
* A replica at 0.62 of one first-stage half costs 0.6 mA; a smaller one adds its noise to the sinks,
* because xmcl feeds cdrv directly.
XMRT replica ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4          $ 30x the unit, 0.6 mA
XMRL replica replica vss vss sky130_fd_pr__nfet_01v8 w=143 l=0.5 nf=29 ad=41.47 as=41.47 pd=302.82 ps=302.82          $ 0.62x xmlp
XRRL replica vss vss sky130_fd_pr__res_high_po_1p41 l=7.6          $ 2 kohm, xrlp over 0.62

* feedback network
XRFP bb_p if_p vss sky130_fd_pr__res_high_po_1p41 l=4.23                 $ 1.25 kohm, its noise share falls as 1/r_f; more gain clips the output at ss
XRFN bb_n if_n vss sky130_fd_pr__res_high_po_1p41 l=4.23
XCFP1 bb_p if_p sky130_fd_pr__cap_mim_m3_1 w=24 l=24                  $ 2.3 pf with the pair, if pole near 55 mhz
XCFP2 bb_p if_p sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCFN1 bb_n if_n sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCFN2 bb_n if_n sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* input capacitors
XCD bb_p bb_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22                    $ 1 pf, with the pair cgs bb is about 9 pf a side at rf, as before the pair was widened
XCMP bb_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                    $ 1 pf takes the cm part of the rf current
XCMN bb_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* precharge to vcm, only while this amplifier's en is high (design review N18): with en low the
* series switches stay open, so the bb clamps of a powered-down amplifier never pull a shared vcm down
XMPP bb_p pre pcp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ closed while pre is high
XMPN bb_n pre pcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPEP pcp en vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ in series, closed only while en is high; the pair has 2x the old switch resistance, small beside the 2.9 kohm of vcm
XMPEN pcn en vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKI ib_tia en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ mirrors off even if ib_tia is left floating
XMKT tail enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKU ctail enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKGP gp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKGN gn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKC cmid enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKD cdrv enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKE cdump enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKBP bb_p enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKBN bb_n enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP if_p enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKN if_n enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
Cwbbp bb_p vss 30f
Cwbbn bb_n vss 30f
Cwifp if_p vss 30f
Cwifn if_n vss 30f

.ends hm_tia

