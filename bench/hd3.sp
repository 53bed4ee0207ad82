hd3: third harmonic at 10 MHz and 160 mVpp differential output, both gain ends
.include ../cells/vga.spice
.include fixture.spice
.option num_threads=1

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vsigp sigp 0 dc 0.45 ac 0.5 sin(0.45 0.5m 10meg)
vsign sign 0 dc 0.45 ac -0.5 sin(0.45 -0.5m 10meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4 klu

* Each end sets its input from a 10 MHz AC run for 160 mVpp out. The sources and
* the control are altered in place, because a reset would parse the deck again.

* MAXIMUM GAIN
ac lin 1 10meg 10meg
let half = 0.04/abs(v(outp) - v(outn))
let negative = -half
alter @vsigp[sin] = [ 0.45 $&half 10meg ]
alter @vsign[sin] = [ 0.45 $&negative 10meg ]
tran 1n 450n 0 1n
let vout = v(outp) - v(outn)
wrdata hd3_max_gain.txt vout

* MINIMUM GAIN
alter vcontrol dc = -0.3
alter @vcontrol[pwl] = [ 0 -0.3 1 -0.3 ]
ac lin 1 10meg 10meg
let half = 0.04/abs(v(outp) - v(outn))
let negative = -half
alter @vsigp[sin] = [ 0.45 $&half 10meg ]
alter @vsign[sin] = [ 0.45 $&negative 10meg ]
tran 1n 450n 0 1n
let vout = v(outp) - v(outn)
wrdata hd3_min_gain.txt vout
rusage everything
.endc
.end
