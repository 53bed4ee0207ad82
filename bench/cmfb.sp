cmfb: common-mode loop gain and phase margin, loop broken at pcm
.include fixture.spice
.option num_threads=1

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vsigp sigp 0 dc 0.45
vsign sign 0 dc 0.45

* AMPLIFIER WITH THE LOOP OPEN AT PCM
* The same blocks as the top cell, with the CMFB output reaching the loads only
* through the probe. vprobe carries the voltage injection and iprobe the current
* injection, each in its own AC run (Middlebrook double injection).
.subckt vga vdd vss inp inn outp outn vcp vcn vref trim2 trim1 trim0
xbias vdd vss itail ispace pbias nbias vga_bias
xspacing vdd vss ispace trim2 trim1 trim0 rs vga_spacing
xrouter vdd vss vcp vcn rs ta0 tb0 ta11 tb11 vga_router
xladdera vdd vss inp pbias ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 vga_ladder
xladderb vdd vss inn pbias tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 vga_ladder
xcore vdd vss ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 dp dn itail pcm dmid vga_core
xoutbuf vdd vss dp dn outp outn nbias vga_outbuf
xcmfb vdd vss outp outn vref nbias pcmdrive dp dn dmid vga_cmfb
vprobe pcmdrive pcm dc 0 ac 0
iprobe vss pcm dc 0 ac 0
cwire_pbias pbias vss 40f
cwire_nbias nbias vss 30f
cwire_pcm pcm vss 20f
cwire_run_dp dp vss 10f
cwire_run_dn dn vss 10f
cwire_clamp_dp dp vss 5f
cwire_clamp_dn dn vss 5f
cwire_dmid dmid vss 5f
.ends

.control
set num_threads=1
op
let cm_err_mv = 1000*((v(outp) + v(outn))/2 - 0.45)
alter @v.xdut.vprobe[acmag] = 1
ac dec 20 10 1g
let tv = -v(xdut.pcmdrive)/v(xdut.pcm)
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac dec 20 10 1g
let ti = -i(v.xdut.vprobe)/(1 + i(v.xdut.vprobe))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac dc_gain_db find loop_db at=10
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_deg at=ugf
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_loop_gain_db = $&dc_gain_db"
rusage everything
.endc
.end
