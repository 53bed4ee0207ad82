ends: gain beyond both ends of the control, from +600 to -600 mV and back
.include ../cells/vga.spice
.include fixture.spice
.option num_threads=1

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* DIFFERENTIAL SOURCE
vdifference difference 0 dc 0
vcommon common 0 0.45
esignalp sigp common difference 0 0.5
esignaln sign common difference 0 -0.5

.save v(difference) v(outp) v(outn) v(controldiff)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noopiter klu

* SWEEP
* One transient, as in the gain bench: the control ramps from +620 to -620 mV under
* a positive DC input and back under a negative one, so the router's lag cancels to
* first order. The ramp runs at 20 mV/us, twice the gain bench's rate, to keep the run
* short. The input grows from 5 to 20 mV toward minimum gain, as in the gain bench, but
* only between the control ends (18 to 48 us and 82 to 112 us). Beyond them it is held,
* because the amplifier's own compression would otherwise read as a change of gain.
set controlwave = ( 0 0.62 2e-6 0.62 64e-6 -0.62 66e-6 -0.62 128e-6 0.62 130e-6 0.62 )
set inputwave = ( 0 0.005 18e-6 0.005 48e-6 0.02 65e-6 0.02 65.05e-6 -0.02 82e-6 -0.02 112e-6 -0.005 130e-6 -0.005 )
alter @vcontrol[pwl] = [ $controlwave ]
alter @vdifference[pwl] = [ $inputwave ]
tran 0.1u 130u 0 0.5u
let vin = v(difference)
let vout = v(outp) - v(outn)
let control = v(controldiff)
wrdata ends_sweep.txt vin vout control
rusage everything
.endc
.end
