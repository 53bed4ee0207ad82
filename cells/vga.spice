.subckt vga vdd vss inp inn outp outn vcp vcn vref trim2 trim1 trim0

* BIAS AND SPACING
xbias vdd vss itail ispace pbias nbias vga_bias
xspacing vdd vss ispace trim2 trim1 trim0 rs vga_spacing

* INPUT FOLLOWERS AND LADDERS
* The router feeds I_L into each ladder top and takes it out of each bottom.
xrouter vdd vss vcp vcn rs ta0 tb0 ta11 tb11 vga_router
xladdera vdd vss inp pbias ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 vga_ladder
xladderb vdd vss inn pbias tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 vga_ladder

* GAIN CORE
xcore vdd vss ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 dp dn itail pcm dmid vga_core

* OUTPUT AND COMMON MODE
xoutbuf vdd vss dp dn outp outn nbias vga_outbuf
xcmfb vdd vss outp outn vref nbias pcm dp dn dmid vga_cmfb

* WIRING BETWEEN BLOCKS
cwire_pbias pbias vss 40f $ runs to both ladders
cwire_nbias nbias vss 30f
cwire_pcm pcm vss 20f
cwire_run_dp dp vss 10f $ core to output follower
cwire_run_dn dn vss 10f
cwire_clamp_dp dp vss 5f $ core to the clamps beside it
cwire_clamp_dn dn vss 5f
cwire_dmid dmid vss 5f
.ends
