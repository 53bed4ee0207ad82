.subckt vga_outbuf vdd vss dp dn outp outn nbias

* FOLLOWERS
* Each follower sits in its own isolated p-well tied to its output, which removes
* the body effect. That gave 1 dB of gain and, at half the width, the drains lost
* 24 fF each, which the chain's bandwidth at ss_cold needed.
xmfp vdd dp outp outp sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 60 uA, no body effect
xmfn vdd dn outn outn sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 60 uA, no body effect

* SINKS
xmsp_1 outp nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6 $ 6 copies of the nbias diode, 60 uA
xmsn_1 outn nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6 $ 6 copies of the nbias diode, 60 uA

cwire_outp outp vss 10f
cwire_outn outn vss 10f
cwell_outp outp vdd 10f $ isolated p-well to deep n-well, estimated
cwell_outn outn vdd 10f

.ends
