.subckt vga_ladder vdd vss in pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11

* FOLLOWER
* The well is tied to vs. With the well at vdd the body effect adds 0.05 to 0.09 V to V_SG and the ladder top runs out of headroom at ss -40 C.
xmf vss in vs vs sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ V_SG 0.71 V at ss -40 C and 0.45 mA
xmc_1 vs pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 m=22 mult=22 $ 22 copies of the pbias diode, 0.44 mA

* UPPER LADDER
xr1 t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr4 t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* CENTRE SEGMENT
* Two units in parallel on each side keep vs exactly at the centre with one unit size.
xr6a t5 vs vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr6b t5 vs vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr7a vs t6 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr7b vs t6 vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* LOWER LADDER
xr8 t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr9 t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr10 t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr11 t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xr12 t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* WIRING
* The vs estimate includes about 30 fF of follower n-well, which the device model leaves out.
cwire_vs vs vss 50f
cwire_t0 t0 vss 5f
cwire_t1 t1 vss 5f
cwire_t2 t2 vss 5f
cwire_t3 t3 vss 5f
cwire_t4 t4 vss 5f
cwire_t5 t5 vss 5f
cwire_t6 t6 vss 5f
cwire_t7 t7 vss 5f
cwire_t8 t8 vss 5f
cwire_t9 t9 vss 5f
cwire_t10 t10 vss 5f
cwire_t11 t11 vss 5f

.ends vga_ladder
