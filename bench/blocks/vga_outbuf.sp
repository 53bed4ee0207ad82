vga_outbuf block bench
.include corner.spice
.include ../../cells/vga_outbuf.spice
.option num_threads=1
.param vdrain=1.2

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd nbias 10u
xmbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the nbias diode

* CORE STAND-IN
* Each drain node is driven through the core's 5.5 kOhm output resistance and
* carries the 250 fF drain capacitance. vgp and vgn only measure gate current.
vsp srcp 0 dc {vdrain} ac 0.5
vsn srcn 0 dc {vdrain} ac -0.5
rsp srcp dp 5.5k
rsn srcn dn 5.5k
cdp dp 0 250f
cdn dn 0 250f
vgp dp gp 0
vgn dn gn 0

* NEXT-STAGE LOAD AND CMFB SENSE
xbuf vdd 0 gp gn outp outn nbias vga_outbuf
clp outp 0 0.15p
cln outn 0 0.15p
xrsp outp cm 0 sky130_fd_pr__res_high_po w=0.35 l=54
xrsn outn cm 0 sky130_fd_pr__res_high_po w=0.35 l=54
ccm cm 0 50f

.control
* Set the drain level so that the outputs sit at the 0.45 V held by the CMFB.
op
let vset = 0.45 + v(dp) - v(outp)
alterparam vdrain = $&vset
reset
op
let vset = 0.45 + v(dp) - v(outp)
alterparam vdrain = $&vset
reset
op
let vout = v(outp)
let vgs_o = v(dp) - v(outp)
let isink_ua = @m.xbuf.xmsp_1.msky130_fd_pr__nfet_01v8[id]*1e6
let vdsat_sink = @m.xbuf.xmsp_1.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin_mv = (0.45 - 0.11 - vdsat_sink - 0.05)*1000
print vout vgs_o isink_ua sink_margin_mv

ac dec 40 100k 10g
let gain = v(outp,outn)/v(gp,gn)
let gain_db = db(gain)
let total_db = db(v(outp,outn))
let gain_mag = mag(gain)
let cin = imag(i(vgp)/v(gp))/(2*pi*frequency)*1e15
meas ac a_o find gain_mag at=1e6
meas ac a_o_db find gain_db at=1e6
meas ac total_ref find total_db at=1e6
meas ac f_follower when gain_db=a_o_db-3
meas ac f_total when total_db=total_ref-3
meas ac cin_ff find cin at=10e6
let bw_mhz = f_follower/1e6
let bw_total_mhz = f_total/1e6
print a_o bw_mhz bw_total_mhz cin_ff
.endc
.end
