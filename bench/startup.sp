startup: bias settling after a supply ramp, start-up branch current after settling
.include ../cells/vga.spice
.include fixture.spice
.param ramp_us=1
.csparam ramp_us={ramp_us}
.option num_threads=1

vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vddl vddl 0 pwl(0 0 {ramp_us*1u} {vdd})
vsigp sigp 0 0.45
vsign sign 0 0.45

.save @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xbias.xms.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmsp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbias.xmh.msky130_fd_pr__nfet_01v8[id]
.save v(outp) v(outn)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
let stop = ramp_us*1e-6 + 20e-6
let largest = stop/400
tran 5n $&stop 0 $&largest uic
let reference = abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
let branch = abs(@m.xdut.xbias.xms.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xmsp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xmh.msky130_fd_pr__nfet_01v8[id])
wrdata startup.txt reference branch
rusage everything
.endc
.end
