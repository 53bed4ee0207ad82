.subckt vga_core vdd vss ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 dp dn itail pcm dmid

* GAIN PAIRS
* Pair k compares tap k of ladder A with tap 11-k of ladder B. The A device
* drains into dn, so outp follows inp. Each pair sits in its own isolated
* p-well tied to its tail, because body effect at a 0.13 V tail cost 30 mV of
* V_GS at fs 85 C.
xpa0 dn ta0 tail0 tail0 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/Id near 22 at 10 uA, W*L = 6 um2 for 2 mV offset
xpb0 dp tb11 tail0 tail0 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpa1 dn ta1 tail1 tail1 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpb1 dp tb10 tail1 tail1 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpa2 dn ta2 tail2 tail2 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpb2 dp tb9 tail2 tail2 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpa3 dn ta3 tail3 tail3 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpb3 dp tb8 tail3 tail3 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpa4 dn ta4 tail4 tail4 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpb4 dp tb7 tail4 tail4 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpa5 dn ta5 tail5 tail5 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpb5 dp tb6 tail5 tail5 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpa6 dn ta6 tail6 tail6 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpb6 dp tb5 tail6 tail6 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpa7 dn ta7 tail7 tail7 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpb7 dp tb4 tail7 tail7 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpa8 dn ta8 tail8 tail8 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpb8 dp tb3 tail8 tail8 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpa9 dn ta9 tail9 tail9 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpb9 dp tb2 tail9 tail9 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpa10 dn ta10 tail10 tail10 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpb10 dp tb1 tail10 tail10 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpa11 dn ta11 tail11 tail11 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpb11 dp tb0 tail11 tail11 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* TAIL RAIL
xtm itail itail vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ master, 20 uA from the bias
xt0 tail0 itail vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 20 uA, V_dsat 0.08 V at 85 C
xt1 tail1 itail vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xt2 tail2 itail vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xt3 tail3 itail vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xt4 tail4 itail vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xt5 tail5 itail vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xt6 tail6 itail vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xt7 tail7 itail vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xt8 tail8 itail vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xt9 tail9 itail vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xt10 tail10 itail vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xt11 tail11 itail vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* LOADS
xlp dp pcm vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 120 uA, V_dsat near 0.2 V for the swing at ss cold
xln dn pcm vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xrd1 dp dmid vss sky130_fd_pr__res_high_po w=1.41 l=24 $ half of R_D, 5.4 kOhm
xrd2 dn dmid vss sky130_fd_pr__res_high_po w=1.41 l=24
.ends
