function: 10 MHz tone from power-up, control stepped from maximum to minimum gain
.include ../cells/vga.spice
.include fixture.spice
.option num_threads=1

* SUPPLY RAMP AND CONTROL STEP
vdd vdd 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vdd})
vsigp sigp 0 dc 0.45 sin(0.45 5m 10meg)
vsign sign 0 dc 0.45 sin(0.45 -5m 10meg)

.control
set num_threads=1
option klu
alterparam vc_after = -0.3
alterparam step_at = 4u
reset
tran 2.5n 6u 0 2.5n uic
let vout = v(outp) - v(outn)
meas tran swing_max_gain pp vout from=3.5u to=4u
meas tran swing_min_gain pp vout from=5.5u to=6u
let span = 20*log10(swing_max_gain/swing_min_gain)
echo "span_db = $&span"
rusage everything
.endc
.end
