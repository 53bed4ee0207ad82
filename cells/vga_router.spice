.subckt vga_router vdd vss vcp vcn rs ha hb la lb

* TAIL AND FEED
* I_S is turned around once and copied twice: sixteen units into the pair's tail and fifteen into
* ngate. The feed to ngate never passes through the pair, so full scale does not depend on whether
* the pair units are saturated, and rs no longer follows the control.
xmi_1 rs rs vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ plain and long, because an lvt copy moved by 1.4 % with the drain of xmo
xmo_1 ptail rs vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xmt_1 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 mult=16 $ plain pfet_01v8 for matching; V_dsat under 0.1 V, so the tail fits under 0.24 V at sf -40 C
xmtail_1 tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 mult=16
xmfeed_1 ngate ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=15 mult=15 $ fifteen units, I_L = 16 x 15/16 I_S at minimum gain

* CONTROL PAIR
* Each side is sixteen units, one into its sense node and fifteen into a dump diode. Beyond either
* end the on side falls out of saturation, and the dumps keep its split exact: each dump unit is a
* sense diode at the same current, so at maximum gain the vcn sense unit sees the same drain voltage
* as the other fifteen and still carries 1/16 of the side, whatever the gate voltage.
xmp_1 psense vcp sp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sense unit
xmp_2 dumpp vcp sp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=15 mult=15
xmn_1 nsense vcn sn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sense unit
xmn_2 dumpn vcn sn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=15 mult=15

* DUMPS
xmdp_1 dumpp dumpp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15 mult=15 $ the sense diode's unit
xmdn_1 dumpn dumpn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15 mult=15

* DEGENERATION
xrp_1 tail rp1 vss sky130_fd_pr__res_high_po w=1.41 l=9.9 $ 12.8 kOhm a side, about four R_S, so I_S R_E tracks the replica dV_GS; 9.9 um keeps the law a little wider than before the feed
xrp_2 rp1 rp2 vss sky130_fd_pr__res_high_po w=1.41 l=9.9
xrp_3 rp2 rp3 vss sky130_fd_pr__res_high_po w=1.41 l=9.9
xrp_4 rp3 rp4 vss sky130_fd_pr__res_high_po w=1.41 l=9.9
xrp_5 rp4 sp vss sky130_fd_pr__res_high_po w=1.41 l=9.9
xrn_1 tail rn1 vss sky130_fd_pr__res_high_po w=1.41 l=9.9
xrn_2 rn1 rn2 vss sky130_fd_pr__res_high_po w=1.41 l=9.9
xrn_3 rn2 rn3 vss sky130_fd_pr__res_high_po w=1.41 l=9.9
xrn_4 rn3 rn4 vss sky130_fd_pr__res_high_po w=1.41 l=9.9
xrn_5 rn4 sn vss sky130_fd_pr__res_high_po w=1.41 l=9.9

* CUT-OFF
* The vcn sense current, less a quarter of the vcp sense current, is taken 21 times out of ngate.
* Both ends are exact: near -300 mV the vcn sense node is off and ngate keeps the whole feed,
* near +300 mV the subtraction (21/16) exceeds the feed and the output diode turns off.
* The 4/1 sense diodes sit low enough to keep the sense units saturated at a 0.30 V common mode.
xmps_1 psense psense vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ unit of the sense side
xmpc_1 nsense psense vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns_1 nsense nsense vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmk_1 ngate nsense vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=21 mult=21

* BOTTOM MIRROR
xmd ngate ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit of the bottom mirror; the pair no longer drains here
xmla_1 la ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=16 mult=16 $ sixteen units each, I_L = 16 x 15/16 I_S = 15 I_S
xmlb_1 lb ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=16 mult=16
xmf_1 pgate ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=16 mult=16

* TOP MIRROR
* Plain pfet_01v8 is used here on purpose. Its gate sits at 0.42 V or more, which still holds xmf in saturation, and it has half the mismatch coefficient and a flatter output than the lvt device.
xmpd_1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=1 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 m=2 mult=2 $ V_dsat 0.07 V at 207 uA, ss -40 C; two units, as the kit bins W only up to 1000 um
xmha_1 ha pgate vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=1 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 m=2 mult=2
xmhb_1 hb pgate vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=1 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 m=2 mult=2

* WIRING
cwire_ngate ngate vss 10f
cwire_pgate pgate vss 20f
cwire_psense psense vss 5f
cwire_nsense nsense vss 5f
cwire_sp sp vss 5f
cwire_sn sn vss 5f
cwire_tail tail vss 5f
cwire_ptail ptail vss 10f
cwire_rs rs vss 5f
.ends vga_router
