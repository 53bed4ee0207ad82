chain_overload: 1 Vpp 10 MHz burst into two stages in cascade at maximum gain
.include ../cells/vga.spice
.include chain_fixture.spice
.option num_threads=1

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* BURST
* Three whole cycles, 1 Vpp differential, from 0.2 us. A second sine of opposite
* sign from 0.5 us cancels the first, so the burst starts and ends at a zero
* crossing with no step, and both ends are time steps of the run.
vburststart burst burstend dc 0 sin(0 0.5 10meg 0.2u)
vburstend burstend 0 dc 0 sin(0 -0.5 10meg 0.5u)
vcommon common 0 0.45
esignalp sigp common burst 0 0.5
esignaln sign common burst 0 -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 3u 0 20n
let input_cm = (v(midp) + v(midn))/2
let burst_in = v(burst)
let chain_p = v(outp)
let chain_n = v(outn)
wrdata chain_overload.txt burst_in input_cm chain_p chain_n
rusage everything
.endc
.end
