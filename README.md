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
| vcp, vcn | input | gain control, vc = v(vcp) - v(vcn) from -300 mV (minimum gain) to +300 mV (maximum gain), common mode 0.30 to 0.55 V |
| vref | input | output common-mode reference, 0.45 V |
| trim2, trim1, trim0 | input | static CMOS trim code, default 3'b100 |

## Results

Every row below is from the whole sign-off run of commit fe71c35 in the project's
own tree (`signoff run` on each configuration, 33 minutes on 8 cores):
`signoff/vga.toml` ended in SIGNOFF PASS (21 of 21 rows, 3 of 3 planted faults
caught) and `signoff/vga_core.toml` in SIGNOFF PASS. vga_core is simulated from its Magic extraction (capacitance only)
and every other block from its schematic, so every figure holds the drawn core.
Sign-off's own table labels these rows "schematic", although the netlist it
simulates holds the extracted core. The Model column gives the Verilog-A model's
worst figure over the corners, at code 4, from the same run's model bench, for
the rows that the model reports.

The corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high resistance),
ff_hot (ff, 85 C, 1.98 V, low resistance), and two process crossings of our own,
fs_hot (fast PMOS, slow NMOS, 85 C, 1.62 V) and sf_cold (fast NMOS, slow PMOS,
-40 C, 1.62 V). Rows with conditions also sweep supply, temperature and input
common mode at each corner. Each corner column is the worst figure at that corner.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | sf_cold | Worst | Where | Model |
|---|---|---|---|---|---|---|---|---|---|
| Gain span of a 10 MHz tone from power-up, whole amplifier, typical corner | >= 12 dB | 13.39 |  |  |  |  | 13.39 | tt |  |
| Gain span of a 10 MHz tone from power-up, whole amplifier | >= 12 dB | 13.39 | 13.24 | 13.26 | 13.25 | 13.08 | 13.08 | sf_cold |  |
| Gain monotonic in the control over the supply, temperature and input common-mode ranges | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | tt temp=-40 vdd=1.62 vicm=0.4 |  |
| Output common mode from the 0.45 V reference, over the whole gain sweep | <= 30 mV | 3.435 | 3.443 | 3.316 | 9.914 | 3.607 | 9.914 | fs_hot temp=-40 vdd=1.62 vicm=0.4 |  |
| Gain range, extracted core | >= 12 dB | 13.44 | 12.75 | 13.29 | 13.31 | 13.14 | 12.75 | ss_cold | 12.98 (sf_cold) |
| Gain range, extracted core (stretch) | >= 15 dB | 13.44 | 12.75 | 13.29 | 13.31 | 13.14 | 12.75 | ss_cold | 12.98 (sf_cold) |
| Maximum gain, loaded by a second stage, extracted core | >= 18 dB | 20.1 | 18.97 | 21.17 | 19.64 | 19.41 | 18.97 | ss_cold | 18.89 (ss_cold) |
| -3 dB bandwidth at maximum gain, loaded, extracted core | >= 60 MHz | 83.56 | 74.26 | 97.04 | 79.55 | 88.23 | 74.26 | ss_cold |  |
| HD3 at 10 MHz, 160 mVpp differential output, maximum gain, with mismatch | <= -45 dBc | -69.28 | -63.16 | -73.61 |  |  | -63.16 | ss_cold sample 5 |  |
| HD3 at 10 MHz, 160 mVpp differential output, minimum gain, with mismatch | <= -45 dBc | -65.82 | -60.5 | -73 |  |  | -60.5 | ss_cold sample 6 |  |
| HD3 at maximum gain (stretch) | <= -55 dBc | -69.28 | -63.16 | -73.61 |  |  | -63.16 | ss_cold sample 5 |  |
| HD3 at minimum gain (stretch) | <= -55 dBc | -65.82 | -60.5 | -73 |  |  | -60.5 | ss_cold sample 6 |  |
| Incremental gain ripple at minimum gain over +-100 mV differential input, after trim | <= 1 dB | 0.0684 | 0.1142 | 0.06328 | 0.1118 | 0.1054 | 0.1142 | ss_cold temp=-40 |  |
| Minimum gain after trim, distance from typical | <= 1 dB | 0.333 | 0.4395 | 0.7036 | 0.865 | 0.3828 | 0.865 | fs_hot temp=-40 |  |
| Input-referred noise at 10 MHz, maximum gain, 200 ohm source included | <= 12 nV/rtHz | 8.273 | 7.663 | 8.529 | 9.417 | 7.211 | 9.417 | fs_hot |  |
| Supply power | <= 4.5 mW | 3.789 |  |  |  |  | 3.789 | tt |  |
| Phase margin of the common-mode feedback loop | >= 60 deg | 83.51 | 95.14 | 76.72 | 104.6 | 93.24 | 76.72 | ff_hot |  |
| Bias settled to 1% after the supply ramp ends, for fast and slow ramps | <= 10 us | 0.8238 | 1.118 | 0.3564 | 0.9389 | 0.969 | 1.118 | ss_cold ramp_us=1 |  |
| Model against transistors, gain at five control points, worst difference | <= 0.5 dB | 0.08752 | 0.0817 | 0.0932 | 0.1252 | 0.086 | 0.1252 | fs_hot |  |
| Smallest headroom margin of the plan's table, codes 0 and 7, +-50 mV DC on each input, minimum gain | >= 0 mV | 60.2 | 76.8 | 34.04 | 25.35 | 20.34 | 20.34 | sf_cold temp=85 vdd=1.62 vicm=0.5 |  |
| Start-up branch current after settling, share of the bias reference | <= 1 % | 0.1203 | 0.00249 | 0.4105 | 0.03642 | 0.0009375 | 0.4105 | ff_hot ramp_us=1 |  |
| -3 dB bandwidth at maximum gain, loaded, at both temperature and supply ends, extracted core | >= 60 MHz | 81.77 | 71.08 | 96.92 | 79.3 | 84.82 | 71.08 | ss_cold temp=85 vdd=1.62 |  |
| Minimum gain after a trim picked at 27 C and 1.8 V, distance from typical, at both supply and temperature ends | <= 1 dB | 0.5947 | 0.4395 | 0.7036 | 0.865 | 0.459 | 0.865 | fs_hot temp=-40 vdd=1.62 |  |
| Incremental gain ripple at minimum gain over +-100 mV differential input, code 4, with mismatch | <= 1 dB | 0.4309 |  |  |  |  | 0.4309 | tt sample 8 |  |

The table was printed by `python3 -m vga.electrical build/signoff/vga` from that
run. The gain stretch row (15 dB) is missed at every corner (12.75 dB at worst),
and both HD3 stretch rows (-55 dBc) are met, the minimum-gain one by 5.5 dB. The
mismatch draws fall device by device in netlist order, so the router change of
fe71c35 moved every HD3 and ripple sample (the run before it gave -55.2 dBc at
worst at minimum gain). The
trim search runs at 27 C, 1.8 V and 0.45 V input common mode at each process
corner, and the range row takes the smaller of the code-4 range and the range at
the picked code. The model agrees with the transistors within 0.13 dB at every
corner (fs_hot is the worst).

The core's own configuration, `signoff/vga_core.toml`, holds DRC, LVS and
extraction of the drawn core and one row on it alone: the drain pole at maximum
gain, which must stay at 100 MHz or above. The same CI run gave 117.7, 109.1 and
134.1 MHz at tt, ss_cold and ff_hot (extracted).

The control law comes from a degenerated router pair. The 10 % to 90 % span of the
gain range covers 290 mV of the control at tt (237 to 338 mV over the corners and
conditions, gain bench, extracted core), with a peak slope of 50 dB/V, short of
the 400 mV aimed at after three recorded attempts, and `signoff/pending` lists it.
The control common mode may lie anywhere from 0.30 to 0.55 V. Both ends, and the
passive crossing ss with low resistance and capacitance, were run once in the gain
bench outside CI (design notes).

## Running it

The sign-off tool `signoff` must be installed, with ngspice and the SKY130 kit under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means
that everything that failed is on the pending list in `signoff/pending`.

Run the whole sign-off (installs the Python packages first):

    make signoff

Run the unit tests of the measurement code:

    make test

`.ci/run` (unit tests, layout, both sign-off runs) took 27 minutes on 8 cores on a clean
clone of 8ad8a33, against the 30 minutes that CI aims at. The gain, trim and hd3
benches take most of it.

`make signoff` builds the core layout first (`make layout`, which needs Magic) and then
runs both configurations; KLayout and Netgen serve the core's DRC and LVS.

The datasheet plots come from `make datasheet-plots`. It runs the gain bench at tt,
ss_cold and ff_hot, the bw and noise benches at tt and the trim bench at all five
corners, one `signoff sim` at a time, and then `python3 -m vga.sheet` writes the PNG
files in `doc/` from those runs. `make trim-report` runs the trim part alone and writes
`doc/trim_report.md` with its plot. Every plot names the runs it was read from, and
the script stops with an error when a run's file is missing or garbled.
`make datasheet-plots` took 23 minutes on 8 shared cores, 17 of them in the 20 trim
runs (three at a time) and 6 in the three gain runs.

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
