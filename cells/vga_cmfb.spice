.subckt vga_cmfb vdd vss outp outn vref nbias pcm

* SENSE
xrsp outp cm vss sky130_fd_pr__res_high_po w=0.35 l=54 $ 55 kOhm, about 1 % of the follower load
xrsn outn cm vss sky130_fd_pr__res_high_po w=0.35 l=54 $ 55 kOhm, about 1 % of the follower load

* BIAS
xmbn pb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, a copy of the nbias diode
xmbp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp3 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp4 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
xmt tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, one quarter of the bias diode
xm1 n1 cm tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ weak inversion at 1.25 uA
xm2 n2 vref tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ weak inversion at 1.25 uA

* PAIR LOADS
xm3a n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3b n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3c n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3d n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4a n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4b n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4c n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4d n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT
* The output mirrors take one unit of four, so the transconductance is a quarter
* of the pair's (5.3 uS) while the diode nodes stay fast.
xm5 pcm n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 c6 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6c p2 ncasc c6 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 c8 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8c pcm pcasc c8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE BIAS
* Replicas hold xm6 and xm8 at the drain voltage of their diodes, which keeps
* the systematic offset within a few millivolts at every corner. xm5 is left
* bare because pcm must reach 0.35 V.
xmq pcasc n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq1 q1 q1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq2 pcasc pcasc q1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr ncasc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fed from pb so the cascode cannot lock off at start-up
xmr2 ncasc ncasc r1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1 r1 r1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPENSATION
* Series resistor puts a zero near the 6 MHz drain-node pole of the core.
xrz pcm cz vss sky130_fd_pr__res_high_po w=1.41 l=14.5 $ 3.6 kOhm, crossover near 11 MHz at tt
xmc vdd cz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=20 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 9 pF

* START-UP BOOST
* At power-up the capacitor holds pcm near vdd and the pair can sink only
* 0.6 uA from it. The boost adds 10 uA while the vref side of the pair is
* starved (output common mode more than about 100 mV low), which turns the
* loads on within a few hundred ns.
xmbu boost pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.13 uA
xmbd boost n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA at balance, ten times the pull-up
xmbs pcm boost sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbi sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, a copy of the nbias diode

cwire_pcm_local pcm vss 20f
cwire_cm cm vss 5f

.ends
