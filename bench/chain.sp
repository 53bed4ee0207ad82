chain: two stages in cascade, gain range and bandwidth at maximum gain
.include ../cells/vga.spice
.include chain_fixture.spice
.option num_threads=1

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vsigp sigp 0 dc 0.45 ac 0.5
vsign sign 0 dc 0.45 ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* MAXIMUM GAIN
ac dec 20 1e6 1e9
let first_db = db(v(midp) - v(midn))
let chain_db = db(v(outp) - v(outn))
wrdata chain_max_response.txt first_db chain_db

* MINIMUM GAIN
alter vcontrol dc = -0.3
ac dec 20 1e6 1e9
let first_db = db(v(midp) - v(midn))
let chain_db = db(v(outp) - v(outn))
wrdata chain_min_response.txt first_db chain_db
rusage everything
.endc
.end
