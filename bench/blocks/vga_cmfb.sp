vga_cmfb block bench
.include corner.spice
.include ../../cells/vga_cmfb.spice
.include ../../cells/vga_outbuf.spice
.option num_threads=1

* SUPPLY AND BIAS
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vicmfb vdd vddcmfb 0
ibias vdd nbias 10u
xmbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the nbias diode
vref vref 0 0.45

* CORE STAND-IN
* The 120 uA sinks are cascoded mirrors rather than ideal sources, so the drain
* nodes cannot run far below ground while the loads are still off at start-up.
xlp dp pcm vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xln dn pcm vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
isink vdd sinkbias 120u
xmsb sinkbias sinkbias 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
vcas cas 0 0.9
xmcp dp cas sp 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmsp sp sinkbias 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmcn dn cas sn 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmsn sn sinkbias 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xrd1 dp dmid 0 sky130_fd_pr__res_high_po w=1.41 l=23.3
xrd2 dn dmid 0 sky130_fd_pr__res_high_po w=1.41 l=23.3
cdp dp 0 250f
cdn dn 0 250f

* OUTPUT BUFFER AND NEXT-STAGE LOAD
xbuf vdd 0 dp dn outp outn nbias vga_outbuf
clp outp 0 0.15p
cln outn 0 0.15p

* CMFB AND LOOP PROBE
* Middlebrook double injection at pcm. vprobe carries the voltage injection and
* iprobe the current injection, each in its own AC run with the other at zero.
* tv = -v(pcmdrv)/v(pcm), ti = -i(vprobe)/(1+i(vprobe)), and the loop gain is
* (tv*ti-1)/(tv+ti+2), which keeps the loading on both sides of the break.
xcmfb vddcmfb 0 outp outn vref nbias pcmdrv dp dn dmid vga_cmfb
vprobe pcmdrv pcm dc 0 ac 0
iprobe 0 pcm dc 0 ac 0

.control
tran 10n 60u
let vcm = (v(outp)+v(outn))/2
meas tran cm_end find vcm at=59u
meas tran cm_early find vcm at=50u
meas tran pcm_end find v(pcm) at=59u
meas tran icmfb find i(vicmfb) at=59u
let cm_err_mv = (cm_end - 0.45)*1000
let cm_drift_mv = (cm_end - cm_early)*1000
let pcm = pcm_end
let icmfb_ua = icmfb*1e6
print cm_err_mv cm_drift_mv pcm icmfb_ua

* Start-up settling runs from the end of the 1 us supply ramp to the last 5 mV crossing.
let cm_dev = abs(vcm - cm_end)
meas tran cm_last when cm_dev=5m cross=last
let cm_settle_us = (cm_last - 1u)*1e6
print cm_settle_us

op
let load_vdsat = abs(@m.xlp.msky130_fd_pr__pfet_01v8[vdsat])
let load_margin_mv = (v(vdd) - v(dp) - load_vdsat - 0.19)*1000
print load_margin_mv
let v_pcasc = v(xcmfb.pcasc)
let v_ncasc = v(xcmfb.ncasc)
let casc_n_margin_mv = (v(xcmfb.p2) - v(xcmfb.c6) - @m.xcmfb.xm6c_1.msky130_fd_pr__nfet_01v8[vdsat])*1000
let casc_p_margin_mv = (v(xcmfb.c8) - v(pcmdrv) - abs(@m.xcmfb.xm8c_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
print v_pcasc v_ncasc casc_n_margin_mv casc_p_margin_mv

alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 10g
let tv = -v(pcmdrv)/v(pcm)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 10g
let ti = -i(vprobe)/(1+i(vprobe))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac dc_gain_db find loop_db at=10
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
print dc_gain_db pm_deg ugf_mhz
.endc
.end
