vga_router block testbench
.include corner.spice
.include ../../cells/vga_router.spice
.option num_threads=1

.param vc_cm=0.45
.param is_tail=14u

* SUPPLY
vsup vdd 0 {vdd}

* CONTROL VOLTAGE
* The floating source vd is centred on vc_cm by the equal resistors, so a single sweep moves vcp and vcn in opposite directions.
vcm cm 0 {vc_cm}
vd vcp_src vcn_src 0
rcmp vcp_src cm 1k
rcmn vcn_src cm 1k
rgp vcp_src vcp 1k
rgn vcn_src vcn 1k

* TAIL CURRENT
itail vdd rs {is_tail}

* LADDER ENDS
vha ha 0 1.3
vhb hb 0 1.3
vla la 0 0.8
vlb lb 0 0.8

xdut vdd 0 vcp vcn rs ha hb la lb vga_router

.control
let vsup = @vsup[dc]
let is_tail = @itail[dc]
let n_ratio = 15

* Worst ladder ends, top at ss -40 C and bottom at ff 85 C
let v_top_worst = vsup - 0.18
let v_bottom_worst = 0.6

foreach cm 0.45 0.30 0.55
  alter @vcm[dc] = $cm
  echo "* vc_cm = $cm"

* STEERING SWEEP
* The sweep runs 300 mV past either end, where an AGC integrator can wind the control.
  dc vd -0.6 0.6 0.005
  let top_a = i(vha)
  let top_b = i(vhb)
  let bot_a = -i(vla)
  let bot_b = -i(vlb)
  let il = (top_a + top_b + bot_a + bot_b)/4
  let last = length(il) - 1
  let low_end = 60
  let high_end = last - 60
  let il_min_gain_ua = 1e6*il[low_end]
  let end_a = (top_a[high_end] + bot_a[high_end] + abs(top_a[high_end] - bot_a[high_end]))/2
  let end_b = (top_b[high_end] + bot_b[high_end] + abs(top_b[high_end] - bot_b[high_end]))/2
  let il_max_gain_ua = 1e6*(end_a + end_b + abs(end_a - end_b))/2
  let il_ratio = il[low_end]/(n_ratio*is_tail)
  let residual_pct = 100*il_max_gain_ua/(1e6*n_ratio*is_tail)
  let mismatch_a_pct = 100*(top_a[low_end] - bot_a[low_end])/il[low_end]
  let mismatch_b_pct = 100*(top_b[low_end] - bot_b[low_end])/il[low_end]
  let step = il[1,last] - il[0,last-1]
* Steps under 1e-4 of full scale are allowed, because the clipped ends are flat only to about 10 nA.
  let monotonic = vecmax(step) le 1e-4*il[low_end]
  print il_min_gain_ua il_max_gain_ua il_ratio residual_pct mismatch_a_pct mismatch_b_pct monotonic

* BEYOND THE ENDS
* Largest change of I_L from its value at the nearer end, as a share of full scale.
  let below = abs(il[0,low_end] - il[low_end])
  let above = abs(il[high_end,last] - il[high_end])
  let beyond_min_gain_pct = 100*vecmax(below)/il[low_end]
  let beyond_max_gain_pct = 100*vecmax(above)/il[low_end]
  print beyond_min_gain_pct beyond_max_gain_pct
  let vc_mv = 1000*(v(vcp) - v(vcn))
  let il_ua = 1e6*il
  let row = 0
  echo "vc_mv il_ua"
  while row le last
    let vc_row = vc_mv[row]
    let il_row = il_ua[row]
    echo "$&vc_row $&il_row"
    let row = row + 20
  end

* OFF SIDE AND ON SIDE AT +-600 MV
* The off side's current is read from its dump diode, fifteen of the side's sixteen units, as a
* share of the tail. The on side
* leaves saturation here at fs 85 C and a 0.30 V common mode, which the dumps make harmless,
* so margin_pair_beyond is printed for reference and checked by nothing.
  alter @vd[dc] = -0.6
  op
  let off_min_gain_pct = 100*16/15*@m.xdut.xmdn_1.msky130_fd_pr__nfet_01v8_lvt[id]/is_tail
  let margin_pair_beyond_low = (v(xdut.sp) - v(xdut.dumpp)) - abs(@m.xdut.xmp_2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  print off_min_gain_pct margin_pair_beyond_low
  alter @vd[dc] = 0.6
  op
  let off_max_gain_pct = 100*16/15*@m.xdut.xmdp_1.msky130_fd_pr__nfet_01v8_lvt[id]/is_tail
  let margin_pair_beyond_high = (v(xdut.sn) - v(xdut.dumpn)) - abs(@m.xdut.xmn_2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  print off_max_gain_pct margin_pair_beyond_high

* TAIL HEADROOM
* The tail node is highest with the control balanced.
  alter @vd[dc] = 0
  op
  let margin_tail = (vsup - v(xdut.tail) - 0.05) - abs(@m.xdut.xmtail_1.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_turn = (v(xdut.ptail) - 0.05) - @m.xdut.xmo_1.msky130_fd_pr__nfet_01v8[vdsat]
  print margin_tail margin_turn

* CUT-OFF AND SATURATION
  alter @vd[dc] = 0.3
  op
  let diode_top_pct = 100*@m.xdut.xmd.msky130_fd_pr__nfet_01v8_lvt[id]/is_tail
  print diode_top_pct
  alter @vd[dc] = -0.3
  op
  let diode_bottom_pct = 100*@m.xdut.xmd.msky130_fd_pr__nfet_01v8_lvt[id]/is_tail
  let sense_off_na = 1e9*@m.xdut.xmns_1.msky130_fd_pr__nfet_01v8_lvt[id]
  let margin_pair = (v(xdut.sp) - v(xdut.dumpp)) - abs(@m.xdut.xmp_2.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - 0.05
  print diode_bottom_pct sense_off_na margin_pair

* MIRROR HEADROOM
  let i_top_nominal = i(vha)
  let i_bottom_nominal = -i(vla)
  set top_nominal = "$&i_top_nominal"
  set bottom_nominal = "$&i_bottom_nominal"
  alter @vha[dc] = v_top_worst
  alter @vla[dc] = v_bottom_worst
  op
  let vdsat_top = abs(@m.xdut.xmha_1.msky130_fd_pr__pfet_01v8[vdsat])
  let vdsat_bottom = @m.xdut.xmla_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin_top = (vsup - v_top_worst - 0.05) - (vdsat_top + 0.05)
  let margin_bottom = (v_bottom_worst - 0.05) - (vdsat_bottom + 0.05)
  let droop_top_pct = 100*(1 - i(vha)/$top_nominal)
  let droop_bottom_pct = 100*(1 + i(vla)/$bottom_nominal)
  let mismatch_worst_pct = 200*(i(vha) + i(vla))/(i(vha) - i(vla))
  let v_rs = v(rs)
  let v_tail = v(xdut.tail)
  let v_ngate = v(xdut.ngate)
  let v_pgate = v(xdut.pgate)
  print vdsat_top vdsat_bottom margin_top margin_bottom droop_top_pct droop_bottom_pct mismatch_worst_pct
  print v_rs v_tail v_ngate v_pgate
  alter @vha[dc] = 1.3
  alter @vla[dc] = 0.8
  alter @vd[dc] = 0
end
.endc

.end
