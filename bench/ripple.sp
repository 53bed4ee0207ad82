ripple: incremental gain ripple at minimum gain over +-100 mV, code 4, under mismatch
.include ../cells/vga.spice
.include fixture.spice
.param vc=-0.3
.option num_threads=1

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vdifference difference 0 dc -0.11 pwl(0 -0.11 1u -0.11 11u 0.11)
vcommon common 0 0.45
esignalp sigp common difference 0 0.5
esignaln sign common difference 0 -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu

* INPUT RAMP
* A DC sweep would start every point from a cold operating point in sign-off's
* ngspice, so the input ramps slowly in a transient instead.
tran 0.1u 11u 0 0.1u
let vin = v(difference)
let vout = v(outp) - v(outn)
wrdata ripple.txt vin vout
rusage everything
.endc
.end
