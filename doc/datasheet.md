# saaladdervga datasheet

saaladdervga is a variable-gain IF amplifier for the AGC loop of a SKY130 receiver,
delivered as hard IP for a 1.8 V supply. It is one multi-tanh transconductance
stage. Twelve nfet_01v8 differential pairs share one pair of drain nodes and take
their gates from the taps of two res_high_po ladders. Each ladder hangs from a
pfet_01v8_lvt source follower driven by one input, and a current router sets the
ladder current I_L from the differential control. Pair k sees the input offset by
(11 - 2k) I_L R_u, so raising I_L spreads the pairs over a wider input range and
lowers the gain. The full-scale ladder current comes from a replica of the pair
device, so the spacing follows the pair's curve width over process and
temperature, and a 3-bit static trim scales it by 7 % a step.

The gain falls from about 20.4 dB to about 6.8 dB (tt) as the control goes from +300 to
-300 mV. The output common mode is held at the 0.45 V reference, inside the input
common-mode range, so one stage drives an identical one.

## Block diagram

```
 inp --> [vga_ladder A: follower, centre-tapped ladder] ta0..ta11 --+--> [vga_core: 12 pairs, tails,] dp/dn --> [vga_outbuf] --> outp/outn
 inn --> [vga_ladder B: follower, centre-tapped ladder] tb0..tb11 --+    [ PMOS loads, R_D          ]              |
           I_L into ta0/tb0, out of ta11/tb11 <-- [vga_router] <-- vcp/vcn          ^ pcm                             |
                                                        ^ rs                          [vga_cmfb] <-- vref, outp/outn <--+
 trim2..0 --> [vga_spacing: pair replica, R_S, trimmed mirror] --> rs
              [vga_bias: beta multiplier, start-up] --> itail, ispace, pbias, nbias
```

The gain core (vga_core) is drawn and extracted. The other blocks are delivered as
SPICE subcircuits in `cells/`.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | supply |
| vss | supply | 0 V | ground |
| inp, inn | input | common mode 0.40 to 0.50 V | signal input, gates of the input followers |
| outp, outn | output | common mode at vref | signal output, in phase with inp, NMOS source followers |
| vcp, vcn | input | vc = v(vcp) - v(vcn) from -300 to +300 mV, common mode 0.30 to 0.55 V (0.45 V nominal); the gain holds its end value out to +-600 mV | gain control, +300 mV for maximum gain |
| vref | input | 0.45 V | output common-mode reference, a gate of the CMFB amplifier |
| trim2, trim1, trim0 | input | static CMOS levels | spacing trim code, default 3'b100 |

The amplifier has no clock and no logic. The trim pins switch current legs and
must be held static.

## Electrical characteristics

Every row of the specification, with the rows the project holds itself, from the
clean-clone CI run of commit 40bd986 (`.ci/run`, which runs `signoff run` on both
configurations). `signoff/vga.toml` ended in SIGNOFF OPEN, with one own row,
chain_offset, unmet and on the pending list, and `signoff/vga_core.toml` in SIGNOFF
PASS. In that run vga_core is simulated from its Magic extraction (capacitance
only) and every other block from its schematic, with estimated wire loads.
Sign-off's own table labels these figures "schematic", although the netlist holds
the extracted core. The model row compares the Verilog-A model with that netlist.
Each corner column gives the worst figure at that corner over its conditions, and
the Worst and Where columns give the worst over all corners and where it occurred.
The Model column gives the Verilog-A model's worst figure over the corners, at
code 4, for the rows that the model reports.

The corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high resistance and
capacitance), ff_hot (ff, 85 C, 1.98 V, low resistance and capacitance), fs_hot
(fast PMOS, slow NMOS, 85 C, 1.62 V) and sf_cold (fast NMOS, slow PMOS, -40 C,
1.62 V). Rows with conditions also sweep supply (1.62 and 1.98 V), temperature
(-40 and 85 C) and input common mode (0.40 and 0.50 V) at each corner. The HD3
rows, ripple_mismatch and chain_offset run 8 fixed-seed mismatch samples.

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

The table was printed by `python3 -m vga.electrical` from that run's figures.
The gain range stretch row (15 dB) is missed at every corner and both HD3 stretch
rows (-55 dBc) are met. The mismatch samples are drawn device by device in netlist
order, so a change to the device list moves every draw.

### Two stages in cascade

Two stages DC-coupled, from the 200 Ohm source into a third stage at mid gain,
each stage with its own trim pins at code 4 and one shared control (chain benches
of the same run, extracted core):

| Corner | Maximum gain (dB) | Range at 1 MHz (dB) | Bandwidth (MHz) | One stage in the chain (MHz) |
|---|---|---|---|---|
| tt | 40.88 | 27.21 | 58.0 | 89.3 |
| ss_cold | 38.90 | 26.75 | 51.4 | 78.8 |
| ff_hot | 42.31 | 27.05 | 67.1 | 103.6 |
| fs_hot | 39.82 | 26.86 | 55.6 | 85.4 |
| sf_cold | 39.47 | 26.50 | 61.0 | 93.5 |

Each stage is nearly single-pole, so two reach about 0.65 of one stage's bandwidth.

The DC offset at the second stage's output, at maximum gain with 8 fixed-seed
mismatch samples at tt, is 11.9 to 401.0 mV (one sigma 141 mV). One stage's HD3 at
160 mVpp stays under -64 dBc up to about 300 mV of output offset at tt, ss_cold and
ff_hot, and reaches -45 dBc near 600 mV at ss_cold (design notes), so our own row
holds the offset to 300 mV. Sample 7 misses it and still leaves the second stage
linear. The input followers give two thirds of the offset. A receiver that needs
less should null the offset in its AGC or add an offset-cancellation loop, which is
not part of this IP.

### Overload

A three-cycle 1 Vpp differential 10 MHz burst at maximum gain drives the chain
far into limiting. The clamps across R_D and the capacitor from R_D's centre to
the load gates hold the second stage's input common mode within 21.3 to 41.1 mV of
0.45 V (ff_hot is the worst), inside the 0.40 to 0.50 V input range, and the
chain's outputs are back within 1 % of their values 0.04 to 0.42 us after the
burst ends (chain_overload bench, same run). A ten-cycle burst takes the second
stage's input common mode past 50 mV at ff_hot.

### Rejection

At maximum gain and 10 MHz, without mismatch, a common-mode input reaches the
differential output at -91.7 dB or less and the supply at -87.4 dB or less
(ss_cold is the worst); at 60 MHz the figures are -71.8 and -71.4 dB (rejection
bench, same run, extracted core). With mismatch, common mode and supply reach the
differential output far more strongly and miss -70 dB.

## Typical curves

Each plot names the run that made it in its footnote. `make datasheet-plots` makes
the first four and `make trim-report` the trim plot, from `signoff sim` runs of the
committed benches with the extracted core. `make hd3-map` makes the HD3 plots from
the model.

Gain against control at the three locked corners, and its slope:

![gain against control](gain_control.png)

Frequency response into a second stage at both gain ends, tt, extracted core:

![frequency response](frequency_response.png)

HD3 at 10 MHz at both gain ends against output level (model at tt, no mismatch):

![HD3 at both gain ends](hd3_ends.png)

Input-referred noise density at maximum gain, tt, 200 Ohm source included:

![noise density](noise_density.png)

Minimum gain before and after trim, per process corner, at both temperature and
supply ends (the full table is in the trim report, `trim_report.md`):

![minimum gain before and after trim](trim_min_gain.png)

The drawn gain core, 97.9 by 37.1 um:

![vga_core layout](vga_core_layout.png)

## HD3 map

`make hd3-map` fits the model at tt and runs it at 10 MHz over the control in
50 mV steps and differential output levels from 40 to 320 mVpp
(`hd3_map.csv`, `hd3_map.png`). All 104 points ran. The worst is -62.3 dBc near
maximum gain at 320 mVpp.

The model holds no mismatch, and its only nonlinearity is the pair law and the
drain conductance, so it predicts the shape of the map better than its level.
It was compared with the transistor runs of the hd3 bench at tt, 160 mVpp:

| Gain end | Model | Transistors, no mismatch | Transistors, 8 samples |
|---|---|---|---|
| maximum | -74.4 dBc | -71.2 dBc | -72.3 to -70.4 dBc |
| minimum | -77.9 dBc | -90.3 dBc | -92.2 to -69.6 dBc |

At maximum gain the model reads 3.2 dB below the transistors without mismatch.
At minimum gain the transistors without mismatch are 12 dB cleaner than the model,
because the spread array cancels its own third-order term and the model's fitted
pair law does not reproduce that cancellation. Mismatch breaks it, and the
samples spread over 23 dB. The map is therefore a record of the trend with gain
and level, and the HD3 rows in the table, with mismatch, are the guaranteed
figures. Runs: `make hd3-map`, `signoff sim signoff/vga.toml hd3 --corner tt
--samples 0` (both on 40bd986's cells), and the 8 samples at tt of the CI run
above.

## Model

`model/vga.va` (Verilog-A for OpenVAF) is the behavioural model of the whole
amplifier:

- I_L = ladder_ratio * i_spacing * s(vc), where s is a ramp from 1 to 0 with a
  rounded corner at each end (centre, half width and the two corners fitted);
- pair k sees x_k = follower_gain * (v(inp) - v(inn)) + (5.5 - k) * 2 I_L R_u;
- its drain current is i_tail * t_k * (1 + pair_rise * x_k * t_k), with
  t_k = tanh(c1 x_k + c3 x_k^3 + c5 x_k^5);
- the differential drain node has the conductance g_node - g_steer * sum(t_k^2),
  which rises in resistance as the pairs steer, and the capacitance c_drain;
- the outputs are vref +- output_gain * v_drain / 2.

Its parameters are fitted at each corner by the model bench (`python3 -m vga.model`)
from three block runs: the bias, spacing reference, router and both ladders
(router law, R_u, follower gain), the core with its output followers and CMFB
(drain impedance, output follower gain, drain capacitance), and the core alone
with its drains held (pair law, and drain conductance from a second sweep with
the drains split by 20 mV). The bench then compares the model's gain at 1 MHz with
the whole amplifier's at -300, -150, 0, +150 and +300 mV.

Agreement at 1 MHz in the clean-clone CI run of 40bd986, transistors / model in
dB (model row of the table), read from each corner's model bench log of that run:

| Corner | -300 mV | -150 mV | 0 mV | +150 mV | +300 mV | Worst difference |
|---|---|---|---|---|---|---|
| tt | 6.837 / 6.920 | 8.135 / 8.203 | 12.565 / 12.594 | 19.354 / 19.339 | 20.441 / 20.361 | 0.08 dB |
| ss_cold | 6.080 / 6.162 | 6.689 / 6.730 | 11.812 / 11.848 | 19.193 / 19.187 | 19.453 / 19.372 | 0.08 dB |
| ff_hot | 7.629 / 7.751 | 9.413 / 9.506 | 13.311 / 13.348 | 19.231 / 19.205 | 21.154 / 21.077 | 0.12 dB |
| fs_hot | 6.481 / 6.797 | 8.237 / 8.517 | 12.231 / 12.434 | 18.166 / 18.295 | 19.915 / 19.989 | 0.32 dB |
| sf_cold | 6.488 / 6.574 | 7.143 / 7.189 | 12.174 / 12.211 | 19.430 / 19.421 | 19.736 / 19.649 | 0.09 dB |

The model's gain range at code 4 (the table's Model column gives its worst) is
0.16 to 0.24 dB below the transistors' range at code 4 at each corner, because it
reads the minimum gain 0.08 to 0.32 dB high (fs_hot is the worst) and the maximum
gain 0.08 to 0.09 dB low (0.07 dB high at fs_hot). The transistors' gain range row is the
smaller of the code-4 range and the range at the trimmed code, which is why it
reads 12.80 dB at ss_cold (code 3) against 13.37 dB at code 4.
The fitted parameters of that run:

| Parameter | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| follower_gain | 0.9194 | 0.9343 | 0.906 | 0.9065 | 0.9327 |
| r_unit | 200.2 | 222.1 | 176.3 | 204.9 | 196.2 |
| ladder_ratio | 15.28 | 14.77 | 15.57 | 14.95 | 14.83 |
| i_spacing | 1.454e-05 | 1.047e-05 | 1.972e-05 | 1.662e-05 | 1.198e-05 |
| law_centre | -0.005818 | -0.003428 | -0.00787 | -0.00836 | -0.003171 |
| law_half_width | 0.205 | 0.168 | 0.2389 | 0.235 | 0.1707 |
| law_corner_low | 0.01542 | 0.01313 | 0.01794 | 0.0174 | 0.01325 |
| law_corner_high | 0.01871 | 0.01634 | 0.02187 | 0.02235 | 0.0166 |
| i_tail | 2.046e-05 | 1.302e-05 | 3.152e-05 | 2.289e-05 | 1.587e-05 |
| pair_c1 | 10.95 | 13.3 | 9.289 | 9.381 | 13.17 |
| pair_c3 | 24.79 | 61.42 | 13.81 | 11.32 | 60.09 |
| pair_c5 | 5.879e-18 | 5.354e-13 | 7.699e-20 | 9.373e-12 | 1.581e-13 |
| pair_rise | 0.114 | 0.1232 | 0.1138 | 0.1339 | 0.1157 |
| g_node | 0.000225 | 0.0001974 | 0.000266 | 0.0002208 | 0.0002296 |
| g_steer | 3.298e-06 | 2.444e-06 | 4.586e-06 | 3.027e-06 | 3.284e-06 |
| c_drain | 2.291e-13 | 2.41e-13 | 2.18e-13 | 2.426e-13 | 2.199e-13 |
| output_gain | 0.9486 | 0.9457 | 0.9462 | 0.9444 | 0.9429 |

## Application notes

### Driving the input and the next stage

The inputs are the gates of the two input followers, so the input is capacitive
and draws no DC current. Every figure here is taken from a 200 Ohm differential
source (100 Ohm in each input) with the input common mode at 0.45 V unless a row
sweeps it, and the noise figure includes that source. The input common mode must
stay between 0.40 and 0.50 V, because the followers and the ladders take their
headroom from it.

The outputs are NMOS source followers whose common mode the CMFB loop holds at
vref. With vref at 0.45 V the output sits in the middle of the input common-mode
range, so an identical stage can be connected directly. The next stage amplifies
this stage's output offset with the signal (see Two stages in cascade). All figures are taken with
such a second stage as the load (at mid gain and code 4, on its own supply pin) and
100 fF on its outputs. A heavier load lowers the bandwidth, which is set at maximum
gain by the drain nodes of the core and the output followers.

### Gain control

The gain is set by vc = v(vcp) - v(vcn). It is highest at +300 mV and lowest at
-300 mV, and it holds its end value beyond either end, so an AGC integrator may
wind past them. The control inputs are the gates of a degenerated
pfet_01v8_lvt pair. Their common mode is 0.45 V nominal and may lie anywhere from
0.30 to 0.55 V. From -600 to +600 mV at common modes of 0.30 and 0.55 V the gain
stays monotonic and moves by at most 0.0025 dB past +-300 mV at every corner (ends
bench, clean-clone CI of 40bd986, extracted core), because the router feeds its
full-scale current past the control pair and clips it exactly at both ends.

From 10 % to 90 % of its dB range the gain covers 290 mV of the control at tt
(237 to 338 mV over the corners, temperatures, supplies and input common modes),
and the slope peaks at 50 dB/V at tt (59 dB/V at ss_cold, 42 dB/V at fs_hot; gain
bench, same run, extracted core). Over the last 20 mV at either end the gain
moves by less than 0.006 dB. An AGC loop around the amplifier should be designed
for the peak slope, because its loop gain falls to about a third of that near the
minimum-gain end.

The gain is monotonic in vc at every corner, supply, temperature and input common
mode that was simulated (5 mV steps).

### Trim procedure

The spacing current, and with it the minimum gain, moves with process. The 3-bit
code on trim2..trim0 scales the spacing current by 1 + 0.07 (code - 4), and code 4
(3'b100) is the default.

1. At 27 C and 1.8 V, with the inputs at 0.45 V common mode, set vc to -300 mV
   and measure the minimum gain at each code.
2. Pick the code whose minimum gain lies nearest the typical minimum gain, 6.83 dB
   (tt, 27 C, code 4, in the application of the figures here).
3. Hold the code on the pins. It is then valid at both temperature ends, both
   supply ends and both input common-mode ends.

After trim the minimum gain stays within 0.80 dB of the target at every corner and
at both temperature, supply and input common-mode ends (fs_hot, -40 C, 1.62 V,
0.40 V is the worst), against 1 dB in the specification (trim bench, clean-clone
CI of 40bd986). The picked codes were 4 at tt, fs_hot and sf_cold, 3 at ss_cold and
5 at ff_hot. The trim report (`trim_report.md`) gives the whole table at 0.45 V.

### Output common-mode reference

vref drives a gate of the CMFB amplifier and draws no DC current. It must be
0.45 V for the output to sit inside the next stage's input range. The benches feed
it through 1 kOhm. The CMFB loop keeps the output common mode within 7.6 mV
of vref over the whole gain sweep, with a phase margin of at least 63.5 degrees
(ss_cold, clean-clone CI of 40bd986). R_D's centre is tied to the load gates
through 5 pF, so the drains' common mode also has a fast path in overload.
