power: supply power of the amplifier alone at both gain ends
.include ../cells/vga.spice
.include fixture.spice
.option num_threads=1
.csparam supply={vdd}

* SUPPLIES
* The load stage has its own supply, so vdd reads the amplifier alone.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vsigp sigp 0 dc 0.45 sin(0.45 2m 10meg)
vsign sign 0 dc 0.45 sin(0.45 -2m 10meg)

.control
set num_threads=1
option klu
tran 5n 1u 0 5n
meas tran current_max_gain avg i(vdd) from=0.5u to=1u
meas tran current_load avg i(vddl) from=0.5u to=1u
let max_gain_mw = -1000*supply*current_max_gain
let load_stage_mw = -1000*supply*current_load
alterparam vc=-0.3
reset
tran 5n 1u 0 5n
meas tran current_min_gain avg i(vdd) from=0.5u to=1u
let min_gain_mw = -1000*supply*current_min_gain
let supply_mw = max(tran1.max_gain_mw, min_gain_mw)
echo "max_gain_mw = $&tran1.max_gain_mw"
echo "min_gain_mw = $&min_gain_mw"
echo "load_stage_mw = $&tran1.load_stage_mw"
echo "supply_mw = $&supply_mw"
rusage everything
.endc
.end
