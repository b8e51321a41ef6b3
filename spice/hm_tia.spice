.subckt hm_tia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre

* junction areas: ad = as = 0.29 w, pd = ps = 2 (w + 0.29 nf)

* bias
XMB ib_tia ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ unit for 20 uA
XMT tail ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=100 ad=116 as=116 pd=858 ps=858              $ 2 mA tail

* input pair
XMIP gn bb_p tail tail sky130_fd_pr__pfet_01v8_lvt w=1600 l=0.75 nf=320 ad=464 as=464 pd=3385.6 ps=3385.6          $ wide for gm, so the loads and the cmfb add less input noise
XMIN gp bb_n tail tail sky130_fd_pr__pfet_01v8_lvt w=1600 l=0.75 nf=320 ad=464 as=464 pd=3385.6 ps=3385.6          $ lvt with well at source keeps the tail saturated at ss, l=0.75 keeps the pair saturated at ff

* first stage loads
XMLP gp cmid vss vss sky130_fd_pr__nfet_01v8 w=230 l=0.5 nf=46 ad=66.7 as=66.7 pd=486.68 ps=486.68          $ 0.4 mA, xrlp takes the rest to keep the load gm low
XMLN gn cmid vss vss sky130_fd_pr__nfet_01v8 w=230 l=0.5 nf=46 ad=66.7 as=66.7 pd=486.68 ps=486.68
XRLP gp vss vss sky130_fd_pr__res_high_po_5p73 l=20.5          $ 1.2 kohm carries 0.55 mA with far less noise than a transistor load
XRLN gn vss vss sky130_fd_pr__res_high_po_5p73 l=20.5
XRCP gp cmid vss sky130_fd_pr__res_high_po_0p35 l=10.5          $ 11 kohm, its noise reaches the load gates
XRCN gn cmid vss sky130_fd_pr__res_high_po_0p35 l=10.5

* output stage
XMOP if_p gp vss vss sky130_fd_pr__nfet_01v8 w=476 l=0.5 nf=68 ad=138.04 as=138.04 pd=991.44 ps=991.44          $ 2x the load, so 0.85 mA
XMON if_n gn vss vss sky130_fd_pr__nfet_01v8 w=476 l=0.5 nf=68 ad=138.04 as=138.04 pd=991.44 ps=991.44
XMOPL if_p ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=460 l=0.5 nf=100 ad=133.4 as=133.4 pd=978 ps=978          $ 2.3 mA
XMONL if_n ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=460 l=0.5 nf=100 ad=133.4 as=133.4 pd=978 ps=978
XMOPS if_p cdrv vss vss sky130_fd_pr__nfet_01v8 w=280 l=0.5 nf=56 ad=81.2 as=81.2 pd=592.5 ps=592.5          $ 9.3x the cmfb diode, up to 2.8 mA with the pair cut off
XMONS if_n cdrv vss vss sky130_fd_pr__nfet_01v8 w=280 l=0.5 nf=56 ad=81.2 as=81.2 pd=592.5 ps=592.5

* miller compensation
XRZP gp zp vss sky130_fd_pr__res_high_po_5p73 l=10          $ 620 ohm, zero placed for phase margin at ss with r and c low
XRZN gn zn vss sky130_fd_pr__res_high_po_5p73 l=10
XCCP1 zp if_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22                    $ 1.9 pf each side
XCCP2 zp if_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCN1 zn if_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCN2 zn if_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* common-mode feedback
* The sinks alone can pull the outputs down, so a cut-off input pair cannot latch the outputs at vdd.
* The sinks carry the source current less the xmop current, and xmop copies the load transistor, whose
* share of the first-stage current moves with r and v_t. xmcl draws that share, copied from a replica,
* out of the cmfb tail, so the sink reference follows xmop and the pair only trims what is left.
XRSP if_p sense vss sky130_fd_pr__res_high_po_0p35 l=21                $ 22 kohm
XRSN if_n sense vss sky130_fd_pr__res_high_po_0p35 l=21
XCSP if_p sense sky130_fd_pr__cap_mim_m3_1 w=16 l=16                  $ lead zero in the cm loop
XCSN if_n sense sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMCT ctail ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=0.5 nf=27 ad=31.32 as=31.32 pd=231.66 ps=231.66          $ 540 uA, about 300 uA of it left for the pair
XMC1 cdump sense ctail ctail sky130_fd_pr__pfet_01v8_lvt w=320 l=0.75 nf=64 ad=92.8 as=92.8 pd=677.12 ps=677.12          $ wide for cm loop gain
XMC2 cdrv vcmg ctail ctail sky130_fd_pr__pfet_01v8_lvt w=320 l=0.75 nf=64 ad=92.8 as=92.8 pd=677.12 ps=677.12
XMCD1 cdump cdump vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
XMCD2 cdrv cdrv vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
XMCL ctail replica vss vss sky130_fd_pr__nfet_01v8 w=105 l=0.5 nf=21 ad=30.45 as=30.45 pd=222.18 ps=222.18          $ 0.46x one load, half of it taken from cdrv, so the sinks give way as xmop takes more
* The reference gate is switched off vcm in power-down, because xmc2 in accumulation puts about 2 pf
* on a vcm that another amplifier shares and slows its precharge.
XMVG vcmg en vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 4 um keeps the cm margin within 1 deg of a direct gate

* first-stage load replica
* A replica at 0.4 of one first-stage half costs 0.4 mA, but a smaller one adds its noise to the sinks.
XMRT replica ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6
XMRL replica replica vss vss sky130_fd_pr__nfet_01v8 w=92 l=0.5 nf=20 ad=26.68 as=26.68 pd=195.6 ps=195.6
XRRL replica vss vss sky130_fd_pr__res_high_po_1p41 l=12.2          $ 3.1 kohm, 2.5x xrlp over every corner

* feedback network
XRFP bb_p if_p vss sky130_fd_pr__res_high_po_1p41 l=4.23                 $ 1.25 kohm, its noise share falls as 1/r_f
XRFN bb_n if_n vss sky130_fd_pr__res_high_po_1p41 l=4.23
XCFP1 bb_p if_p sky130_fd_pr__cap_mim_m3_1 w=24 l=24                  $ 2.3 pf with the pair, if pole near 55 mhz
XCFP2 bb_p if_p sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCFN1 bb_n if_n sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCFN2 bb_n if_n sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* input capacitors
XCD bb_p bb_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30                    $ 1.8 pf, with the pair cgs bb is about 10 pf a side
XCMP bb_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                    $ 1 pf takes the cm part of the rf current
XCMN bb_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* precharge to vcm
* The en switch in series keeps a powered-down amplifier, whose bb clamps sit at vss, off a vcm
* that another amplifier shares.
XMPP bb_p pre pcp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN bb_n pre pcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPEP pcp en vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
XMKV vcmg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

