# saaladdervga

saaladdervga is a 1.8 V variable-gain IF amplifier on SKY130 for the AGC loop of a
receiver, delivered as hard IP. It is one multi-tanh transconductance stage: twelve
nfet_01v8 differential pairs are cross-coupled to the taps of two centre-tapped
res_high_po ladders, each hung from a pfet_01v8_lvt source follower driven by the
input. A current router pushes a current I_L into each ladder top and pulls it out
of each bottom, so the taps carry no DC load and the followers keep a constant
current. Pair k sees an offset of (11 - 2k) I_L R_u. At I_L = 0 all pairs act in
parallel and the gain is highest. As I_L grows the pairs spread over a wider input
range and the gain falls. The full-scale ladder current comes from a replica of
the pair device (dV_GS across a string of the ladder's own unit resistor), so the
offset spacing tracks the pair's curve width over process and temperature. A 3-bit
static trim scales it.

The amplifier is specified for 12 dB of gain range below an 18 dB maximum, 60 MHz of
bandwidth into a second stage, and an input common mode of 0.40 to 0.50 V, so one
stage drives the next. The datasheet is `doc/datasheet.md`.

The amplifier has no logic. The trim is three static pins, so there is no logic
bench, reset test, digital flow or logic fault.

## Block diagram

```
 inp --> [vga_ladder A: follower, centre-tapped ladder] ta0..ta11 --+--> [vga_core: 12 pairs, tails,] dp/dn --> [vga_outbuf] --> outp/outn
 inn --> [vga_ladder B: follower, centre-tapped ladder] tb0..tb11 --+    [ PMOS loads, R_D          ]              |
           I_L into ta0/tb0, out of ta11/tb11 <-- [vga_router] <-- vcp/vcn          ^ pcm                             |
                                                        ^ rs                          [vga_cmfb] <-- vref, outp/outn <--+
 trim2..0 --> [vga_spacing: pair replica, R_S, trimmed mirror] --> rs
              [vga_bias: beta multiplier, start-up] --> itail, ispace, pbias, nbias
```

Each block is one hand-written SPICE subcircuit in `cells/`, and `cells/vga.spice`
connects them.

The gain core, vga_core, is the one block drawn. Its twelve pairs sit in isolated
p-wells along the middle row, the tails below them and the PMOS loads and R_D
above (plotted from the GDS that `make layout` writes, by `make layout-png`):

![vga_core layout](doc/vga_core_layout.png)

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | signal, common mode 0.40 to 0.50 V |
| outp, outn | output | in phase with inp, common mode at vref |
| vcp, vcn | input | gain control, vc = v(vcp) - v(vcn) from -300 mV (minimum gain) to +300 mV (maximum gain), common mode 0.30 to 0.55 V; the gain holds its end value out to +-600 mV |
| vref | input | output common-mode reference, 0.45 V |
| trim2, trim1, trim0 | input | static CMOS trim code, default 3'b100 |

## Results

Every row below is from the clean-clone CI run of commit 40bd986 (`.ci/run` with an
empty HOME, 9 minutes on 8 cores). `signoff/vga.toml` ended in SIGNOFF OPEN: 29 of
its 30 items passed, the 3 planted faults were caught, and the one failure,
chain_offset, is on the pending list. `signoff/vga_core.toml` ended in SIGNOFF PASS.
vga_core is simulated from its Magic extraction (capacitance only) and every other
block from its schematic, so every figure holds the drawn core. Sign-off's own table
labels these rows "schematic", although the netlist it simulates holds the extracted
core. The Model column gives the Verilog-A model's worst figure over the corners, at
code 4, from the same run's model bench, for the rows that the model reports.

The corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high resistance),
ff_hot (ff, 85 C, 1.98 V, low resistance), and two process crossings of our own,
fs_hot (fast PMOS, slow NMOS, 85 C, 1.62 V) and sf_cold (fast NMOS, slow PMOS,
-40 C, 1.62 V). Rows with conditions also sweep supply, temperature and input
common mode at each corner. Each corner column is the worst figure at that corner.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | sf_cold | Worst | Where | Model |
|---|---|---|---|---|---|---|---|---|---|
| Gain span of a 10 MHz tone from power-up, whole amplifier, typical corner | >= 12 dB | 13.54 |  |  |  |  | 13.54 | tt |  |
| Gain span of a 10 MHz tone from power-up, whole amplifier | >= 12 dB | 13.54 | 13.3 | 13.47 | 13.32 | 13.19 | 13.19 | sf_cold |  |
| Gain monotonic in the control over the supply, temperature and input common-mode ranges | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | tt temp=-40 vdd=1.62 vicm=0.4 |  |
| Output common mode from the 0.45 V reference, over the whole gain sweep | <= 30 mV | 3.44 | 3.439 | 3.444 | 7.61 | 3.602 | 7.61 | fs_hot temp=-40 vdd=1.62 vicm=0.4 |  |
| Gain range, extracted core | >= 12 dB | 13.6 | 12.8 | 13.53 | 13.43 | 13.24 | 12.8 | ss_cold | 13.08 (sf_cold) |
| Gain range, extracted core (stretch) | >= 15 dB | 13.6 | 12.8 | 13.53 | 13.43 | 13.24 | 12.8 | ss_cold | 13.08 (sf_cold) |
| Maximum gain, loaded by a second stage, extracted core | >= 18 dB | 20.44 | 19.45 | 21.15 | 19.91 | 19.74 | 19.45 | ss_cold | 19.37 (ss_cold) |
| -3 dB bandwidth at maximum gain, loaded, extracted core | >= 60 MHz | 89.19 | 78.74 | 103.6 | 85.41 | 93.62 | 78.74 | ss_cold |  |
| HD3 at 10 MHz, 160 mVpp differential output, maximum gain, with mismatch | <= -45 dBc | -70.39 | -64.45 | -70.3 |  |  | -64.45 | ss_cold sample 7 |  |
| HD3 at 10 MHz, 160 mVpp differential output, minimum gain, with mismatch | <= -45 dBc | -69.6 | -65.82 | -72.84 |  |  | -65.82 | ss_cold sample 8 |  |
| HD3 at maximum gain (stretch) | <= -55 dBc | -70.39 | -64.45 | -70.3 |  |  | -64.45 | ss_cold sample 7 |  |
| HD3 at minimum gain (stretch) | <= -55 dBc | -69.6 | -65.82 | -72.84 |  |  | -65.82 | ss_cold sample 8 |  |
| Incremental gain ripple at minimum gain over +-100 mV differential input, after trim | <= 1 dB | 0.09582 | 0.09676 | 0.1883 | 0.8039 | 0.09633 | 0.8039 | fs_hot temp=85 |  |
| Minimum gain after trim, distance from typical | <= 1 dB | 0.3379 | 0.1883 | 0.3947 | 0.7109 | 0.3464 | 0.7109 | fs_hot temp=-40 |  |
| Input-referred noise at 10 MHz, maximum gain, 200 ohm source included | <= 12 nV/rtHz | 8.313 | 7.719 | 8.553 | 9.448 | 7.265 | 9.448 | fs_hot |  |
| Supply power | <= 4.5 mW | 3.882 |  |  |  |  | 3.882 | tt |  |
| Phase margin of the common-mode feedback loop | >= 60 deg | 63.96 | 63.45 | 64.7 | 65.7 | 65.88 | 63.45 | ss_cold |  |
| Bias settled to 1% after the supply ramp ends, for fast and slow ramps | <= 10 us | 0.7645 | 1.278 | 0.2806 | 0.8272 | 1.059 | 1.278 | ss_cold ramp_us=1 |  |
| Model against transistors, gain at five control points, worst difference | <= 0.5 dB | 0.08393 | 0.08175 | 0.1214 | 0.3156 | 0.0861 | 0.3156 | fs_hot |  |
| Smallest headroom margin of the plan's table, codes 0 and 7, +-50 mV DC on each input, minimum gain | >= 0 mV | 60.2 | 73.49 | 34.05 | 24.88 | 15.62 | 15.62 | sf_cold temp=85 vdd=1.62 vicm=0.5 |  |
| Start-up branch current after settling, share of the bias reference | <= 1 % | 0.1203 | 0.00249 | 0.4105 | 0.03642 | 0.0009374 | 0.4105 | ff_hot ramp_us=1 |  |
| -3 dB bandwidth at maximum gain, loaded, at both temperature and supply ends, extracted core | >= 60 MHz | 86.89 | 75.37 | 103.1 | 85 | 90.02 | 75.37 | ss_cold detail=0 temp=85 vdd=1.62 |  |
| Minimum gain after a trim picked at 27 C and 1.8 V, distance from typical, at both supply, temperature and input common-mode ends | <= 1 dB | 0.5566 | 0.5188 | 0.7174 | 0.7983 | 0.4147 | 0.7983 | fs_hot temp=-40 |  |
| Incremental gain ripple at minimum gain over +-100 mV differential input, code 4, with mismatch | <= 1 dB | 0.423 |  |  |  |  | 0.423 | tt sample 5 |  |
| Common-mode input to differential output at 10 MHz, maximum gain, without mismatch, extracted core | <= -70 dB | -94.72 | -91.74 | -98.14 | -94.37 | -93.54 | -91.74 | ss_cold |  |
| Supply to differential output at 10 MHz, maximum gain, without mismatch, extracted core | <= -70 dB | -88.16 | -87.4 | -89.32 | -87.98 | -88.67 | -87.4 | ss_cold |  |
| Gain range of two stages in cascade, code 4, 1 MHz, extracted core | >= 24 dB | 27.21 | 26.75 | 27.05 | 26.86 | 26.5 | 26.5 | sf_cold |  |
| -3 dB bandwidth of two stages in cascade at maximum gain, loaded by a third, extracted core | >= 50 MHz | 57.98 | 51.39 | 67.12 | 55.61 | 60.98 | 51.39 | ss_cold |  |
| DC offset at the second stage's output, two stages in cascade at maximum gain, with mismatch, extracted core | <= 300 mV | 401 |  |  |  |  | 401 | tt sample 7 |  |
| Second stage's input common mode during and after a three-cycle 1 Vpp 10 MHz burst at maximum gain, largest distance from 0.45 V, extracted core | <= 50 mV | 39.12 | 23.89 | 41.06 | 23.97 | 21.32 | 41.06 | ff_hot |  |
| Chain outputs back within 1 % of their values before a three-cycle 1 Vpp 10 MHz burst at maximum gain, time after the burst, extracted core | <= 2 us | 0.4234 | 0.03689 | 0.4125 | 0.376 | 0.2394 | 0.4234 | tt |  |
| Largest departure of the gain from its value at the nearer end, for control 300 to 600 mV beyond either end | <= 0.05 dB | 0.001716 | 0.001932 | 0.002349 | 0.001682 | 0.002533 | 0.002533 | sf_cold vccm=0.55 |  |
| Gain monotonic in the control from -600 to +600 mV | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | tt vccm=0.3 |  |

The table was printed by `python3 -m vga.electrical build/signoff/vga` from that
run. The gain stretch row (15 dB) is missed at every corner (12.80 dB at worst),
and both HD3 stretch rows (-55 dBc) are met. The mismatch samples are drawn device
by device in netlist order, so any change to the device list moves every HD3, ripple
and offset sample. The trim search runs at 27 C, 1.8 V and 0.45 V input common mode
at each process corner, and the range row takes the smaller of the code-4 range and
the range at the picked code. The model agrees with the transistors within 0.32 dB
at every corner (fs_hot is the worst). With mismatch, common mode and supply
reach the differential output far more strongly and miss -70 dB.

### Two stages in cascade

The receiver chains identical stages DC-coupled, so the chain benches drive two
stages from the 200 Ohm source into a third at mid gain, every stage with its own
trim pins at code 4 and one shared control (same run, extracted core):

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Gain range at 1 MHz | >= 24 dB | 26.50 dB | sf_cold |
| -3 dB bandwidth at maximum gain | >= 50 MHz | 51.4 MHz | ss_cold |
| Second stage's output offset at maximum gain, 8 mismatch samples | <= 300 mV | 401.0 mV, not met | tt sample 7 |
| Second stage's input common mode in a three-cycle 1 Vpp 10 MHz burst, distance from 0.45 V | <= 50 mV | 41.1 mV | ff_hot |
| Chain output back within 1 % after the three-cycle burst | <= 2 us | 0.42 us | tt |

The offset limit is our own, half the output offset at which one stage's HD3 at
160 mVpp falls to -45 dBc at the worst of tt, ss_cold and ff_hot. Seven samples
of eight meet it, and the eighth still leaves the second stage linear (about -66
dBc). The input followers give two thirds of the offset, and a follower large
enough to meet the row leaves the headroom window. The row waits for an
offset-cancellation loop and is listed in `signoff/pending`. A ten-cycle burst
takes the second stage's input common mode past 50 mV at ff_hot.

### Control range

The gain holds its end value beyond either end of the control: from -600 to
+600 mV at control common modes of 0.30 and 0.55 V it moves by at most 0.0025 dB
past +-300 mV and stays monotonic at every corner (ends bench, same run).

The control law comes from a degenerated router pair. The 10 % to 90 % span of the
gain range covers 289.8 mV of the control at tt (236.6 to 338.5 mV over the corners
and conditions, gain bench, extracted core, same run), with a peak slope of 49.6 dB/V,
short of the 400 mV aimed at after three recorded attempts, and `signoff/pending`
lists it.

### Drawn core

The core's own configuration, `signoff/vga_core.toml`, holds DRC, LVS and
extraction of the drawn core and two rows on it alone: the drain pole at maximum
gain (at least 100 MHz) and the input offset of a drawn pair from the diffusion
spacing of its fingers (at most 0.5 mV). The same run gave 130.3, 119.0 and
149.6 MHz, and 0.0 mV at tt, ss_cold and ff_hot (extracted).

## Running it

The sign-off tool `signoff` must be installed, with ngspice and the SKY130 kit under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means
that everything that failed is on the pending list in `signoff/pending`.

Run the whole sign-off (installs the Python packages first):

    make signoff

Run the unit tests of the measurement code:

    make test

`.ci/run` (unit tests, layout, both sign-off runs) took 11 min 26 s of wall time and
76.5 CPU-minutes (user 4467 s, system 122 s) on 8 cores, on a fresh clone of 7473ef9
beside the project with an empty HOME, measured with `/usr/bin/time -v`. Clean clones
of 40bd986 and 05df800, with the same cells and benches and identical figures, took
60.2 and 70.1 CPU-minutes, so the CPU time moves by about a quarter between runs on
this machine. The project holds CI to 90 CPU-minutes, so a 2-core machine needs
about 40 minutes of CI's 120. The gain and hd3 benches take most of it.

`make signoff` builds the core layout first (`make layout`, which needs Magic) and then
runs both configurations; KLayout and Netgen serve the core's DRC and LVS.

The datasheet plots come from `make datasheet-plots`. It runs the gain bench at tt,
ss_cold and ff_hot, the bw and noise benches at tt and the trim bench at all five
corners, one `signoff sim` at a time, and then `python3 -m vga.sheet` writes the PNG
files in `doc/` from those runs. `make trim-report` runs the trim part alone and writes
`doc/trim_report.md` with its plot. Every plot names the runs it was read from, and
the script stops with an error when a run's file is missing or garbled.
`make datasheet-plots` took 4 min 29 s on 8 cores (9.3 CPU-minutes) on d7571b9's
cells, most of it in the 20 trim runs, three at a time.

`make hd3-map` runs the model bench at tt and then the fitted model over the control
and output level at 10 MHz, and writes `doc/hd3_map.csv` and its plots (about half a
minute).

While designing, one bench at one corner runs with `make gain CORNER=ss_cold` (any
bench name), the block testbenches with `make blocks`, and the block testbenches at
the process, passive and bias crossings with `make crossings`.

## Core layout

vga_core is drawn by `layout/vga_core.tcl`, one Magic script that places the kit's
device generators and wires them with plain rectangles. `make layout` writes
`build/layout/vga_core.mag` and `.gds`, and then checks the placement read back
from the drawn cell. The core measures 97.9 by 37.1 um.

Each pair sits in its own isolated p-well, tied to its tail through a p-tap, inside
one deep n-well that n-well walls split into twelve pockets. Within a pocket the
A and B devices are split into halves on two islands, A B and B A, so every A
finger has a B finger at the same distance from a diffusion end and the pair
carries no offset from diffusion stress. The tails sit under their pairs on the
substrate, with the tail master and dummies at the ends. The drain buses cross at
the array centre, and pairs 6 to 11 put their B halves outside, so the taps of
both ladders and the two drains see the same wiring. The pairs are placed in the order 9 0 8 3 11 1 4 10 2 7 5 6, and the
placement check (`python3 -m vga.placement`) computes two figures from the drawn
positions and fails the build unless both are zero:

- the centroid of the pairs with positive offsets less that of the pairs with
  negative offsets;
- the sum over k of (11 - 2k) times the centroid of pair k and its tail, so a
  linear gradient along the array leaves no tilt in the offset series.

The first condition alone does not cancel a gradient: the order +1 +3 +5 -11 -9 -7
-5 -3 -1 +7 +9 +11 meets it and keeps 43 % of the tilt of a sorted array, and a
unit test holds that case.

## Repository

| Item | Content |
|---|---|
| `cells/` | one subcircuit per block, and the top cell |
| `bench/` | ngspice decks, one per figure group, sharing `fixture.spice` (source, control, trim pins and the load stage) |
| `bench/blocks/` | block testbenches used while designing |
| `vga/` | measurement code: FFT, settling, tone sweep, -3 dB point, ripple, trim search, the batch deck runner (`ngspice.py`), the model fit and its bench (`model.py`), the HD3 map (`hd3map.py`), the electrical table (`electrical.py`) and the datasheet plots (`sheet.py`) |
| `model/` | the Verilog-A model of the amplifier, compiled by OpenVAF into `build/` by the model bench |
| `layout/` | the Magic script of vga_core and the script that plots it |
| `signoff/` | the sign-off configurations (`vga.toml` of kind models, `vga_core.toml` of kind analog for the drawn core), the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and the placement check (which writes its small test cells itself), and the planted faults |
| `doc/` | the datasheet with its plots, the trim report, the HD3 map, design notes and the design review table |
