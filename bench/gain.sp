gain: control sweep, 1 MHz gain, output common mode, headroom margins, trimmed range
.include ../cells/vga.spice
.include fixture.spice
.param vicm=0.45 tone=0
.csparam vicm={vicm}
.option num_threads=1

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* DIFFERENTIAL SOURCE
vdifference difference 0 dc 0 ac 1 sin(0 {tone} 1meg)
vcommon common 0 {vicm}
esignalp sigp common difference 0 0.5
esignaln sign common difference 0 -0.5
btemperature benchtemp 0 v=temper

* SATURATION REFERENCES
* Extraction renumbers the devices of the drawn core, so the V_dsat of a tail and
* of a load is read from a copy of each, biased from the run's own tail current.
itailcopy vdd tailcopy dc 20u
xtailcopy tailcopy tailcopy 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
iloadcopy loadcopy 0 dc 120u
xloadcopy loadcopy loadcopy vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noopiter
op
setplot const
let runtemp = op1.v(benchtemp)
let supply = op1.v(vdd)
let commonmode = op1.v(common)
* Scalars live in the constant plot, so each new analysis leaves them in place.
foreach name step vc gain diffin margin margin_mv bit search b2 b1 b0 t2 t1 t0 low_gain room lowest tailcurrent loadcurrent
  let $name = 0
end
foreach name source top topb tail tailb bottom bottomb router load sink cmfbtail
  let $name = 0
end

* CONTROL SWEEP AT CODE 4
* The control falls from +300 to -300 mV in 5 mV steps under a 2 mV, 1 MHz
* differential tone, and the last period of each 2 us step gives the gain there.
* A DC or AC run per step would cost a cold operating point each (0.8 s), because
* sign-off's ngspice runs in HSPICE mode. AC runs every 50 mV check the tone sweep.
alterparam tone = 2m
alterparam stairs_start = 1u
reset
tran 40n 243u 0 40n
let vin = v(difference)
let vout = v(outp) - v(outn)
let cm_mv = 1000*((v(outp) + v(outn))/2 - 0.45)
let control = v(controldiff)
wrdata gain_sweep.txt vin vout cm_mv control
alterparam tone = 0
alterparam stairs_start = 1
reset
echo "vc gain_db" > gain_ac.txt
let step = 0
while step < 13
  let vc = 0.3 - step*0.05
  alter vcontrol dc = $&vc
  ac lin 1 1e6 1e6
  let gain = db(v(outp) - v(outn))
  echo "$&vc $&gain" >> gain_ac.txt
  let step = step + 1
end
alter vcontrol dc = -0.3

* HEADROOM MARGINS
* Minimum gain, codes 0 and 7, 50 mV of DC on each input in both senses.
let tailcurrent = abs(@m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id])
let loadcurrent = 6*tailcurrent
alter itailcopy dc = $&tailcurrent
alter iloadcopy dc = $&loadcurrent
let margin = 1
foreach code 0 7
  let bit = $code/7*supply
  alter vtrim2 dc = $&bit
  alter vtrim1 dc = $&bit
  alter vtrim0 dc = $&bit
  foreach sense 1 -1
    let diffin = $sense*0.1
    alter vdifference dc = $&diffin
    op
    let source = supply - v(xdut.xladdera.vs) - 0.1 - abs(@m.xdut.xladdera.xmc_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let top = supply - v(xdut.ta0) - 0.05 - abs(@m.xdut.xrouter.xmha_1.msky130_fd_pr__pfet_01v8[vdsat])
    let topb = supply - v(xdut.tb0) - 0.05 - abs(@m.xdut.xrouter.xmhb_1.msky130_fd_pr__pfet_01v8[vdsat])
    let tail = 1
    let lowest = 1
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11
      let room = v(xdut.xcore.tail$k) - 0.05 - @m.xtailcopy.msky130_fd_pr__nfet_01v8[vdsat]
      if room < tail
        let tail = room
        let tailb = $k
      end
      if v(xdut.xcore.tail$k) < lowest
        let lowest = v(xdut.xcore.tail$k)
      end
    end
    let bottom = v(xdut.ta11) - 0.05 - abs(@m.xdut.xrouter.xmla_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let bottomb = v(xdut.tb11) - 0.05 - abs(@m.xdut.xrouter.xmlb_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let router = v(vcp) + abs(@m.xdut.xrouter.xmp_2.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(xdut.xrouter.ngate)
    let load = supply - (v(xdut.dp) + v(xdut.dn))/2 - 0.19 - abs(@m.xloadcopy.msky130_fd_pr__pfet_01v8[vdsat])
    let sink = (v(outp) + v(outn))/2 - 0.16 - abs(@m.xdut.xoutbuf.xmsp_1.msky130_fd_pr__nfet_01v8[vdsat])
    let cmfbtail = supply - v(xdut.xcmfb.tail) - abs(@m.xdut.xcmfb.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo "margins code $code sense $sense: source $&source top $&top $&topb tail $&tail (pair $&tailb, lowest tail node $&lowest V) bottom $&bottom $&bottomb router $&router load $&load sink $&sink cmfb $&cmfbtail"
    foreach item source top topb tail bottom bottomb router load sink cmfbtail
      if $item < margin
        let margin = $item
      end
    end
  end
end
let margin_mv = 1000*margin
echo "margin_mv = $&margin_mv"
alter vdifference dc = 0

* TRIM CODES
* Minimum gain at every code, at 27 C, 1.8 V and 0.45 V input common mode for the
* trim search as a tester would run it, and at the run's own temperature and supply for the range at the
* code that the search picks.
echo "code search_db min_gain_db" > gain_codes.txt
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor(($code - 4*b2)/2)
  let b0 = $code - 4*b2 - 2*b1
  let t2 = b2*1.8
  let t1 = b1*1.8
  let t0 = b0*1.8
  alter vtrim2 dc = $&t2
  alter vtrim1 dc = $&t1
  alter vtrim0 dc = $&t0
  alter vdd dc = 1.8
  alter vddl dc = 1.8
  alter vcommon dc = 0.45
  option temp=27
  ac lin 1 1e6 1e6
  let search = db(v(outp) - v(outn))
  let t2 = b2*supply
  let t1 = b1*supply
  let t0 = b0*supply
  alter vtrim2 dc = $&t2
  alter vtrim1 dc = $&t1
  alter vtrim0 dc = $&t0
  alter vdd dc = $&supply
  alter vddl dc = $&supply
  alter vcommon dc = $&commonmode
  option temp=$&runtemp
  ac lin 1 1e6 1e6
  let low_gain = db(v(outp) - v(outn))
  echo "$code $&search $&low_gain" >> gain_codes.txt
end
rusage everything
.endc
.end
