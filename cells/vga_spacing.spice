.subckt vga_spacing vdd vss ispace trim2 trim1 trim0 rs

* INPUT MIRROR
xmd_1 ispace ispace vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ unit devices so xmr is exactly a quarter
xmr pref ispace vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
xmpr_1 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=5 mult=5 $ 0.5 uA per unit, L=4 for output resistance
xmpa_1 g pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=20 mult=20 $ 10 uA
xmpb_1 sense pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=20 mult=20 $ 10 uA

* REPLICA PAIR
* xm2 is diode-connected and xmf holds the drain of xm1 one V_GS above x, so both replicas see
* about the same V_DS. xm2 sits in an isolated p-well at x, like the gain pairs, so neither
* replica has body effect. Cascodes are avoided because with them Newton never converged from a cold
* start, and with ngbehavior=hsa every DC sweep point starts cold.
xm1 sense g vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ one gain-pair device at 10 uA
xm2a g g x x sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ k = 4 copies of xm1
xm2b g g x x sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm2c g g x x sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm2d g g x x sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xr1 x x1 vss sky130_fd_pr__res_high_po w=5.73 l=2.25 $ 15 R_u, 20 uA at tt
xr2 x1 x2 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr3 x2 x3 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr4 x3 x4 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr5 x4 x5 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr6 x5 x6 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr7 x6 x7 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr8 x7 x8 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr9 x8 x9 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr10 x9 x10 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr11 x10 x11 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr12 x11 x12 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr13 x12 x13 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr14 x13 x14 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr15 x14 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* LOOP
xmf y sense x vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ lvt follower, sense lands within 40 mV of g - x
xmpf_1 y y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=20 mult=20 $ carries the R_S current less 10 uA

* COMPENSATION
xcs vdd sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.14 pF, step overshoot from 35 to 2 percent at ff

* OUTPUT LEGS
* R_S is sized for about 20 uA so that xmpf still conducts at ss -40 C, where I_S falls by a quarter.
* A leg unit copies one xmpf unit and one xmpb unit, so it carries 1/20 of the R_S current,
* which is 0.07 of the code-4 output. Switching in series keeps the load on y the same at every code.
xmyfix_1 legfix y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=10 mult=10
xmpfix_1 legfix pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=10 mult=10
xmyfix_11 legfix y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.43 l=4 nf=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
xmpfix_11 legfix pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.43 l=4 nf=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
xmsfix rs vss legfix vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, matches the switched legs
xmy0_1 leg0 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp0_1 leg0 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xms0 rs sel0 leg0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L=1 keeps off-leakage under 0.1 percent of a leg at ff
xmy1_1 leg1 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2
xmp1_1 leg1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2
xms1 rs sel1 leg1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmy2_1 leg2 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xmp2_1 leg2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xms2 rs sel2 leg2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM DECODE
xmip0 sel0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin0 sel0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip1 sel1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin1 sel1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip2 sel2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin2 sel2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRING
cwire_y y vss 5f
cwire_sense sense vss 5f
cwire_x x vss 10f
cwire_rs rs vss 20f
.ends
