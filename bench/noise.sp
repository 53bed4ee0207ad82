noise: input-referred noise at maximum gain, 200 Ohm source included
.include ../cells/vga.spice
.include fixture.spice
.option num_threads=1

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* DIFFERENTIAL SOURCE
* The split into two halves is noiseless, so the 100 Ohm resistors are the only source noise.
vsignal signal 0 dc 0 ac 1
vcommon common 0 0.45
esignalp sigp common signal 0 0.5
esignaln sign common signal 0 -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(outp,outn) vsignal lin 3 9.9e6 10.1e6 1
setplot noise1
let density = inoise_spectrum[1]*1e9
echo "in_nv = $&density"
setplot noise2
print all > noise_contributions.txt

* WIDE SPECTRUM
* Runs after the 10 MHz figure and writes only the spectrum, so in_nv is unchanged.
noise v(outp,outn) vsignal dec 10 1e5 1e9
setplot noise3
wrdata noise_spectrum.txt inoise_spectrum
rusage everything
.endc
.end
