bw: response at maximum gain into the load stage
.include ../cells/vga.spice
.include fixture.spice
.param detail=1
.csparam detail={detail}
.option num_threads=1

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vsigp sigp 0 dc 0.45 ac 0.5
vsign sign 0 dc 0.45 ac -0.5

* DRAIN NODE PROBE
* Equal and opposite currents into dp and dn read the capacitance of one drain
* node, the coupling between them counted twice as the differential signal sees it.
idrainp 0 xdut.dp dc 0 ac 0
idrainn 0 xdut.dn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1e6 2e9
let gain_db = db(v(outp) - v(outn))
wrdata bw_response.txt gain_db

* DETAIL
* Each AC run costs a cold operating point, so the drain capacitance and the
* minimum-gain response are taken in the runs at the corner's own conditions only.
if detail
  alter vsigp ac = 0
  alter vsign ac = 0
  alter idrainp ac = 1
  alter idrainn ac = -1
  ac lin 1 10e6 10e6
  let dp_cap_ff = 1e15*imag(1/v(xdut.dp))/(2*pi*10e6)
  echo "dp_cap_ff = $&dp_cap_ff"

* RESPONSE AT MINIMUM GAIN
  alter idrainp ac = 0
  alter idrainn ac = 0
  alter vsigp ac = 0.5
  alter vsign ac = -0.5
  alter vcontrol dc = -0.3
  ac dec 40 1e6 2e9
  let gain_db = db(v(outp) - v(outn))
  wrdata bw_min_response.txt gain_db
end
rusage everything
.endc
.end
