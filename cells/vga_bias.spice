.subckt vga_bias vdd vss itail ispace pbias nbias

* CORE
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 20 uA diode, the pbias reference
xmp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.52 l=2 nf=1 ad=2.181 as=2.181 pd=15.62 ps=15.62 $ narrowed from 8 to offset the narrow-width gain
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode, the nbias reference
xmn2_1 pbias nbias deg vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ eight copies of xmn1 at twice its current
xr1 deg deg1 vss sky130_fd_pr__res_high_po w=5.73 l=2.25 $ 20 R_u set 20 uA at tt
xr2 deg1 deg2 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr3 deg2 deg3 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr4 deg3 deg4 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr5 deg4 deg5 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr6 deg5 deg6 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr7 deg6 deg7 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr8 deg7 deg8 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr9 deg8 deg9 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr10 deg9 deg10 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr11 deg10 deg11 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr12 deg11 deg12 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr13 deg12 deg13 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr14 deg13 deg14 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr15 deg14 deg15 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr16 deg15 deg16 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr17 deg16 deg17 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr18 deg17 deg18 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr19 deg18 deg19 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr20 deg19 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* OUTPUTS
xmp3 itail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 20 uA
xmp4 ispace pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.52 l=2 nf=1 ad=2.181 as=2.181 pd=15.62 ps=15.62 $ 10 uA, sized as xmp2

* START-UP
xmsp idle nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, its current is the only idle draw
xmsn idle nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xmsp once nbias is up
xmi1p idle_b idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi1n idle_b idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2p kick idle_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi2n kick idle_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3p hold idle_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi3n hold idle_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1 limits the kick current

* HOLD-OFF
* Leakage through xmp2 can start the core on its own within a few hundred microseconds.
* nbias is therefore clamped while idle is high, and only xms can start the loop.
* xmh is driven from its own full-swing inverter rather than from idle, because a half-on
* clamp gave a second DC solution with the core nearly off. hold stays separate from kick so
* that tying kick low still leaves the clamp on.
xmh nbias hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so xms overrides it

* DECOUPLING
xcp vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF keeps pbias on vdd during a supply ramp
xcn vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF

* WIRING
cwire_pbias_local pbias vss 5f
cwire_nbias_local nbias vss 5f
.ends
