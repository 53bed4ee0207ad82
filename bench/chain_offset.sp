chain_offset: DC offset of two stages in cascade at maximum gain
.include ../cells/vga.spice
.include chain_fixture.spice
.option num_threads=1

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vsigp sigp 0 dc 0.45
vsign sign 0 dc 0.45

.control
set num_threads=1
op
let first = 1000*(v(midp) - v(midn))
let second = 1000*(v(outp) - v(outn))
let offset = abs(second)
let input_cm = 1000*((v(midp) + v(midn))/2 - 0.45)
echo "first_output_mv = $&first"
echo "second_output_mv = $&second"
echo "second_input_cm_mv = $&input_cm"
echo "offset_mv = $&offset"
rusage everything
.endc
.end
