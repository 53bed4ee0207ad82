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
stage drives the next.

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
| vcp, vcn | input | gain control, vc = v(vcp) - v(vcn) from -300 mV (minimum gain) to +300 mV (maximum gain), common mode 0.45 V |
| vref | input | output common-mode reference, 0.45 V |
| trim2, trim1, trim0 | input | static CMOS trim code, default 3'b100 |

## Results

The figures below come from two runs on the committed design. Rows of the gain
bench (range, monotonic, output common mode, headroom) are from `signoff sim
signoff/vga.toml gain` at all five corners and their conditions. Every other row is
from a whole `signoff run signoff/vga.toml`. In both, vga_core is simulated from
its Magic extraction (capacitance only) and every other block from its schematic,
so the rows marked extracted hold the drawn core. Note that sign-off's table labels
these rows "schematic", although the netlist it simulates holds the extracted core.
No figure here is from the model, which is not built yet.

The corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high resistance),
ff_hot (ff, 85 C, 1.98 V, low resistance), and two process crossings of our own,
fs_hot (fast PMOS, slow NMOS, 85 C, 1.62 V) and sf_cold (fast NMOS, slow PMOS,
-40 C, 1.62 V). Rows with conditions also sweep supply, temperature and input
common mode at each corner.

| Row (bench) | Limit | tt | ss_cold | ff_hot | fs_hot | sf_cold | Worst over all conditions |
|---|---|---|---|---|---|---|---|
| Gain span of a 10 MHz tone from power-up (function) | >= 12 dB | 13.43 | 13.34 | 13.25 | 13.31 | 13.17 | 13.17 |
| Gain range, extracted core (gain) | >= 12 dB | 13.47 | 12.84 | 13.29 | 13.36 | 13.22 | 12.84 (ss_cold, trimmed code 3) |
| Maximum gain into a second stage, extracted core (bw) | >= 18 dB | 20.10 | 18.97 | 21.17 | 19.64 | 19.41 | 18.97 |
| -3 dB bandwidth at maximum gain, extracted core (bw) | >= 60 MHz | 86.7 | 77.4 | 100.4 | 82.3 | 92.5 | 73.9 (ss_cold, 85 C, 1.98 V) |
| Gain monotonic in the control (gain, 5 mV steps) | 1 | 1 | 1 | 1 | 1 | 1 | 1 at all 40 conditions |
| Output common mode error (gain) | <= 30 mV | | | | | | 9.9 mV (fs_hot, -40 C, 1.62 V) |
| HD3 at maximum gain, 8 mismatch samples (hd3) | <= -45 dBc | | | | | | -62.7 dBc (ss_cold) |
| HD3 at minimum gain, 8 mismatch samples (hd3) | <= -45 dBc | | | | | | -59.7 dBc (ss_cold) |
| Ripple at minimum gain over +-100 mV, after trim (trim, -40 and 85 C) | <= 1 dB | | | | | | 0.112 |
| Ripple at minimum gain, code 4, 8 mismatch samples (ripple, tt) | <= 1 dB | | | | | | 0.540 |
| Minimum gain after trim, distance from typical (trim, both temperature and supply ends) | <= 1 dB | | | | | | 0.936 (fs_hot, -40 C, 1.62 V) |
| Input-referred noise at 10 MHz, maximum gain (noise) | <= 12 nV/rtHz | 8.28 | 7.66 | 8.55 | 9.43 | 7.21 | 9.43 |
| Supply power at typical (power) | <= 4.5 mW | 3.79 | | | | | 3.79 |
| CMFB phase margin (cmfb) | >= 60 deg | 83.5 | 95.1 | 76.7 | 104.6 | 93.2 | 76.7 |
| Bias settling after a 1 us and a 1 ms ramp (startup) | <= 10 us | | | | | | 1.14 us (ss_cold) |
| Start-up branch current after settling (startup, own row) | <= 1 % | | | | | | 0.41 % (ff_hot) |
| Smallest headroom margin (gain, own row) | >= 0 mV | 106 | 113 | 34 | 59 | 59 | 3.0 (sf_cold, 85 C, 1.62 V, 0.50 V) |
| Gain against the model (model) | <= 0.5 dB | | | | | | not built |

The gain stretch row (15 dB) is missed at every corner (12.84 dB at worst), and both
HD3 stretch rows (-55 dBc) are met. The trim search runs at 27 C, 1.8 V and 0.45 V
input common mode at each process corner, and the range row takes the smaller of
the code-4 range and the range at the picked code.

The core's own configuration, `signoff/vga_core.toml`, holds DRC, LVS and
extraction of the drawn core and one row on it alone: the drain pole at maximum
gain, which must stay at 100 MHz or above. The run of that configuration gave
117.7, 109.1 and 134.1 MHz at tt, ss_cold and ff_hot (extracted), with 282.9,
291.9 and 272.7 fF on each drain node.

The control law comes from a degenerated router pair: the 10 % to 90 % span of the gain range
covers 280 mV of the control at tt (gain bench, extracted core), with a peak slope of 50 dB/V, short of the 400 mV aimed at. This is listed
in `signoff/pending`, as is a headroom miss at the passive crossing ss with low
resistance and capacitance (top mirror 14 mV short at 85 C, 1.62 V, input 0.50 V).

## Running it

The sign-off tool `signoff` must be installed, with ngspice and the SKY130 kit under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means
that everything that failed is on the pending list in `signoff/pending`.

Run the whole sign-off (installs the Python packages first):

    make signoff

Run the unit tests of the measurement code:

    make test

`.ci/run` (unit tests, layout, both sign-off runs) took 47 minutes on 8 cores on a clean
clone, over the 30 minutes that CI aims at. The gain, trim and hd3 benches at five
corners take most of it.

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

While designing, one bench at one corner runs with `make gain CORNER=ss_cold` (any
bench name), the block testbenches with `make blocks`, and the block testbenches at
the process, passive and bias crossings with `make crossings`.

## Core layout

vga_core is drawn by `layout/vga_core.tcl`, one Magic script that places the kit's
device generators and wires them with plain rectangles. `make layout` writes
`build/layout/vga_core.mag` and `.gds`, and then checks the placement read back
from the drawn cell. The core measures 91.5 by 37.1 um.

Each pair sits in its own isolated p-well, tied to its tail through a p-tap, inside
one deep n-well that n-well walls split into twelve pockets. Within a pocket the
A and B devices are split into halves placed A B B A about the pair's centre. The
tails sit under their pairs on the substrate, with the tail master and dummies at
the ends. The pairs are placed in the order 9 0 8 3 11 1 4 10 2 7 5 6, and the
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
| `vga/` | measurement code: FFT, settling, tone sweep, -3 dB point, ripple, trim search, and the datasheet plots (`sheet.py`) |
| `layout/` | the Magic script of vga_core and the script that plots it |
| `signoff/` | the sign-off configurations (`vga.toml` of kind models, `vga_core.toml` of kind analog for the drawn core), the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and the placement check (which writes its small test cells itself), and the planted faults |
| `doc/` | design notes, the design review table, and the generated plots and trim report |
