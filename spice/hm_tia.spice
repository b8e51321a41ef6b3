.subckt hm_tia vdd vss bb_p bb_n if_p if_n ib_tia vcm en pre

* junction areas: ad = as = 0.29 w, pd = ps = 2 (w + 0.29 nf)

* bias
XMB ib_tia ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ unit for 20 uA
XMT1 tail ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=16 ad=58 as=58 pd=409.28 ps=409.28              $ 2 mA tail in two halves
XMT2 tail ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=16 ad=58 as=58 pd=409.28 ps=409.28

* input pair
XMIP1 gn bb_p tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=0.75 nf=32 ad=232 as=232 pd=1618.56 ps=1618.56          $ wide for gm, so the loads and the cmfb add less input noise
XMIP2 gn bb_p tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=0.75 nf=32 ad=232 as=232 pd=1618.56 ps=1618.56
XMIN1 gp bb_n tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=0.75 nf=32 ad=232 as=232 pd=1618.56 ps=1618.56          $ lvt with well at source keeps the tail saturated at ss, l=0.75 keeps the pair saturated at ff
XMIN2 gp bb_n tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=0.75 nf=32 ad=232 as=232 pd=1618.56 ps=1618.56

* first stage loads
XMLP1 gp cmid vss vss sky130_fd_pr__nfet_01v8 w=115 l=0.5 nf=5 ad=33.35 as=33.35 pd=232.9 ps=232.9          $ 0.4 mA, xrlp takes the rest to keep the load gm low
XMLP2 gp cmid vss vss sky130_fd_pr__nfet_01v8 w=115 l=0.5 nf=5 ad=33.35 as=33.35 pd=232.9 ps=232.9
XMLN1 gn cmid vss vss sky130_fd_pr__nfet_01v8 w=115 l=0.5 nf=5 ad=33.35 as=33.35 pd=232.9 ps=232.9
XMLN2 gn cmid vss vss sky130_fd_pr__nfet_01v8 w=115 l=0.5 nf=5 ad=33.35 as=33.35 pd=232.9 ps=232.9
XRLP gp vss vss sky130_fd_pr__res_high_po_5p73 l=20.5          $ 1.2 kohm carries 0.55 mA with far less noise than a transistor load
XRLN gn vss vss sky130_fd_pr__res_high_po_5p73 l=20.5
XRCP gp cmid vss sky130_fd_pr__res_high_po_0p35 l=10.5          $ 11 kohm, its noise reaches the load gates
XRCN gn cmid vss sky130_fd_pr__res_high_po_0p35 l=10.5

* output stage
XMOP1 if_p gp vss vss sky130_fd_pr__nfet_01v8 w=238 l=0.5 nf=10 ad=69.02 as=69.02 pd=481.8 ps=481.8          $ 2x the load, so 0.85 mA
XMOP2 if_p gp vss vss sky130_fd_pr__nfet_01v8 w=238 l=0.5 nf=10 ad=69.02 as=69.02 pd=481.8 ps=481.8
XMON1 if_n gn vss vss sky130_fd_pr__nfet_01v8 w=238 l=0.5 nf=10 ad=69.02 as=69.02 pd=481.8 ps=481.8
XMON2 if_n gn vss vss sky130_fd_pr__nfet_01v8 w=238 l=0.5 nf=10 ad=69.02 as=69.02 pd=481.8 ps=481.8
XMOPL1 if_p ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=130 l=0.5 nf=10 ad=37.7 as=37.7 pd=265.8 ps=265.8          $ 1.3 mA: xmop takes 0.46 to 1.08 mA over the corners and crossings, the sinks 0.19 mA or more
XMOPL2 if_p ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=130 l=0.5 nf=10 ad=37.7 as=37.7 pd=265.8 ps=265.8
XMONL1 if_n ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=130 l=0.5 nf=10 ad=37.7 as=37.7 pd=265.8 ps=265.8
XMONL2 if_n ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=130 l=0.5 nf=10 ad=37.7 as=37.7 pd=265.8 ps=265.8
XMOPS1 if_p cdrv vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16          $ 0.42 mA at tt, wide for gm, which sets the cm loop's second pole
XMOPS2 if_p cdrv vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMONS1 if_n cdrv vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMONS2 if_n cdrv vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16

* miller compensation
XRZP gp zp vss sky130_fd_pr__res_high_po_5p73 l=10          $ 620 ohm, zero placed for phase margin at ss with r and c low
XRZN gn zn vss sky130_fd_pr__res_high_po_5p73 l=10
XCCP1 zp if_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22                    $ 1.9 pf each side
XCCP2 zp if_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCN1 zn if_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCN2 zn if_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* common-mode feedback
* A two-stage loop: the amplifier xmc1 to xmcd2 drives the sinks, whose standing current is the
* authority to pull up. Its gain keeps the outputs within a few mV of vcm whatever share of the
* source current xmop takes, and with the outputs high it turns the sinks fully on, which pulls
* them down even with the input pair cut off.
XRSP if_p sense vss sky130_fd_pr__res_high_po_0p35 l=21                $ 22 kohm
XRSN if_n sense vss sky130_fd_pr__res_high_po_0p35 l=21
XCSP if_p sense sky130_fd_pr__cap_mim_m3_1 w=24 l=24                  $ 1.2 pf, a lead zero in the cm loop, and shunts the sense resistors' noise
XCSN if_n sense sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XMCT ctail ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74          $ 60 uA, its gm against xckp sets the cm loop's crossing
XMC1A cmir sense ctail ctail sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16          $ regular v_t keeps ctail above the mirror at ff and 85 c
XMC1B cmir sense ctail ctail sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
XMC2A cdrv vcmg ctail ctail sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
XMC2B cdrv vcmg ctail ctail sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
XMCD1 cmir cmir vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ 1 um long takes 40 % off its noise at the cmfb input against 0.5 um
XMCD2 cdrv cmir vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRKP cdrv kp vss sky130_fd_pr__res_high_po_0p35 l=4          $ 5 kohm puts a zero near the sinks' pole, 10 deg of cm margin at ff with r high
XCKP kp if_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22                  $ 1 pf of miller across the sinks each side
XRKN cdrv kn vss sky130_fd_pr__res_high_po_0p35 l=4
XCKN kn if_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* The reference gate is switched off vcm in power-down, because xmc2 in accumulation loads a vcm
* that another amplifier shares and slows its precharge.
XMVG vcmg en vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 4 um keeps the cm margin within 1 deg of a direct gate

* feedback network
XRFP bb_p if_p vss sky130_fd_pr__res_high_po_1p41 l=5.41                 $ 1.5 kohm: its noise share falls as 1/r_f, the iip3 at ff falls as it rises
XRFN bb_n if_n vss sky130_fd_pr__res_high_po_1p41 l=5.41
XCFP1 bb_p if_p sky130_fd_pr__cap_mim_m3_1 w=21 l=21                  $ 1.8 pf, the same r_f c_f pole near 60 mhz
XCFP2 bb_p if_p sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCFN1 bb_n if_n sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCFN2 bb_n if_n sky130_fd_pr__cap_mim_m3_1 w=21 l=21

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
XMKE cmir enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKBP bb_p enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKBN bb_n enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP if_p enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKN if_n enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends hm_tia

