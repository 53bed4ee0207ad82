gain: control sweep, quasi-static gain, output common mode, headroom margins, trimmed range
.include ../cells/vga.spice
.include fixture.spice
.param vicm=0.45
.csparam vicm={vicm}
.csparam supply={vdd}
.option num_threads=1

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* DIFFERENTIAL SOURCE
vdifference difference 0 dc 0 ac 1
vcommon common 0 {vicm}
esignalp sigp common difference 0 0.5
esignaln sign common difference 0 -0.5

* SATURATION REFERENCES
* Extraction renumbers the devices of the drawn core, so the V_dsat of a tail and
* of a load is read from a copy of each with its gate on the real gate node.
xtailcopy tailcopy xdut.itail 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
vtailcopy tailcopy 0 0.2
xloadcopy loadcopy xdut.pcm vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
vloadcopy loadcopy 0 {vdd - 0.6}

.save v(difference) v(outp) v(outn) v(controldiff) v(vcp) v(vdd)
.save v(xdut.xladdera.vs) v(xdut.ta0) v(xdut.tb0) v(xdut.ta11) v(xdut.tb11) v(xdut.dp) v(xdut.dn)
.save v(xdut.xrouter.dumpp) v(xdut.xcmfb.tail)
.save v(xdut.xcore.tail0) v(xdut.xcore.tail1) v(xdut.xcore.tail2) v(xdut.xcore.tail3)
.save v(xdut.xcore.tail4) v(xdut.xcore.tail5) v(xdut.xcore.tail6) v(xdut.xcore.tail7)
.save v(xdut.xcore.tail8) v(xdut.xcore.tail9) v(xdut.xcore.tail10) v(xdut.xcore.tail11)
.save @m.xdut.xladdera.xmc_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xrouter.xmha_1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xrouter.xmhb_1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xrouter.xmla_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xrouter.xmlb_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xrouter.xmp_2.msky130_fd_pr__pfet_01v8_lvt[vth]
.save @m.xdut.xoutbuf.xmsp_1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcmfb.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xtailcopy.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xloadcopy.msky130_fd_pr__pfet_01v8[vdsat]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noopiter klu

* SCHEDULE
* Every AC run or DC point starts from a cold operating point in sign-off's
* ngspice, so the sweep is one transient. The control ramps from +300 to -300 mV
* under a small positive DC input and back up under a negative one, and the gain
* at each control value is the output difference over the input difference. The
* input grows from 5 to 20 mV toward minimum gain, where the output is small and
* the solver's tolerance would otherwise show as ripple in the gain. The
* router's lag shifts the two ramps in opposite senses, so it cancels to first
* order. States at -300 mV follow, each held long enough to settle: every trim
* code under both inputs (at the 0.45 V input common mode only, where the trim is
* defined) and the four headroom cases of codes 0 and 7 with 50 mV of DC on each input.
let amplitude = 0.02
let negative = -amplitude
let edge = 50e-9
set controlwave = ( 0 0.32 2e-6 0.32 66e-6 -0.32 68e-6 -0.32 132e-6 0.32 133e-6 0.32 138e-6 -0.3 )
set inputwave = ( 0 0.005 2e-6 0.005 66e-6 0.02 67e-6 0.02 67.05e-6 -0.02 68e-6 -0.02 132e-6 -0.005 133e-6 -0.005 138e-6 -0.02 )
set trim2wave = ( 0 $&supply )
set trim1wave = ( 0 0 )
set trim0wave = ( 0 0 )
echo "name code input time" > gain_states.txt
echo "sweep_end 4 0 133e-6" >> gain_states.txt
let trimmed = abs(vicm - 0.45) lt 1e-6
if trimmed
  compose codes values 0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 0 0 7 7
  compose signs values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1
  compose sizes values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 5 5 5 5
  compose holds values 1.5 0.7 1.5 0.7 1.5 0.7 1.5 0.7 1.5 0.7 1.5 0.7 1.5 0.7 1.5 0.7 1.5 1 1.5 1
else
  compose codes values 0 0 7 7
  compose signs values 1 0 0 1
  compose sizes values 5 5 5 5
  compose holds values 1.5 1 1.5 1
end
let start = 141e-6
let previous = negative
let previous2 = supply
let previous1 = 0
let previous0 = 0
let row = 0
while row < length(codes)
  let code = codes[row]
  let b2 = floor(code/4)
  let b1 = floor((code - 4*b2)/2)
  let b0 = code - 4*b2 - 2*b1
  let level = (2*signs[row] - 1)*sizes[row]*amplitude
  let t2 = b2*supply
  let t1 = b1*supply
  let t0 = b0*supply
  let rise = start + edge
  set inputwave = ( $inputwave $&start $&previous $&rise $&level )
  set trim2wave = ( $trim2wave $&start $&previous2 $&rise $&t2 )
  set trim1wave = ( $trim1wave $&start $&previous1 $&rise $&t1 )
  set trim0wave = ( $trim0wave $&start $&previous0 $&rise $&t0 )
  let previous = level
  let previous2 = t2
  let previous1 = t1
  let previous0 = t0
  let start = start + holds[row]*1e-6
  let sample = start - edge
  echo "state$&row $&code $&level $&sample" >> gain_states.txt
  let row = row + 1
end
let stop = start
alter @vcontrol[pwl] = [ $controlwave ]
alter @vdifference[pwl] = [ $inputwave ]
alter @vtrim2[pwl] = [ $trim2wave ]
alter @vtrim1[pwl] = [ $trim1wave ]
alter @vtrim0[pwl] = [ $trim0wave ]

* SWEEP AND STATES
tran 0.1u $&stop 0 0.5u
let vin = v(difference)
let vout = v(outp) - v(outn)
let cm_mv = 1000*((v(outp) + v(outn))/2 - 0.45)
let control = v(controldiff)
wrdata gain_sweep.txt vin vout cm_mv control

* HEADROOM TERMS
let source = supply - v(xdut.xladdera.vs) - 0.1 - abs(@m.xdut.xladdera.xmc_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let top = supply - v(xdut.ta0) - 0.05 - abs(@m.xdut.xrouter.xmha_1.msky130_fd_pr__pfet_01v8[vdsat])
let topb = supply - v(xdut.tb0) - 0.05 - abs(@m.xdut.xrouter.xmhb_1.msky130_fd_pr__pfet_01v8[vdsat])
let bottom = v(xdut.ta11) - 0.05 - abs(@m.xdut.xrouter.xmla_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let bottomb = v(xdut.tb11) - 0.05 - abs(@m.xdut.xrouter.xmlb_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let router = v(vcp) + abs(@m.xdut.xrouter.xmp_2.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(xdut.xrouter.dumpp)
let load = supply - (v(xdut.dp) + v(xdut.dn))/2 - 0.19 - abs(@m.xloadcopy.msky130_fd_pr__pfet_01v8[vdsat])
let sink = (v(outp) + v(outn))/2 - 0.16 - abs(@m.xdut.xoutbuf.xmsp_1.msky130_fd_pr__nfet_01v8[vdsat])
let cmfb = supply - v(xdut.xcmfb.tail) - abs(@m.xdut.xcmfb.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let tail$k = v(xdut.xcore.tail$k) - 0.05 - @m.xtailcopy.msky130_fd_pr__nfet_01v8[vdsat]
end
wrdata gain_margins.txt source top topb bottom bottomb router load sink cmfb tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11

* AC CHECK
* 1 MHz AC at both ends of the control, at the run's own conditions.
echo "vc gain_db" > gain_ac.txt
foreach end 0.3 -0.3
  alter vcontrol dc = $end
  ac lin 1 1e6 1e6
  let gain = db(v(outp) - v(outn))
  echo "$end $&gain" >> gain_ac.txt
end

* TRIM SEARCH
* Minimum gain at every code at 27 C, 1.8 V and 0.45 V input common mode, as a
* tester would trim, under both inputs.
if trimmed
  option temp=27
  alter vdd dc = 1.8
  alter vddl dc = 1.8
  alter vcommon dc = 0.45
  alter vtrim2 dc = 1.8
  alter vcontrol dc = -0.3
  alter @vcontrol[pwl] = [ 0 -0.3 1 -0.3 ]
  set inputwave = ( 0 $&amplitude )
  set trim2wave = ( 0 1.8 )
  set trim1wave = ( 0 0 )
  set trim0wave = ( 0 0 )
  let start = 2e-6
  let previous = amplitude
  let previous2 = 1.8
  let previous1 = 0
  let previous0 = 0
  let row = 0
  while row < 16
    let code = codes[row]
    let b2 = floor(code/4)
    let b1 = floor((code - 4*b2)/2)
    let b0 = code - 4*b2 - 2*b1
    let level = (2*signs[row] - 1)*sizes[row]*amplitude
    let t2 = b2*1.8
    let t1 = b1*1.8
    let t0 = b0*1.8
    let rise = start + edge
    set inputwave = ( $inputwave $&start $&previous $&rise $&level )
    set trim2wave = ( $trim2wave $&start $&previous2 $&rise $&t2 )
    set trim1wave = ( $trim1wave $&start $&previous1 $&rise $&t1 )
    set trim0wave = ( $trim0wave $&start $&previous0 $&rise $&t0 )
    let previous = level
    let previous2 = t2
    let previous1 = t1
    let previous0 = t0
    let start = start + holds[row]*1e-6
    let sample = start - edge
    echo "search$&row $&code $&level $&sample" >> gain_states.txt
    let row = row + 1
  end
  let stop = start
  alter @vdifference[pwl] = [ $inputwave ]
  alter @vtrim2[pwl] = [ $trim2wave ]
  alter @vtrim1[pwl] = [ $trim1wave ]
  alter @vtrim0[pwl] = [ $trim0wave ]
  tran 0.1u $&stop 0 0.5u
  let vin = v(difference)
  let vout = v(outp) - v(outn)
  wrdata gain_search.txt vin vout
end
rusage everything
.endc
.end
