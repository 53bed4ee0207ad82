core: drain pole and stage gain of the gain core at maximum gain
.include ../cells/vga_core.spice
.include ../cells/vga_outbuf.spice
.include ../cells/vga_cmfb.spice
.option num_threads=1

* SUPPLY AND BIAS
* The two bias currents of vga_bias, the nbias one into a copy of its reference
* diode. Sources stand in for the block because a row of this configuration
* fails on a block that has no layout.
vsup vdd 0 {vdd}
itail vdd itail 20u
ibias vdd nbias 10u
xmbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vref vref 0 0.45

* TAPS
* At maximum gain the ladders carry no current, so all taps of a side sit at
* the follower source. Each side is fed through the follower's 250 Ohm.
vtapa sourcea 0 dc 1.05 ac 0
vtapb sourceb 0 dc 1.05 ac 0
rtapa sourcea tapa 250
rtapb sourceb tapb 250

* CORE, OUTPUT STAGE AND CMFB
xdut vdd 0 tapa tapa tapa tapa tapa tapa tapa tapa tapa tapa tapa tapa
+ tapb tapb tapb tapb tapb tapb tapb tapb tapb tapb tapb tapb dp dn itail pcm dmid vga_core
xbuf vdd 0 dp dn outp outn nbias vga_outbuf
xcmfb vdd 0 outp outn vref nbias pcm dp dn dmid vga_cmfb
clp outp 0 0.15p $ next-stage input
cln outn 0 0.15p $ next-stage input

* TEST CURRENTS
iprobep 0 dp dc 0 ac 0
iproben 0 dn dc 0 ac 0

.control
set num_threads=1
op
print v(dp) v(dn) v(outp) v(pcm)

* STAGE GAIN
* Differential drive on the taps, read across the drains at 1 MHz.
alter vtapa acmag=0.5
alter vtapb acmag=0.5
alter vtapb acphase=180
ac dec 10 1e6 1e8
let stage = db(v(dp) - v(dn))
meas ac stage_gain_db find stage at=1e6
print stage_gain_db

* DRAIN POLE
* Differential current into the drains with the taps held. Each node takes 0.5
* of the unit current at half the difference, so 1/(v(dp) - v(dn)) is the
* admittance G + jwC of one drain node in differential mode.
alter vtapa acmag=0
alter vtapb acmag=0
alter iprobep acmag=0.5
alter iproben acmag=0.5
alter iproben acphase=180
ac dec 10 1e6 1e8
let admittance = 1/(v(dp) - v(dn))
let drain_c = imag(admittance)/(2*pi*frequency)*1e15
let drain_r = 1/real(admittance)/1e3
let drain_pole = real(admittance)/imag(admittance)*frequency/1e6
meas ac drain_ff find drain_c at=1e7
meas ac drain_kohm find drain_r at=1e7
meas ac drain_pole_mhz find drain_pole at=1e7
print drain_ff drain_kohm drain_pole_mhz
.endc
.end
