rejection: common-mode input and supply to differential output at maximum gain
.include ../cells/vga.spice
.include fixture.spice
.option num_threads=1

* The load stage keeps its own quiet supply vddl, so only the amplifier's vdd is driven.
vdd vdd 0 dc {vdd} ac 0
vddl vddl 0 {vdd}
vsigp sigp 0 dc 0.45 ac 1
vsign sign 0 dc 0.45 ac 1

.control
set num_threads=1

* COMMON MODE
ac lin 6 10e6 60e6
let response = db(v(outp) - v(outn))
meas ac cm_to_diff_db find response at=10e6
meas ac cm_to_diff_60mhz_db find response at=60e6

* SUPPLY
alter vsigp ac = 0
alter vsign ac = 0
alter vdd ac = 1
ac lin 6 10e6 60e6
let response = db(v(outp) - v(outn))
meas ac supply_to_diff_db find response at=10e6
meas ac supply_to_diff_60mhz_db find response at=60e6
rusage everything
.endc
.end
