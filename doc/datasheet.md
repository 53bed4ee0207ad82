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

The gain falls from about 20 dB to about 6.7 dB as the control goes from +300 to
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
| vcp, vcn | input | vc = v(vcp) - v(vcn) from -300 to +300 mV, common mode 0.30 to 0.55 V (0.45 V nominal) | gain control, +300 mV for maximum gain |
| vref | input | 0.45 V | output common-mode reference, a gate of the CMFB amplifier |
| trim2, trim1, trim0 | input | static CMOS levels | spacing trim code, default 3'b100 |

The amplifier has no clock and no logic. The trim pins switch current legs and
must be held static.

## Electrical characteristics

Every row of the specification, with the rows the project holds itself, from the
whole sign-off run `signoff run signoff/vga.toml` of commit fe71c35, made in the
project's own tree before the final `.ci/run`. In that run vga_core is simulated from its Magic
extraction (capacitance only) and every other block from its schematic, with
estimated wire loads. Sign-off's own table labels these figures "schematic",
although the netlist holds the extracted core. The model row compares the
Verilog-A model with that netlist. Each corner column gives the worst figure at
that corner over its conditions, and the Worst and Where columns give the worst
over all corners and where it occurred. The Model column gives the Verilog-A
model's worst figure over the corners, at code 4, for the rows that the model
reports.

The corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high resistance and
capacitance), ff_hot (ff, 85 C, 1.98 V, low resistance and capacitance), fs_hot
(fast PMOS, slow NMOS, 85 C, 1.62 V) and sf_cold (fast NMOS, slow PMOS, -40 C,
1.62 V). Rows with conditions also sweep supply (1.62 and 1.98 V), temperature
(-40 and 85 C) and input common mode (0.40 and 0.50 V) at each corner. The HD3
rows and ripple_mismatch run 8 fixed-seed mismatch samples on the pairs, tails
and ladders.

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

The table was printed by `python3 -m vga.electrical` from that run's figures.
The gain range stretch row (15 dB) is missed at every corner and both HD3 stretch
rows (-55 dBc) are met. The mismatch samples are drawn device by device in netlist
order, so a change to the router's device list moves every draw. The HD3 and
ripple samples of this run therefore differ from those of earlier runs although
the core did not change.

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
(`hd3_map.csv`, `hd3_map.png`). All 104 points ran. The worst is -62.2 dBc near
maximum gain (vc = +200 and +300 mV) at 320 mVpp.

The model holds no mismatch, and its only nonlinearity is the pair law and the
drain conductance, so it predicts the shape of the map better than its level.
It was compared with the transistor runs of the hd3 bench at tt, 160 mVpp:

| Gain end | Model | Transistors, no mismatch | Transistors, 8 samples |
|---|---|---|---|
| maximum | -74.3 dBc | -70.2 dBc | -71.2 to -69.3 dBc |
| minimum | -78.4 dBc | -95.3 dBc | -94.8 to -65.8 dBc |

At maximum gain the model reads 4.1 dB below the transistors without mismatch.
At minimum gain the transistors without mismatch are 17 dB cleaner than the model,
because the spread array cancels its own third-order term and the model's fitted
pair law does not reproduce that cancellation. Mismatch breaks it, and the
samples spread over 29 dB. The map is therefore a record of the trend with gain
and level, and the HD3 rows in the table, with mismatch, are the guaranteed
figures. Runs: `make hd3-map`, `signoff sim signoff/vga.toml hd3 --corner tt
--samples 0`, and the 8 samples at tt of the sign-off run above.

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

Agreement at 1 MHz in the whole sign-off run, transistors / model in dB (model
row of the table), read from each corner's model bench log of that run:

| Corner | -300 mV | -150 mV | 0 mV | +150 mV | +300 mV | Worst difference |
|---|---|---|---|---|---|---|
| tt | 6.657 / 6.727 | 7.965 / 8.052 | 12.591 / 12.575 | 19.170 / 19.218 | 20.101 / 20.020 | 0.09 dB |
| ss_cold | 5.662 / 5.727 | 6.299 / 6.379 | 11.653 / 11.638 | 18.716 / 18.731 | 18.972 / 18.891 | 0.08 dB |
| ff_hot | 7.877 / 7.970 | 9.669 / 9.761 | 13.750 / 13.734 | 19.556 / 19.574 | 21.169 / 21.080 | 0.09 dB |
| fs_hot | 6.332 / 6.457 | 8.117 / 8.233 | 12.274 / 12.254 | 18.052 / 18.084 | 19.638 / 19.551 | 0.13 dB |
| sf_cold | 6.277 / 6.343 | 6.970 / 7.054 | 12.267 / 12.252 | 19.159 / 19.168 | 19.414 / 19.328 | 0.09 dB |

The model's gain range at code 4 (the table's Model column gives its worst) is
0.15 to 0.21 dB below the transistors' range at code 4 at each corner, because
it reads the minimum gain 0.07 to 0.13 dB high and the maximum gain 0.08 to
0.09 dB low. The transistors' gain range row is the smaller of the code-4 range
and the range at the trimmed code, which is why it reads 12.75 dB at ss_cold
(code 3) against 13.31 dB at code 4.
The fitted parameters of that run:

| Parameter | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| follower_gain | 0.9196 | 0.9345 | 0.9062 | 0.9067 | 0.933 |
| r_unit | 200.2 | 222.1 | 176.3 | 204.9 | 196.2 |
| ladder_ratio | 15.25 | 15.07 | 15.36 | 14.9 | 15.17 |
| i_spacing | 1.443e-05 | 1.027e-05 | 1.965e-05 | 1.657e-05 | 1.167e-05 |
| law_centre | -0.01133 | -0.008888 | -0.01412 | -0.01437 | -0.00976 |
| law_half_width | 0.2004 | 0.1651 | 0.2321 | 0.2301 | 0.1667 |
| law_corner_low | 0.01425 | 0.0159 | 0.01505 | 0.01288 | 0.01787 |
| law_corner_high | 0.03102 | 0.02666 | 0.03672 | 0.04053 | 0.02675 |
| i_tail | 2.046e-05 | 1.302e-05 | 3.152e-05 | 2.289e-05 | 1.587e-05 |
| pair_c1 | 10.95 | 13.3 | 9.288 | 9.38 | 13.17 |
| pair_c3 | 24.82 | 61.62 | 13.81 | 11.34 | 60.23 |
| pair_c5 | 3.438e-17 | 6.619e-13 | 8.384e-20 | 1.425e-11 | 1.828e-13 |
| pair_rise | 0.114 | 0.1232 | 0.1138 | 0.1338 | 0.1157 |
| g_node | 0.0002122 | 0.0001862 | 0.0002515 | 0.0002089 | 0.0002164 |
| g_steer | 3.266e-06 | 2.411e-06 | 4.55e-06 | 3.006e-06 | 3.235e-06 |
| c_drain | 2.401e-13 | 2.5e-13 | 2.297e-13 | 2.512e-13 | 2.296e-13 |
| output_gain | 0.8602 | 0.8435 | 0.895 | 0.85 | 0.8562 |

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
range, so an identical stage can be connected directly. All figures are taken with
such a second stage as the load (at mid gain and code 4, on its own supply pin) and
100 fF on its outputs. A heavier load lowers the bandwidth, which is set at maximum
gain by the drain nodes of the core and the output followers.

### Gain control

The gain is set by vc = v(vcp) - v(vcn). It is highest at +300 mV and lowest at
-300 mV, and it stays at its end value beyond either end, because the router
clips the ladder current exactly. The control inputs are the gates of a
degenerated pfet_01v8_lvt pair. Their common mode is 0.45 V nominal and may lie
anywhere from 0.30 to 0.55 V. Both ends were run in the gain bench at the corners
that limit them (0.30 V at fs_hot and ff_hot, 0.55 V at ss_cold and sf_cold, all
eight conditions, extracted core): the gain stays monotonic and the range is at
least 12.67 dB. At 0.30 V, fast PMOS, slow NMOS and 85 C, 0.36 % of the
full-scale ladder current is left at maximum gain (router testbench).

From 10 % to 90 % of its dB range the gain covers 286 mV of the control at tt
(237 mV at -40 C, 327 mV at 85 C, and 235 to 333 mV at the other corners), and the
slope peaks at 48 dB/V near vc = +70 mV (58 dB/V at ss_cold, 41 dB/V at ff_hot;
gain bench, extracted core). Over the last 20 mV at either end the gain moves by
less than 0.01 dB. An AGC loop
around the amplifier should be designed for the peak slope, because its loop gain
falls to about a third of that near the minimum-gain end.

The gain is monotonic in vc at every corner, supply, temperature and input common
mode that was simulated (5 mV steps).

### Trim procedure

The spacing current, and with it the minimum gain, moves with process. The 3-bit
code on trim2..trim0 scales the spacing current by 1 + 0.07 (code - 4), and code 4
(3'b100) is the default.

1. At 27 C and 1.8 V, set vc to -300 mV and measure the minimum gain at each code.
2. Pick the code whose minimum gain lies nearest the typical minimum gain, 6.66 dB
   (tt, 27 C, code 4, in the application of the figures here).
3. Hold the code on the pins. It is then valid at both temperature ends and both
   supply ends.

After trim the minimum gain stays within 0.87 dB of the target at every corner and
both temperature and supply ends (fs_hot, -40 C, 1.62 V is the worst), against
1 dB in the specification. The picked codes were 4 at tt, fs_hot and sf_cold, 3
at ss_cold and 5 at ff_hot. The trim report (`trim_report.md`) gives the whole
table.

### Output common-mode reference

vref drives a gate of the CMFB amplifier and draws no DC current. It must be
0.45 V for the output to sit inside the next stage's input range. The benches feed
it through 1 kOhm. The CMFB loop keeps the output common mode within 9.9 mV
of vref over the whole gain sweep, with a phase margin of at least 76.7 degrees (ff_hot).
