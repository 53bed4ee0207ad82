vga_bias block bench
.include corner.spice
.include ../../cells/vga_bias.spice
.option num_threads=1
.param ramp_us=1

* SUPPLY
vsup vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vidd vdd vdd_bias 0
xbias vdd_bias 0 itail ispace pbias nbias vga_bias

* LOADS
* Every load repeats the input devices of the stage it feeds.
vitail itail itail_load 0
xmtail itail_load itail_load 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ core tail master
vispace ispace ispace_load 0
xmspace_1 ispace_load ispace_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ spacing input mirror
xmspace_2 ispace_load ispace_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmspace_3 ispace_load ispace_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmspace_4 ispace_load ispace_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmploada_1 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ladder A current source
xmploada_2 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_3 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_4 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_5 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_6 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_7 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_8 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_9 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_10 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_11 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_12 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_13 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_14 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_15 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_16 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_17 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_18 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_19 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_20 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_21 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploada_22 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_1 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ladder B current source
xmploadb_2 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_3 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_4 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_5 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_6 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_7 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_8 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_9 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_10 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_11 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_12 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_13 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_14 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_15 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_16 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_17 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_18 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_19 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_20 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_21 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmploadb_22 pload pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpload pload 0 pwl(0 0 {ramp_us*1u} 1.0)
xmnloadp_1 nload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outp sink
xmnloadp_2 nload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnloadp_3 nload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnloadp_4 nload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnloadp_5 nload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnloadp_6 nload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnloadn_1 nload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outn sink
xmnloadn_2 nload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnloadn_3 nload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnloadn_4 nload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnloadn_5 nload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnloadn_6 nload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vnload nload 0 pwl(0 0 {ramp_us*1u} 0.45)
xmncmfb_1 ncmfb nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CMFB bias and boost sinks
xmncmfb_2 ncmfb nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vncmfb ncmfb 0 pwl(0 0 {ramp_us*1u} 0.9)

.save v(pbias) v(nbias) v(itail) v(ispace) i(vidd) i(vitail) i(vispace) i(vpload) i(vnload) i(vncmfb)
.save @m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xbias.xms.msky130_fd_pr__nfet_01v8[id]
.save @m.xbias.xmsp.msky130_fd_pr__pfet_01v8[id]
.save @m.xbias.xmh.msky130_fd_pr__nfet_01v8[id]

.control
foreach ramp 1 1000
  alterparam ramp_us = $ramp
  reset
  let tstop = ($ramp + 40) * 1e-6
  tran 2n $&tstop 0 20n
  let iref = abs(@m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
  let last = length(iref) - 1
  let ifinal = iref[last]
  let dev = abs(iref / ifinal - 1)
  meas tran tlate when dev=0.01 cross=last
  let settle_us = tlate * 1e6 - $ramp
  if settle_us < 0
    let settle_us = 0
  end
  let istart = abs(@m.xbias.xms.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xbias.xmsp.msky130_fd_pr__pfet_01v8[id])
  let istart = istart + abs(@m.xbias.xmh.msky130_fd_pr__nfet_01v8[id])
  let startup_share = istart[last] / ifinal
  let iref_ua = ifinal * 1e6
  let itail_ua = i(vitail)[last] * 1e6
  let ispace_ua = i(vispace)[last] * 1e6
  let pload_ua = i(vpload)[last] * 1e6
  let nload_ua = -i(vnload)[last] * 1e6
  let ncmfb_ua = -i(vncmfb)[last] * 1e6
  let idd_ua = i(vidd)[last] * 1e6
  let v_itail = v(itail)[last]
  let v_ispace = v(ispace)[last]
  let v_pbias = v(pbias)[last]
  let v_nbias = v(nbias)[last]
  echo "* supply ramp $ramp us"
  print settle_us iref_ua itail_ua ispace_ua pload_ua nload_ua ncmfb_ua idd_ua startup_share
  print v_itail v_ispace v_pbias v_nbias
end
.endc
.end
