vga_ladder block testbench
.include corner.spice
.include ../../cells/vga_ladder.spice
.include ../../cells/vga_spacing.spice
.option num_threads=1

.param vin_cm=0.45
.param code=4
.param il_on=0

* SUPPLY AND INPUT
vsup vdd 0 {vdd}
vcm src 0 {vin_cm} ac 1
rsrc src in 100

* PBIAS DIODE
xmb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ib pbias 0 20u

* SPACING REFERENCE
iispace vdd ispace 10u
xspace vdd 0 ispace trim2 trim1 trim0 rs vga_spacing
vt2 trim2 0 {vdd*floor(code/4)}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 trim0 0 {vdd*(code-2*floor(code/2))}
vrs rs 0 1.1

* ROUTER CURRENTS
* The router stand-in mirrors the spacing output fifteen times, as the router does at
* minimum gain, so the tap span follows R_u and the replica at every corner.
fitop vdd t0 vrs {15*il_on}
fibot t11 0 vrs {15*il_on}
crouter_top t0 0 270f
crouter_bottom t11 0 190f

xdut vdd 0 in pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 vga_ladder

* GAIN PAIR GATES
* One pair device per tap at its own current, in an isolated p-well tied to its source as in the core.
vpair dpair 0 1.2
xg0 dpair t0 s0 s0 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg1 dpair t1 s1 s1 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg2 dpair t2 s2 s2 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg3 dpair t3 s3 s3 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg4 dpair t4 s4 s4 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg5 dpair t5 s5 s5 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg6 dpair t6 s6 s6 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg7 dpair t7 s7 s7 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg8 dpair t8 s8 s8 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg9 dpair t9 s9 s9 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg10 dpair t10 s10 s10 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg11 dpair t11 s11 s11 sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
is0 s0 0 10u
is1 s1 0 10u
is2 s2 0 10u
is3 s3 0 10u
is4 s4 0 10u
is5 s5 0 10u
is6 s6 0 10u
is7 s7 0 10u
is8 s8 0 10u
is9 s9 0 10u
is10 s10 0 10u
is11 s11 0 10u

.control
let vsup = @vsup[dc]

* Router mirror V_dsat at the headroom corners, ss -40 C for the top and ff 85 C for the bottom
let vdsat_top = 0.08
let vdsat_bottom = 0.10

* MAXIMUM AND MINIMUM GAIN
foreach on 0 1
  alterparam il_on = $on
  reset
  op
  let il_ua = 15e6*i(vrs)*$on
  echo "* input 0.45 V, code 4, I_L = $&il_ua uA"
  let v_s = v(xdut.vs)
  let i_follower_ua = 1e6*@m.xdut.xmf.msky130_fd_pr__pfet_01v8_lvt[id]
  let gm_follower_ms = 1e3*@m.xdut.xmf.msky130_fd_pr__pfet_01v8_lvt[gm]
  print v_s i_follower_ua gm_follower_ms
  print v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)

  ac dec 40 1e6 1e10
  let a_f = mag((v(t5) + v(t6))/2/v(in))[0]
  let rel_t0 = db(v(t0)) - db(v(t0))[0]
  let rel_t11 = db(v(t11)) - db(v(t11))[0]
  meas ac bw_t0_hz when rel_t0=-3
  meas ac bw_t11_hz when rel_t11=-3
  let bw_t0_mhz = bw_t0_hz/1e6
  let bw_t11_mhz = bw_t11_hz/1e6
  print a_f bw_t0_mhz bw_t11_mhz
end

* HIGH INPUT COMMON MODE
alterparam vin_cm = 0.50
alterparam code = 7
alterparam il_on = 1
reset
op
let il_ua = 15e6*i(vrs)
echo "* input 0.50 V, code 7, I_L = $&il_ua uA"
let v_s = v(xdut.vs)
let i_follower_ua = 1e6*@m.xdut.xmf.msky130_fd_pr__pfet_01v8_lvt[id]
let r_u = (v(t0) - v(t11))/(11*il_ua*1e-6)
let vdsat_cs = abs(@m.xdut.xmc_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_cs = (vsup - v_s - 0.05) - (vdsat_cs + 0.05)
let margin_top = (vsup - v(t0) - 0.05) - (vdsat_top + 0.05)
print v_s i_follower_ua r_u vdsat_cs margin_cs margin_top
print v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)

* LOW INPUT COMMON MODE
* V_GS of the centre pair is read from the tap devices, so the tail margin follows the corner.
alterparam vin_cm = 0.40
reset
op
let il_ua = 15e6*i(vrs)
echo "* input 0.40 V, code 7, I_L = $&il_ua uA"
let v_s = v(xdut.vs)
let i_follower_ua = 1e6*@m.xdut.xmf.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_n = (v(t5) - v(s5) + v(t6) - v(s6))/2
let margin_tail = v_s - vgs_n - 0.15
let margin_bottom = (v(t11) - 0.05) - (vdsat_bottom + 0.05)
print v_s i_follower_ua vgs_n margin_tail margin_bottom
print v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)
.endc

.end
