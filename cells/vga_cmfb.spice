.subckt vga_cmfb vdd vss outp outn vref nbias pcm dp dn dmid

* SENSE
xrsp outp cm vss sky130_fd_pr__res_high_po w=0.35 l=54 $ 55 kOhm, about 1 % of the follower load
xrsn outn cm vss sky130_fd_pr__res_high_po w=0.35 l=54 $ 55 kOhm, about 1 % of the follower load

* BIAS
xmbn pb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, a copy of the nbias diode
xmbp pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* INPUT PAIR
xmt tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, one quarter of the bias diode
xm1 n1 cm tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ weak inversion at 1.25 uA
xm2 n2 vref tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ weak inversion at 1.25 uA

* PAIR LOADS
xm3 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xm4 n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* OUTPUT
* The output mirrors repeat all four units of each diode, so the transconductance
* is the pair's (21 uS). The slow loop charges the drain capacitor below, and a
* quarter of the pair took more than 2 us to restore the common mode after an
* overload.
xm5_1 pcm n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xm6_1 c6 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xm6c_1 p2 ncasc c6 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xm7_1 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xm8_1 c8 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xm8c_1 pcm pcasc c8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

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
* The capacitor sets the slow loop through the pair. The drain capacitor below
* closes a second, fast loop through the loads that crosses near 200 MHz, and
* the series resistor sets its gain: 3.6 kOhm left it 53 degrees of margin.
xrz pcm cz vss sky130_fd_pr__res_high_po w=1.41 l=7.25 $ 1.8 kOhm
xmc vdd cz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=20 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 9 pF

* DRAIN COMMON MODE
* In overload the tails rise and a load enters triode, which pushes tens of
* microamps of common-mode current into the drains at twice the signal
* frequency. R_D carries none of it, and the pair alone would slew. dmid follows
* the drains' common mode while the signal leaves it still, so a capacitor from
* dmid to pcm feeds it straight to the loads' gates. It is a MIM capacitor
* because dmid sits only 0.1 V above pcm at ff 85 C, too little for a MOS one.
xcdrain dmid pcm sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
cplate_pcm pcm vss 90f $ estimate, metal 3 bottom plate to the substrate

* OVERLOAD CLAMP
* Diodes across each half of R_D hold the drains within about 1 V of each other.
* Beyond that the low output's sink leaves saturation and the output common
* mode rises with the swing. The wells sit at vdd to keep their capacitance off
* the drains.
xclpa dmid dmid dp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=1.45 pd=20.58 ps=10.29 $ W from the drain pole, middle strip on the drain
xclpb dp dp dmid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.29 ps=20.58
xclna dmid dmid dn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=1.45 pd=20.58 ps=10.29
xclnb dn dn dmid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.29 ps=20.58

* START-UP BOOST
* At power-up the capacitor holds pcm near vdd and the pair can sink only
* 2.5 uA from it. The boost adds 10 uA while the vref side of the pair is
* starved (output common mode more than about 100 mV low), which turns the
* loads on within a few hundred ns.
xmbu boost pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.13 uA
xmbd boost n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA at balance, ten times the pull-up
xmbs pcm boost sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbi sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, a copy of the nbias diode

cwire_pcm_local pcm vss 20f
cwire_cm cm vss 5f

.ends
