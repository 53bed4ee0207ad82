Design notes
============

Each entry is a failure met while building the first whole amplifier, with its
cause and the fix now in the circuit or bench. Every figure is a schematic
simulation, from the block testbench of the block named (bench/blocks) or, where
the text names a bench of the sign-off configuration, from that bench in
`signoff sim` or `signoff run`.

Router control pair not fully off
---------------------------------

With an 8/1 um pfet_01v8_lvt pair the off side still carried 2.4 to 7 % of the
tail at +-300 mV. The lvt PMOS has a poor subthreshold slope (105 to 140 mV per
decade). The pair is now 200/1 um with its wells at vdd, which lowers the slope
factor, and the off side carries 0.36 % or less at every corner (router block
bench).

Router top mirror drooping
--------------------------

An lvt top mirror lost 17 % of its current at V_SD = 0.18 V. It is now a plain
pfet_01v8 mirror (800/1 um then, 1200/1 um since the crossing at ss with low
resistance, see below), whose gate still sits above 0.42 V, so the NMOS that
feeds its diode stays saturated. This departs from the rule that bias diodes are
lvt, and the headroom margin in the gain bench watches it.

Router top and bottom currents not equal
----------------------------------------

The router block bench shows the top mirror delivering 3 % less than the bottom
mirror takes at tt, and up to 13 % less at ss -40 C, where the top mirror sits at
0.23 V of V_SD while its diode sits near 1.2 V. The difference flows into the
follower source, so both ladders see the same error: it scales the spacing and
moves the follower current, and the offsets stay symmetric. We keep it for the
first cut. Equal drain voltages on the two mirrors will remove it.

Follower V_SG too high
----------------------

A 72/0.35 um follower needed 0.736 V at ss -40 C, which left no top-mirror
margin. The follower is 96/0.35 um (0.703 V). Its g_m is 3.3 mS at tt instead
of the 4 mS target, because a wider device pushes the centre pair's tail
margin at ff 85 C negative. The measured noise at tt is still 8.2 nV/rtHz.

Gain range short at code 4
--------------------------

The first whole-amplifier run gave 10.4 dB of range at tt (21.8 dB maximum,
11.5 dB minimum), because the tap spacing was sized for the ideal curve width
and our pair curve is wider. The router now mirrors I_S fifteen times instead
of ten (diode 20/2 um, outputs 300/2 um), which gives 13.5 dB at tt. The
ratio of R_u to R_S is unchanged, so the spacing still tracks the pair.

Spacing reference feed going negative
-------------------------------------

With R_S sized for 14 uA, the device that feeds the R_S node had to carry a
negative current at ss -40 C, where I_S falls by about 25 %. R_S is now twelve
units (about 20 uA) and the output legs scale by 0.714.

Replica dV_GS moving with drain voltage
---------------------------------------

Drain-induced barrier lowering on the L = 0.3 um replica moved dV_GS by about
12 mV per volt. lvt cascodes were tried on both replica drains, and were later
removed because the block then never converged from a cold start (see the note
on the spacing reference below). The follower xmf now holds the drain of the
narrow replica one V_GS above x, which gives both replicas nearly the same V_DS.

Mirror ratios built from nf or total width
------------------------------------------

A 16:1 ratio made with nf gave an 18 % error, and an nf-built trim mirror up to
30 %, because in the kit's models the threshold depends on the width that
selects the bin. Every ratio that matters is now made of repeated unit
instances, which give the same result with and without ngspice's HSPICE mode.
The follower current sources are now 22 copies of the pbias diode and the output
sinks 6 copies of the nbias diode. The router's 15x mirrors are still built with
nf, and wait for the router rework.

Trim switches leaking
---------------------

L = 0.35 um lvt trim switches leaked at ff 85 C and moved the code-0 ratio from
0.72 to 0.745. They are now W/L = 4/1 um.

Bias starting without its start-up device
-----------------------------------------

During a 1 us supply ramp, the gate capacitance of the sense PMOS pulled nbias
up and the bias started by itself. With the start-up device disabled, leakage
through xmp2 still started it within 100 to 300 us. MOS decoupling on pbias and
nbias, and a clamp on nbias while the sense node is high, now leave the start-up
device as the only way the loop starts, so the planted fault can show its loss.

Common-mode loop unstable, then slow to start
---------------------------------------------

Without compensation the CM loop crossed at 115 MHz with -73 degrees of phase
margin. A series R-C at pcm (5 kOhm and a 6 pF MOS capacitor to vdd) puts a
zero near the drain-node CM pole, and the loop crosses near 10 MHz with 62 to
71 degrees. That capacitor holds pcm at vdd during power-up, so the loads start
off, and pcm then slewed at 0.15 V/us: the first function run found the
amplifier still dead 4 us after the ramp. A start-up boost (a detector on the
vref-side diode that switches a 10 uA sink onto pcm while the output common
mode is more than about 100 mV low) brings the loop up in under 1 us. It draws
0.13 uA at balance.

In the whole amplifier the first full sign-off run (cmfb bench) found 57.7
degrees at ff_hot, with the crossover at 21 MHz instead of the block bench's
9 MHz, because the real core has more common-mode gain than the block fixture.
The crossover is set by the series resistor, since the capacitor is a short
there. The resistor is now 3.6 kOhm and the capacitor 9 pF, which gives 76.6,
89.4 and 81.7 degrees at ff_hot, ss_cold and tt.

CMFB offset from pcm travel
---------------------------

With plain mirrors the CMFB offset was 10 to 45 mV, because pcm moves from 0.35
to 0.97 V over the corners. Replica-biased cascodes on the output mirrors hold it
to a few millivolts.

Gain sweep too slow in sign-off's ngspice mode
----------------------------------------------

Sign-off runs ngspice in HSPICE mode, where every point of a DC sweep and every
AC run starts from a cold operating point. The CM loop does not converge from
cold within the iteration limit, so every point falls back to gmin stepping and
costs about 0.8 s. A 121-point AC sweep took 3 minutes against the 60 s limit,
and a nested DC sweep 4 minutes. Bisecting vga_cmfb found no single device at
fault. The gain bench now steps the control in a transient, under a 2 mV,
1 MHz differential tone, and reads the gain from the last period of each 2 us
step. Thirteen AC runs every 50 mV check the tone sweep (within 0.006 dB at tt)
and give the range. The whole deck takes 45 s at tt and at ss_cold. The trim search inside the gain
bench uses the same rule and target constant as the trim bench, because the
post script picks the code from the simulated gains of all eight codes.

A first version ramped the control continuously and read one period per step.
It disagreed with AC by up to 0.054 dB where the gain is steepest, because the
router lags the control by about 0.2 us. The staircase with 1 us of settling
removed the lag.

Start-up bench erroring on a dead bias
--------------------------------------

With the start-up device disabled, the first startup post script raised an error
(never settled) instead of printing a figure, so sign-off saw an error rather than
a failed row and the planted fault was not caught. A bias that is off, or does not
settle within the record, is now reported at the length of the record after the
ramp (20 us) as a lower bound, which fails the 10 us row. Missing or garbled
records still raise an error.

Spacing reference needing gmin stepping from cold
-------------------------------------------------

In HSPICE mode every DC point of the spacing block was a cold start that plain
Newton never solved. Bisecting found the lvt cascode between the wide replica and
the loop node. The loop was rebuilt without cascodes: the wide replica is a diode
on R_S, the narrow one drains into a sense node fed 10 uA, and an lvt follower
from that node feeds R_S. Both replicas now see nearly the same V_DS, the block
converges from cold at all three corners, and dV_GS/W spreads 0.4 % over them.
I_S at tt rose by 5.6 %, so the trim target moved from 8.37 to 7.93 dB, and the
tt check in the trim bench caught the stale constant on the first full run.

Bias landing in a nearly-off state
----------------------------------

The hold-off clamp on nbias was driven by the analog sense node, and half on it
could hold nbias near 0.56 V after the start-up had released. That was a second
DC solution at ss -40 C. The clamp now has its own full-swing inverter.

Leakage starting the bias on a slow ramp
----------------------------------------

With the start-up device disabled (the planted fault), the bias still came up at
ff 85 C on the 1 ms ramp, from leakage. The fault is still caught at every other
run of the startup row. We keep the case as it is, because the start-up device
only has to be sufficient, and a bias that starts without it is no hazard.

Centre tails out of headroom at fs 85 C
---------------------------------------

The gain bench at fs (fast PMOS, slow NMOS), 85 C, 1.62 V and input 0.40 V put
the centre tail node at 0.129 V. Two things were wrong there. The pair V_GS
carried about 30 mV of body effect from its own tail voltage, and the 8/1 um
tail device had a V_dsat of 0.156 V at 85 C, so at 0.15 V it had already lost
12 % of its current. The fixed 0.15 V need in the margin hid the second fault.

We tried two other pair sizes first (gain bench conditions run by hand, schematic):

- L = 0.15 um pairs lowered V_GS by 31 mV but cut the maximum gain by 4 dB, because
  the pairs' output resistance fell.
- 40/0.3 um pairs lowered V_GS by 36 mV but the bandwidth fell to 44 MHz at ss
  85 C, because the pair C_gd, multiplied at the taps, loads the followers.

The fix keeps the 20/0.3 um nfet_01v8 pairs and puts each pair in its own
isolated p-well tied to its tail, which removes the body effect (tail node 0.153
V at the same condition). The wide replica in the spacing reference sits in an
isolated p-well at its source too, so the spacing still tracks. The tails are
32/0.5 um (V_dsat 0.078 V at 85 C). The gain bench now takes the tail margin over
all twelve tails against the tail device's V_dsat plus 50 mV, as for the other
current sources, and prints the lowest tail node.

Wider spacing after the p-well change
-------------------------------------

Removing the body effect from the wide replica raised dV_GS from 49.6 to 60.9 mV
at tt, so the full-scale spacing grew to about 0.54 of the curve width and the
range to 15.3 dB. The ladder tops then ran into the top mirrors at ss 85 C
(headroom margin -8.5 mV). R_S went from 12 to 15 units, which brings the range
back to about 13.4 dB at code 4 and the top margins above zero.

Follower current source short at sf -40 C
-----------------------------------------

The crossing runs found the follower current source 36 mV and the top mirror
25 mV short at sf (fast NMOS, slow PMOS), -40 C, 1.62 V, input 0.50 V (gain bench
with a corner of its own). The slow PMOS puts the follower source highest there,
and the L = 2 um pbias unit had a V_dsat near 0.27 V. The pbias unit is now 16/2
um (two fingers), so the current sources run at half the density, and with R_S
at 15 units both margins are 15 mV or more. sf -40 C is now a corner of the
sign-off configuration.

Minimum gain moving with supply
-------------------------------

Minimum gain at tt rose 0.74 dB from 1.62 to 1.98 V. The tail current rose 9 %,
because the beta multiplier and its mirrors were L = 1 um devices whose V_DS
follows the supply. All bias devices, and every device that copies pbias or
nbias, are now L = 2 um, which halves the change (0.47 dB). The trim code is
picked at 27 C and 1.8 V, as a tester would, and an own row checks the
trimmed minimum gain at both supply ends and both temperature ends.

Bandwidth margin for the drawn core
-----------------------------------

At ss, 85 C, 1.62 V and high resistance the schematic gave 73.5 MHz, with about
77 fF per drain node left before 60 MHz. We added a floorplan estimate to the
core before drawing it (40 fF per drain for the bus and its runs, 12 fF from dp
to dn) and 10 fF per drain at the top level for the run to the output followers,
which stays when the core is extracted. The margin was then won in the circuit:
R_D went from 34 to 26 um of res_high_po, trading about 1.5 dB of maximum gain
for 20 % more bandwidth. The bw bench prints the drain capacitance (dp_cap_ff).

Gain bench blind to the drawn core's devices
--------------------------------------------

The first whole run with the extracted core gave no gain figures at all, because
the bench read the tail and load V_dsat from devices inside vga_core, and
extraction renumbers them. The bench now reads both from copies of the tail and
load devices in the deck, biased from the run's own tail current (six times it
for the load), and reads only nets inside the core.

Maximum gain lower on the extracted core at ss_cold
---------------------------------------------------

The extraction writes R_D as the kit's fixed-width res_high_po_1p41 device, where
the schematic uses res_high_po with w=1.41. At ss_cold (high resistance) the
maximum gain reads 18.97 dB extracted against 19.76 dB on the schematic, and at
ff_hot 21.17 against 20.71 dB, so the two models spread differently over the
resistor corners. LVS does not compare resistor bodies, so both pass. We keep the
extracted figure as the signed-off one. It leaves 0.97 dB of margin at ss_cold.

Control law too steep
---------------------

The first router switched its whole tail within about +-100 mV of the control,
so 10 % to 90 % of the dB range spanned 194 mV at tt and the slope peaked near
77 dB/V. An AGC loop around it would see its loop gain vary about fifty times.

Attempt 1 degenerates the control pair. Each side is sixteen pfet_01v8_lvt
25/1 um units over 12.3 kOhm of res_high_po, one unit of each side feeding a
sense diode. The vcn sense current, less a fifth of the vcp sense current, is
taken out of the output diode, so I_L is clipped exactly at both ends rather than
fading out along the tanh tails. The mirrors are now unit instances. Run:
`signoff sim signoff/vga.toml gain --corner tt`, extracted core.

- control_span_mv 280 at tt (238 at -40 C, 320 at 85 C), peak slope 50 dB/V
  (was 77), the change over the last 20 mV under 0.01 dB at both ends.
- Range and maximum gain moved by less than 0.07 dB.

The span can't reach 400 mV with this scheme. The law's width is I_S times the
degeneration, and I_S follows the replica's dV_GS, which grows 16 % from 27 to
85 C. The dB law needs about 560 mV of linear I_L for a 400 mV span, so the ends
would no longer be reached at +-300 mV when hot. With exact clipping the ceiling
is near 345 mV at tt.

Attempt 2 shapes the law toward linear in dB. Near full scale the gain in dB
hardly moves with I_L, so a law that is linear in I_L spends the control between
90 % and 100 % of the range on a large part of I_L. Two of the fifteen output
units of each side now feed a second node, nshape, which the cut-off current
drains twelve times, against nineteen for ngate. Its current is turned around
into ngate 1:1, so I_L rises steeply over the first fifth of the law from the
minimum-gain end. The cut-off now subtracts a quarter of the vcp sense current
rather than a fifth, which moves the full-scale end toward the steeper middle of
the pair's characteristic, and the degeneration grows to six units (14.8 kOhm).
The turnaround devices are L=4, because at L=1 their drain voltages differ
enough to raise full scale by 3 %. Runs: `signoff sim signoff/vga.toml gain
--corner tt` and `--corner fs_hot`, all eight conditions and the default,
extracted core.

- control_span_mv 328.5 at tt (277 to 278 at -40 C, 375 to 376 at 85 C), peak
  slope 37.5 dB/V, end changes 0.0006 and 0.002 dB.
- fs_hot: 385 to 388 mV at 85 C and 281 mV at -40 C. The worst end change is
  0.071 dB, at the maximum-gain end at 85 C and 1.62 V.
- range_db 13.51 at tt (13.45 before), 13.11 to 13.77 at fs_hot.
- margin_mv unchanged at tt (106.5 mV). The router's own terms stay above
  160 mV, and the smallest terms are the tails and the output sinks.

The span still follows I_S, so hot corners approach the ends. The law can't be
widened further without losing the maximum-gain end at fs_hot.

Attempt 3 makes the law's width independent of I_S. The degenerated pair now
runs from a tail of its own, the V_GS of xmv1 over 20 units of res_high_po,
closed by a source follower and started by a resistor from vdd. At 2/0.5 um and
about 14 uA that V_GS moves by less than 3 % from -40 to 85 C, and the width is
this tail times the degeneration, so it no longer grows with temperature. The
clipped law current I1 and its complement I2 (the cut-off current, copied into a
second node) drive the gates of a pair in weak inversion whose tail is I_S. That
pair shares I_S as I1 shares I1 + I2, so full scale stays 15 I_S and the ends
stay exact, because one of I1 and I2 is zero at each end. The shaping branch of
attempt 2 is kept. The degeneration is nine units (22.1 kOhm), the cut-off
subtracts a third, and the law diode is four 4/1 um units, which holds nlaw low
enough for the pair's margin at a 0.30 V control common mode. The sixteenth
unit of the transfer pair has a diode of its own, because with its drain at vss
it took enough extra current to lower full scale by 1 % and the range by
0.09 dB. Runs: `signoff sim signoff/vga.toml gain` at all five corners, all eight
conditions and the default, extracted core.

- control_span_mv 339.4 at tt (337 to 352 mV over its eight conditions), peak
  slope 37.8 dB/V, end changes 0.0008 and 0.006 dB.
- Over the corners and conditions the span stays between 313 and 373 mV, lowest
  at sf_cold (-40 C, 1.62 V), highest at fs_hot (1.98 V). Supply moves it about
  5 % and temperature about 3 %.
- The largest end changes are 0.058 dB at the minimum-gain end (fs_hot, 85 C,
  1.98 V) and 0.057 dB at the maximum-gain end (fs_hot, 85 C, 1.62 V).
- range_db 13.47 at tt (13.45 before) and 12.85 dB at worst (ss_cold, 85 C,
  1.62 V), against 12.84 dB in the results table. Before the transfer fix the
  worst was 12.71 dB.
- margin_mv at the default conditions is 106.5, 113.1, 34.1 and 58.6 mV at tt,
  ss_cold, ff_hot and fs_hot, as in the results table. Its worst is 1.6 mV
  (sf_cold, 85 C, 1.62 V, input 0.50 V, code 7), against 3.0 mV in the table.
  That term is the top mirror, whose full-scale current is now 0.3 % higher.
- In the router testbench at tt, the pair's margin at a 0.30 V control common
  mode is 123 mV (128 mV before), and I_L at maximum gain is 0.2 to 0.35 % of
  full scale (0.002 % before), because the cut-off at nlaw is softer than at the
  output diode.
- Input-referred noise at tt is 8.29 nV/rtHz (noise bench, extracted core), as
  in the results table.
- The reference and the transfer branch add about 45 uA of supply current by
  their design values. The power bench was not rerun.

We kept attempt 1 in the product. Attempt 3 adds a self-biased loop (the V_GS
reference of the law's tail) whose start-up and stability have not been simulated,
and it is a change of the router's architecture that has not been reviewed. In the
router testbench at fs, 85 C, 1.62 V and a 0.45 V control common mode it also
leaves 3.2 % of full scale at maximum gain, against 0.12 % for attempt 1. The cells
of attempts 2 and 3 are not committed. The figures above come from their runs.

The 400 mV span is out of reach with a clipped law built from one degenerated
pair. With the width fixed, the limit is the law's shape and the sharpness of
its ends. Between 10 % and 90 % of the dB range we get about 0.6 of the law's
width, and the law must finish inside about +-280 mV for the last 20 mV to stay
flat. Ten degeneration units gave 357 to 367 mV at tt in router runs with the
bias and spacing cells, but the ends then reached 0.09 to 0.13 dB at ff_hot and
fs_hot, because the cut-off softens as the pair nears full steering and the
L=1 sense mirrors blur it. A longer sense mirror sharpened the cut-off but
starved the pair at fs 85 C and 1.62 V. About 0.7 of the width would be needed,
which asks for a law close to linear in dB over the whole control, with a second
shaping branch at the maximum-gain end and cut-off mirrors of higher output
resistance that still fit at a 0.30 V common mode.

The low common-mode fix below changed attempt 1's pair units, sense diodes and
cut-off, and the committed router now gives control_span_mv 285.7 at tt with a
peak slope of 48.5 dB/V (whole sign-off run of fe71c35,
extracted core).

Router at a low control common mode, fast PMOS and hot
-------------------------------------------------------

The router testbench (bench/blocks/vga_router.sp, tail 14 uA, ladder ends held)
was run with attempt 1 at fs, 85 C, 1.62 V with the control common mode at 0.30,
0.35, 0.40, 0.45, 0.55 and 0.60 V. Slow NMOS puts the output diode ngate at
0.535 V, and fast PMOS leaves the control pair little threshold, so with a gate at
0.15 V the pair units leave saturation (margin_pair -102 mV at 0.30 V). Their
source then rises, the off side conducts, the cut-off no longer exceeds what ngate
receives, and the state holds itself.

===================  ========================  ===================
Control common mode  I_L left at maximum gain  I_L at minimum gain
===================  ========================  ===================
0.30 V               68.9 uA (33 %)            203 uA (-4 %)
0.35 V               33.1 uA (16 %)            207 uA
0.40 V               5.2 uA (2.5 %)            210 uA
0.45 V               0.25 uA (0.12 %)          211 uA
0.55 and 0.60 V      under 0.03 uA             211 uA
===================  ========================  ===================

At tt, ss -40 C and ff 85 C the 0.30 V case leaves under 0.15 uA. The first
router left 0.68 % here, so the sense subtraction of attempt 1 made this crossing
worse. Both the 15 units into ngate and the sense units into their 1/1 um diodes
sit in triode there (at +300 mV the vcn sense unit had 28 mV of V_SD).

We tried one fix in the router testbench (fs 85 C 1.62 V, tt, ss -40 C and
ff 85 C, control common mode 0.30 to 0.60 V) and then in the gain bench. The
sense diodes and the cut-off units go from 1/1 to 8/1 um, which lowers nsense and
psense so the sense units stay saturated, and the output diode and its mirror
units go from 20/2 to 40/2 um (nf=4), which lowers ngate by 45 mV.

- fs 85 C, 0.30 V: 0.067 uA left at maximum gain (68.9 uA before), 208 uA at
  minimum gain; at 0.40 and 0.45 V, under 0.02 uA and 213 uA.
- Full scale rises by 1.0 to 1.6 % at every corner, the bottom mirror's droop from
  2.5 to 3.1 % at tt, and its margin improves by 20 mV.
- The sense-diode change alone removes the leak at maximum gain (0.034 uA at
  0.30 V) but leaves minimum gain 6 % low at 0.30 V.

In the gain bench (`signoff sim signoff/vga.toml gain --corner tt,fs_hot`,
extracted core) the fix moved the law: control_span_mv fell from 280 to 263 mV at
tt and the peak slope rose to 54 dB/V, the range at fs_hot fell to 12.82 dB at a
trimmed code of 3, and at eight of the sixteen conditions the tone sweep and the
1 MHz AC points differed by up to 0.056 dB (against 0.05 dB allowed), because the
larger ngate capacitance slows the router against the 2 us control steps. It was
taken back out.

An NMOS cascode between the pair and its diodes, which this note once proposed,
can't help. Its source sits on the diode and its drain on the pair, so it raises
the pair's drain rather than lowering it. A testbench run with a resistor-biased
cascode found the operating point with the pair's drains pulled above vdd and the
cascode off, which is a second, dead state as well.

Two other changes failed in the router testbench. A plain pfet_01v8 pair
clears the 0.30 V case (0.004 % left) but puts rs at 1.73 V at ss -40 C, 1.62 V
and a 0.60 V common mode, above the supply. A bottom mirror at L = 1 um with the
same W/L lowered ngate by only 10 mV, because the shorter lvt device has a
higher V_th in this kit (V_GS 0.563 V at 10/1 um against 0.535 V at 20/2 um,
fs 85 C, 13 uA).

The fix now in the router works on both sides of the margin. The pair units go
from 25/1 to 8/1 um, so the same current runs at three times the density and V_SG
rises by about 40 mV, and the sense diodes and cut-off units go from 1/1 to 4/1 um
at L = 1, which lowers the sense nodes by about 60 mV and keeps the mirror's
drain voltages matched as before. The saturated sense units sharpen the
cut-off, so the law narrowed (control_span_mv 272 at tt with the old count). The
cut-off now takes 21 units rather than 23 and subtracts a quarter of the vcp
sense current rather than a fifth, which puts the law back at its old width and
makes the minimum-gain end flat. With a fifth and 21 units the minimum-gain end
still moved 0.08 dB over the last 20 mV at ff_hot, because the slow discharge of
the larger nsense node at a few nA trails the 2 us control steps.

- Router testbench at fs 85 C 1.62 V: 0.77 uA (0.36 %) left at maximum gain at
  0.30 V, 0.09 uA at 0.40 V and 0.06 uA at 0.45 V; 207 uA at minimum gain at
  0.30 V against 211.6 uA at 0.60 V. At tt, ss -40 C, sf -40 C and ff 85 C every
  common mode from 0.30 to 0.60 V leaves under 0.1 uA.
- Gain bench at a 0.30 V control common mode (fixture edited in a scratch copy,
  committed cells, extracted core), fs_hot and ff_hot, all eight conditions:
  monotonic, range_db 13.07 dB at worst (fs_hot, 85 C, 1.62 V, input 0.40 V), end
  changes 0.017 and 0.025 dB at worst, margin_mv 25.0 mV at worst.
- The same at 0.55 V, ss_cold and sf_cold: monotonic, range_db 12.67 dB at worst
  (ss_cold, -40 C, 1.62 V, input 0.40 V), margin_mv 25.4 mV at worst (sf_cold,
  85 C, 1.62 V, input 0.50 V).
- At the 0.45 V default, control_span_mv is 285.7 at tt (280 before), 331.7 at
  ff_hot and 330.2 at fs_hot, with end changes under 0.003 dB at all three (whole
  sign-off run of fe71c35).

The datasheet gives the control common mode as 0.30 to 0.55 V.

Top mirror short at ss with low resistance, hot
-----------------------------------------------

The gain bench at a corner of its own (ss, res and cap low, 1.62 V) left the top
mirror 14 mV short at 85 C, input 0.50 V, code 7 (9.4 mV with the router above).
Low resistance raises I_S and so I_L by about 15 %, and the plain pfet_01v8 top
mirror then runs out of V_SD. A top mirror at L = 0.5 um would win 20 mV of
V_dsat in the router testbench but doubles its systematic error against the
bottom mirror, so each top mirror device is now 1200/1 um instead of 800/1 um.
It is two 600/1 um instances, because the kit's models bin W only up to
1000 um and plain ngspice finds no model above that.

- Gain bench at that corner, all eight conditions (extracted core): margin_mv
  4.8 mV at worst (85 C, 1.62 V, input 0.50 V, the top mirror at code 7),
  range_db 13.10 dB, monotonic. 1600/1 um would give 13 mV on the top mirror but
  leaves the margin at 5.8 mV, set by the follower current source.
- Router testbench at ss -40 C: V_dsat of the top mirror 69 mV at 207 uA (80 mV
  before).
- The larger drains load the ladder tops. The bw bench at ss_cold gave 77.3 MHz
  with the 800/1 um mirror and 74.3 MHz with 1200/1 um (extracted core), still
  above the 60 MHz limit.


Model low at minimum gain
-------------------------

The first model fit read the minimum gain 1.3 dB below the transistors at tt
(model bench, extracted core), with maximum gain within 0.04 dB. It took the drain
node's resistance from one run with every pair balanced. As the pairs steer, their
on devices see a tail current source at the source and their drain resistance
rises, so the drain node's resistance grows by about 18 % at minimum gain. The
model bench now sweeps the core a second time with the drains split by 20 mV and
fits the drain conductance as g_node - g_steer times the sum of the squared pair
shares. The worst difference fell to 0.09 dB at tt and 0.13 dB over the corners.

The router law fit also missed by 2.4 % at fs_hot, where the maximum-gain end
rounds off more slowly than the minimum-gain end. The ramp now has a corner
parameter for each end.

Crossing script expecting a removed figure
------------------------------------------

`make crossings` reported the router as failed at every crossing, because
bench/blocks/crossings.py still required pair_residual_n_pct, which the router
testbench stopped printing when the degenerated pair came in. It now requires
margin_pair, which the testbench prints, and every block passes at the four
crossings.

Stress offset of the drawn pairs
--------------------------------

The first drawn core put each pair's halves A B B A on one diffusion with no
dummy fingers, so only A had fingers at the diffusion ends (SA 0.29 um). The
kit's nfet_01v8 models carry the diffusion stress effect, but the schematic and
Magic's extraction both leave sa and sb at zero, so no sign-off run saw it. The
stress bench of the core's configuration reads each finger's SA and SB from the
drawn cell and simulates every pair finger by finger at a 20 uA tail. It gave
8.887, 8.854 and 8.920 mV of input offset at tt, ss_cold and ff_hot for every
pair (`signoff sim signoff/vga_core.toml stress`, drawn cell of c07622c).

End dummies alone do not reach the 0.5 mV row. In a one-pair deck at tt, one
dummy finger at each end left 2.97 mV and two left 1.46 mV.

Each slot now holds two islands, A B and B A, 0.27 um apart. An island is its own
mirror image with A and B exchanged, and the model takes SA and SB alike, so
every A finger has a B finger with the same spacing. The stress bench gives
0.0000 mV at all three corners. The slot grew from 6.6 to 7.16 um, and the drawn
shapes of the core from 91.2 to 97.7 um in width. The bench also checks that the pair fingers read
from the drawn cell are the devices the extraction found on each tap.

The shallow trench beside A's outer ends is wider than the 0.27 um gap beside B's.
The kit's model has no term for trench width, so no run here rates that.

Common-mode input and supply reaching the differential output
-------------------------------------------------------------

With the first drawn core the rejection bench (whole amplifier at maximum gain,
extracted core) gave these figures at 10 MHz against a -70 dB row:

=========  ==================  =============
Corner     Common mode (dB)    Supply (dB)
=========  ==================  =============
tt         -50.0               -57.9
ss_cold    -49.0               -56.9
ff_hot     -50.6               -58.6
fs_hot     -47.5               -56.4
sf_cold    -50.7               -58.6
=========  ==================  =============

The drain buses were only part of the cause. We removed groups of capacitors
from a copy of the extracted netlist and reran the bench at tt:

- without the wiring capacitance of dp and dn to other nets, -57.4 and -58.5 dB;
- without the wiring capacitance of the taps, -63.9 and -70.7 dB;
- without both, -160 and -184 dB.

The taps of ladder A carried 59.5 fF of wiring against 44.1 fF on ladder B,
because the outer A halves were strapped on metal 2 above the pocket (over the
n-well) and on a long metal 1 strap below, and the inner B halves on short metal
1 straps. Through the ladder resistance this turns a common-mode input into a
differential gate signal, which the pairs amplify. dp and dn differed by 2.4 fF
to the tails and by 0.9 fF to vdd.

The fix keeps the pair order and the two ways of strapping, but pairs 6 to 11
put B on the outer halves, so tap j of either ladder has the same strapping. The
drain buses keep their two tracks and cross at the array centre, dp on the upper
track to the left and dn to the right. The loads and the R_D ends drop to the
upper track on n-well walls at mirror positions. The taps now carry 53.80 and
53.77 fF, and dp and dn 48.89 and 49.00 fF. We also tried the loads at their old
spacing from the centre, with the drops moved out to the walls. That cost 3 dB
of common-mode rejection, because pcm then runs over the pairs of slots 5 and 6
alone.

=========  ==================  =============
Corner     Common mode (dB)    Supply (dB)
=========  ==================  =============
tt         -81.7               -89.6
ss_cold    -79.2               -87.1
ff_hot     -83.9               -92.6
fs_hot     -78.7               -89.4
sf_cold    -81.5               -89.4
=========  ==================  =============

Runs: `signoff sim signoff/vga.toml rejection` at all five corners, and `bw` at
all five corners with the bandwidth rows' supply and temperature ends, extracted
core. The bandwidth is 70.98 MHz at worst (ss_cold, 85 C, 1.62 V), and the
drain pole is 117.2, 108.6 and 133.4 MHz at tt, ss_cold and ff_hot (core bench),
against 117.7, 109.1 and 134.1 MHz before. The loads are now 14.3 um apart
(11.4 um before) and still not common-centroid. The rejection rows don't need
that, and there is no gradient figure to rate it.

Two stages in cascade
---------------------

The receiver runs two identical stages DC-coupled on one differential control,
so the chain bench (bench/chain.sp with bench/chain_fixture.spice) drives two
stages from the 200 Ohm source into a third stage at mid gain. Every stage has its
own trim pins at code 4 through 10 kOhm. Two AC runs, one at each end of the
control, give the chain's range at 1 MHz and its -3 dB bandwidth at maximum gain,
and the post script also reads the first stage's response at the second stage's
input. The deck takes 24 to 32 s per corner.

Runs: `signoff sim signoff/vga.toml chain` at all five corners, extracted core,
before any change to the cells.

=======  ==========  =====================  =================  ==================
Corner   Range (dB)  Chain bandwidth (MHz)  First stage (MHz)  Second stage (MHz)
=======  ==========  =====================  =================  ==================
tt       26.89       54.3                   83.5               83.2
ss_cold  26.62       48.4                   74.2               74.0
ff_hot   26.59       63.0                   97.1               96.6
fs_hot   26.61       51.7                   79.6               79.3
sf_cold  26.27       57.5                   88.3               88.0
=======  ==========  =====================  =================  ==================

The range row (24 dB) is met everywhere. The bandwidth row (50 MHz) is missed at
ss_cold. Each stage keeps a nearly single-pole response, so the chain reaches
about 0.65 of one loaded stage's bandwidth, and 50 MHz asks for about 77.5 MHz
per stage against the 60 MHz of the single-stage row. A node-by-node AC run at
ss_cold (scratch copy of the chain deck, extracted core) puts the loss of one
stage at 50 MHz at 1.0 dB at the drains (the drain pole near 100 MHz) and 0.6 dB
at the taps (ladder and follower driving the pair gates). The output followers
add nothing, and the second stage is loaded by the third exactly as the first is
by the second.

We tried two changes to the output followers in vga_outbuf, which load dp and
dn with their gate capacitance (same scratch chain deck, ss_cold, extracted
core):

- nfet_01v8 at 30/0.15 um in place of 60/0.15 um: 50.4 MHz, chain maximum gain
  0.09 dB lower, drains 29 mV higher. The load term of the gain bench's margin
  is 127 mV or more at the ten ss_cold and sf_cold conditions that were run, so
  the drains can afford it there. fs_hot was not run.
- nfet_01v8_lvt at 30/0.15 um: 50.2 MHz, chain maximum gain 0.32 dB higher,
  drains 58 mV lower.

Neither is in the cells. Both clear 50 MHz by under 1 %, both move every
single-stage figure (gain, trim target, HD3, noise and the model fit), and the
lvt one moves minimum gain by about 0.2 dB a stage. `signoff/pending` lists the
row.

Offset at the second stage
--------------------------

At maximum gain the first stage's output offset is amplified about ten times by
the second. The chain_offset bench reads the second stage's differential output
from one operating point, and its row runs the 8 fixed-seed mismatch samples at
tt (extracted core).

We took the limit from the HD3 of one stage at maximum gain with a DC offset at
its output. A scratch copy of the hd3 deck added a differential DC input, set
the 10 MHz tone for 160 mVpp at the output by AC at that operating point, and
read HD3 from the last four periods (extracted core, no mismatch).

======================  =========  ===========================  =========  ==========================  =========
Output offset, tt (mV)  HD3 (dBc)  Output offset, ss_cold (mV)  HD3 (dBc)  Output offset, ff_hot (mV)  HD3 (dBc)
======================  =========  ===========================  =========  ==========================  =========
0                       -70.2      0                            -64.5      0                           -74.1
201                     -69.5      175                          -64.3      337                         -67.7
391                     -66.0      336                          -64.1      537                         -68.1
561                     -60.4      469                          -63.5      625                         -65.3
697                     -60.4      519                          -57.0      704                         -59.8
785                     -46.2      595                          -45.4      768                         -52.5
\                                                                          809                         -41.7
======================  =========  ===========================  =========  ==========================  =========

The stage stays linear until its output nears full scale and then falls off a
cliff. -45 dBc is reached at about 790 mV at tt, 598 mV at ss_cold and 796 mV at
ff_hot. The row's limit is half the smallest of these, 300 mV. The factor of two
covers the gain spread between corners and the offset's drift, which the tt-only
sample run does not see. At 300 mV the table gives -64 dBc or lower at all three
corners.

======  =======================  ========================  ===============================================
Sample  First stage output (mV)  Second stage output (mV)  Second stage input common mode from 0.45 V (mV)
======  =======================  ========================  ===============================================
1       -3.8                     -31.6                     12.1
2       -1.5                     -14.4                     -14.5
3       -0.8                     -58.7                     2.6
4       21.8                     189.7                     -13.7
5       -13.3                    -137.5                    -3.8
6       -3.3                     -45.9                     8.3
7       -45.0                    -442.7                    -4.5
8       -26.5                    -290.9                    17.3
======  =======================  ========================  ===============================================

Run: `signoff sim signoff/vga.toml chain_offset --corner tt --samples 8`,
extracted core. The spread is 191 mV (one sigma over the eight samples), and
sample 7 misses the 300 mV limit. Mismatch does not saturate the chain (sample 7
would still give about -63 dBc at tt by the table above), but with this spread
about one part in eight would exceed the limit. The offset comes from the
first stage's own input-referred offset of up to 4.5 mV. An offset-cancellation
loop around the chain, with a high-pass corner under 1 MHz, would remove it. It
changes how the DC benches measure gain and has not been built, and
`signoff/pending` lists the row.

With the mirrored islands (no stress offset) and the grouped unit copies, the
clean-clone CI of 40bd986 gives 401.0 mV at tt sample 7 and 11.9 to 266.1 mV for
the other seven samples (one sigma 141 mV, first stage 15.6 mV). The mismatch
samples are drawn anew whenever the netlist's device list changes, so these are
not the samples of the table above.

To find where it comes from we kept the mismatch of one group of devices and
set mult to 1e12 on every other transistor, which removes its draw without
moving its operating point (scratch copies of sample 7's deck from that run,
with sign-off's ngspice settings):

================================  ==========================
Devices with mismatch             Second stage output (mV)
================================  ==========================
all                               -401.0
input followers (xmf)             -269.6
follower current sources (xmc)    -50.4
gain core (pairs, tails, loads)   -85.6
output followers and sinks        -35.8
CMFB, router, spacing, bias       under 0.01
================================  ==========================

The pfet_01v8_lvt input followers, 96/0.35 um, give two thirds of the offset. A
larger follower was tried in the cells (chain_offset at tt with 8 samples, and
gain, chain and bw at sf_cold, fs_hot and ss_cold, extracted core):

- 192/0.7 um (four times the area): sample 7 at 311.3 mV, still over 300.
- 288/1.05 um (nine times): 271.2 mV at worst, so the row is met, and the chain
  bandwidth rises to 59.1 MHz at ss_cold. But the lvt threshold grows with L,
  and headroom_margin falls to -103.1 mV (sf_cold, -40 C, 1.62 V, input 0.50 V).

The follower source must stay in the window between the top mirror at sf -40 C
(15.6 mV of margin) and the tails at fs 85 C (24.9 mV). A scratch deck of one
follower at 0.44 mA gave its V_SG against the 96/0.35 um device: 168/0.4 um
moves it by +6.9 mV at sf -40 C and -15.7 mV at fs 85 C, which fits, but only
doubles the area, and 264/0.45 um (3.5 times) moves it by +13.8 and -24.0 mV,
which leaves about 1 mV at each end. Neither would bring sample 7 under 300 mV
by the table above. The cells keep the 96/0.35 um follower, and the row needs
the offset-cancellation loop.

Overload and the next stage's input common mode
-----------------------------------------------

The chain_overload bench drives the chain at maximum gain with three whole
cycles of a 1 Vpp differential 10 MHz burst from 0.2 us, made of two sine
sources so that the burst has no step and its ends are time steps of the run. It
reports the largest distance of the second stage's input common mode from 0.45 V
over the record, and the time after the burst until both chain outputs are back
within 1 % of their values before it. The specification gives the input common
mode as 0.40 to 0.50 V, so the first figure is held at 50 mV. The deck takes 38
to 45 s per corner.

Run: `signoff sim signoff/vga.toml chain_overload` at all five corners, extracted
core.

=======  ==========================  ========  =====================  =============
Corner   Input common mode, low (V)  High (V)  Largest distance (mV)  Recovery (us)
=======  ==========================  ========  =====================  =============
tt       0.267                       0.519     183                    0.40
ss_cold  0.350                       0.729     279                    0.62
ff_hot   0.070                       0.775     380                    0.31
fs_hot   0.227                       0.633     223                    0.55
sf_cold  0.295                       0.650     200                    0.42
=======  ==========================  ========  =====================  =============

Recovery meets 2 us everywhere. The common mode misses 50 mV at every corner. A
five-cycle burst reads the same at tt and up to 30 mV more elsewhere (410 mV at
ff_hot, 248 mV at fs_hot), so the three-cycle deck is slightly optimistic. We
keep it for its run time while the row is far from met.

The cause is not the size of the drain swing alone. A run at fs_hot with the
schematic core and the device currents recorded showed three effects:

- The on device of each pair follows its rising gate, on both half cycles, so
  the twelve tail nodes rise from 0.20 to 0.33 V and the tail current grows by
  about 5 % (276 to 290 uA) at twice the burst frequency.
- The rising drain drives its PMOS load into triode (1.50 V on a 1.62 V supply),
  and the falling drain raises its load's current through channel-length
  modulation.
- The drain common mode has no resistance of its own, because R_D carries no
  common-mode current, so these imbalances of 10 to 15 uA move it by hundreds of
  millivolts. The CMFB loop crosses near 10 MHz and can't follow a disturbance
  at 20 MHz. After the burst the drains sit about 250 mV high and return with
  the CMFB's own time constant.

We tried clamps across dp and dn in vga_outbuf, each in a scratch copy of the
chain deck with a five-cycle burst at fs_hot, extracted core, against 242 mV
without a clamp:

- Two sky130_fd_pr__diode_pd2nw_05v5 diodes anti-parallel, 4 and 40 um2: the
  transient stopped with a time step too small at 29 ps (40 um2), and the 4 um2
  run never finished. The diode model's tiny series resistance is the likely
  cause. Its forward drop at 120 uA also spreads from 0.70 V (ff_hot) to 1.0 V
  (ss_cold).
- One pfet_01v8_lvt 2/0.5 um diode each way, wells at their sources: 207 mV.
  The clamp carries too little of the 120 uA that a fully steered core pushes
  from one drain to the other.
- Two pfet_01v8_lvt 4/0.5 um diodes in series each way: 222 mV.
- One pfet_01v8_lvt 20/0.5 um diode each way: 324 mV. The drains now stay within
  0.49 V of each other but fall together, to 0.85 and 0.36 V.
- Two pfet_01v8_lvt 40/0.5 um diodes in series each way: 234 mV.

A clamp low enough to help would also have to pass the chain's mismatch offset
(up to 520 mV across the second stage's drains at tt) with 190 mVpp of signal on
top. No clamp is in the cells, so the HD3 rows are unchanged and were not rerun.
The common mode needs a resistance at the drains or a faster common-mode path,
for example R_D's centre held at the drains' working level, a second
common-mode loop for the high frequencies, or tails with more output
resistance. All of these lie in vga_core or vga_cmfb. `signoff/pending` lists
the row.

Gain range of 15 dB out of reach
--------------------------------

The stretch row asks for 15 dB of range at every corner after extraction. The
range row takes the smaller of the code-4 range and the range at the code that
the 27 C trim search picks, and the trim pulls every corner's minimum gain to the
typical one. The trimmed range at a corner is therefore its maximum gain less the
typical minimum gain, and ss_cold, whose maximum gain sits 1.1 dB below tt, needs
about 16.1 dB at tt. Ideal tanh pairs need about 50 % more spacing for that,
where the ripple is still small. The limit is headroom at the low supply. Runs:
gain bench, extracted core, cells changed in a scratch copy.

- Attempt 1, R_S from 15 to 12 units (25 % more spacing): range at code 4 15.14
  dB at tt, with the old trim target the search picks code 1 and leaves 13.29
  dB. The router's tail is I_S, so the control law widened to 334 mV and did not
  reach its ends at 85 C (0.097 dB moved over the last 20 mV).
- Attempt 2, R_S 10 units (50 % more) with the router's degeneration cut to two
  thirds (l = 6.33 um a unit) so the law keeps its width, and the trim target
  moved to the new typical minimum gain (3.49 dB): range_db 15.99, 15.84, 16.18
  and 16.42 dB at tt, ss_cold, sf_cold and fs_hot, so the stretch row is met. The
  headroom margin falls to -70 mV (top mirror, sf_cold, 85 C, 1.62 V, input 0.50
  V, code 7) and -46 mV at ss_cold at the same condition, while the bottom
  mirror keeps 46 mV and the tails 25 mV at fs_hot, 85 C, 1.62 V, input 0.40 V.
- Attempt 3, attempt 2 with a 160/0.35 um follower for a lower V_SG: the top
  gains 26 mV (-44 mV at worst) and fs_hot loses it at the other end (tails -43
  mV, bottom mirror -14 mV).
- A sharper pair law, pairs and replica at 40/0.3 um (tt, schematic core): the
  replica tracks the pair, so the range at code 4 moves only from 13.44 to
  13.53 dB, and the bandwidth falls to 58.5 MHz.

The window for the follower source is set by the slow PMOS at sf with a 0.50 V
input (top mirror) and the slow NMOS at fs with a 0.40 V input (tails and bottom
mirror), and a 50 % wider span overruns it by about 70 mV at 1.62 V. A trim step
of 3.5 % in place of 7 % would shrink the code-7 span by about 9 % and win about
35 mV at the top, which is not enough. We keep R_S at 15 units. The stretch row
stays unmet at 12.75 dB (ss_cold), the figure of the committed design.

Chain bandwidth short at ss_cold
--------------------------------

Two stages in cascade reached 48.4 MHz at ss_cold against 50 MHz, because each
stage gave 74 MHz and two near single-pole stages give about 0.65 of one. We
needed about 5 % more bandwidth per stage. The output followers were 60/0.15 um
nfet_01v8 devices with their bodies at vss, whose gate capacitance sat on the
drain nodes and whose body effect cost gain. Each follower is now 30/0.15 um in
its own isolated p-well tied to its output (10 fF of well capacitance is
estimated on each output), which gave 1 dB more gain and 24 fF less per drain
node, and the R_D halves went from 26 to 24 um to trade part of that gain for
bandwidth. Runs: chain, bw and cmfb benches at all five corners, extracted core.

- Chain bandwidth 53.4 MHz at ss_cold (48.4 before), 57.0 to 69.4 MHz elsewhere.
- One stage: 81.9 MHz and 19.45 dB at ss_cold (74.1 MHz and 18.97 dB before),
  dp_cap_ff 288 to 320 fF.
- CMFB phase margin 72.0 degrees at worst (ff_hot).
- The typical minimum gain rose with the gain, so the trim target is now 6.92 dB;
  the trim bench's check at tt caught the old 6.66 dB (0.26 dB off).

Gain folding back beyond the control ends
-----------------------------------------

An AGC integrator winds the control past its ends, so the gain must hold its end
value beyond +-300 mV. The ends bench (bench/ends.sp, control from +600 to -600 mV
and back, extracted core) found four failures with the router of fe71c35, at a
control common mode of 0.30 or 0.55 V:

=========  ===========  ======================  ======================  =========
Corner     Common mode  Beyond +300 mV (dB)     Beyond -300 mV (dB)     Monotonic
=========  ===========  ======================  ======================  =========
fs_hot     0.30 V       0.705                   0.834                   no
ff_hot     0.30 V       0.001                   0.111                   no
ss_cold    0.55 V       0.001                   0.118                   yes
sf_cold    0.55 V       0.001                   0.201                   yes
=========  ===========  ======================  ======================  =========

There were two causes.

- At fs and ff, 85 C and 0.30 V, the on-side pair units leave saturation when
  their gate falls below about 0.15 V. The sense unit drains into a lower node
  than the fifteen units into ngate, so it takes more than 1/16 of the side. At
  the minimum-gain end ngate then receives less than 15/16 of the tail and I_L
  falls by 10 % at -600 mV (router testbench, fs 85 C). At the maximum-gain end
  the vcn sense unit loses current to the fifteen units, whose drain the cut-off
  has pulled low, so the cut-off no longer exceeds what ngate receives and 8.6 %
  of full scale returns at +600 mV.
- At ss and sf, -40 C and 0.55 V, the pair's tail node rs follows the lower
  control gate. It falls from 1.36 to 1.25 V between -300 and -600 mV (sf -40 C,
  1.62 V), where the spacing output is leaving saturation, so I_S and I_L rise by
  2.7 %.

A level shift of the control gates was considered and not built. The pair's
source sits one PMOS V_SG above its gate, and that V_SG (8/1 um pfet_01v8_lvt at
0.9 uA, well at its source) is 0.23 V at fs 85 C and 0.74 V at sf -40 C. fs 85 C
needs about 0.27 V more at a 0.30 V common mode, while at sf -40 C and 0.55 V rs
already stands at 1.38 V of a 1.62 V supply. A shift that follows the PMOS adds
the most where there is no room, and a shift of either sign leaves the tail
moving with the control. A clamp on the gates was also rejected without a run,
because a MOS clamp needs about 0.2 V to go from harmless at the end to holding,
which is most of the 300 mV it would have to guard.

The fix takes full scale off the pair. I_S from the spacing block enters an NMOS
diode at rs (four 2/4 um nfet_01v8 units) and is turned around into a PMOS diode
(sixteen 8/2 um pfet_01v8 units). That diode is copied sixteen times into the
pair's tail and fifteen times straight into ngate. Each pair unit except the two
sense units now drains into a dump diode of fifteen sense-diode units, so every
unit of a side sees the same drain voltage at maximum gain. Beyond either end the
on side may leave saturation, and nothing follows from it:

- at the minimum-gain end ngate receives the fixed feed whatever the pair does,
  and the cut-off stays off, because the off side carries under 0.2 % of the tail;
- at the maximum-gain end the vcn sense unit and its fifteen neighbours see the
  same drain voltage, so the sense unit keeps 1/16 of the side and the cut-off
  exceeds the feed by the same 40 % as before;
- rs sits at one NMOS V_GS (0.76 to 0.83 V), no longer moves with the control, and
  the spacing output runs far from its edge.

Two trials failed on the way:

- The turnaround first used four 5/2 um nfet_01v8_lvt units. The copy moved with
  the drain of the output device, and full scale rose by 3.6 % at tt and 2.6 % at
  fs 85 C against the old router (router testbench fed by the spacing cell at
  code 4, control common mode 0.45 V). The plain 2/4 um units leave it within
  +0.2 to +1.9 % over the five corners, because rs no longer sags into the
  spacing output's droop.
- With the old degeneration (9.5 um units) the law narrowed to 283.0 mV at tt,
  against 285.6 mV with the old router (a DC sweep of two amplifiers at opposite
  small inputs in plain ngspice, schematic core, a scratch deck outside the
  project). 10.2 um units put the law back at its old peak slope, but the
  minimum-gain end then moved by 0.0098 dB over its last 20 mV at ff_hot, 85 C,
  1.98 V, against 0.0053 dB with 9.9 um units (gain bench with a fixed 5 mV
  input, as it stood at bff653e, extracted core). The units are now 9.9 um.

Results of the fix (extracted core unless marked):

- Ends bench at all five corners and both common modes: at most 0.0026 dB beyond
  either end (ff_hot, 0.55 V), monotonic everywhere. The same bench on the old
  router missed at the four cases of the table.
- Router testbench at the four crossings of `make crossings` (schematic, tail
  14 uA): I_L moves by at most 0.014 % of full scale beyond either end (ff 85 C),
  and the off side carries at most 0.17 % of the tail at +-600 mV (fs 85 C,
  0.30 V). There the on side's V_SD is 76 mV short of its V_dsat beyond the ends,
  which the dumps make harmless. At -300 mV its margin is -11 mV (-83 mV with the
  old router), because the dumps sit lower than ngate, and 0.009 uA is left at
  +300 mV (0.77 uA before).
- Gain bench, all five corners with all eight conditions and the default: the span
  is wider at every corner (289.8 against 285.8 mV at tt, 236.6 to 338.4 mV over
  all runs), the peak slope is 0.5 to 1.0 dB/V higher at the corners' own
  conditions (49.6 against 48.8 dB/V at tt), and the end changes are at most
  0.0054 dB (ff_hot, 85 C). The range is 12.82 dB at worst (ss_cold, code 3)
  against 12.81 dB, monotonic everywhere, and the sweep agrees with the AC points
  within 0.0074 dB.
- The smallest headroom margin is 15.6 mV (sf_cold, 85 C, 1.62 V, input 0.50 V,
  the top mirror of ladder B) against 20.3 mV with the old router at the same
  condition. The gain
  bench's router term still reads ngate, which the pair no longer drains into,
  so it now understates the pair's margin.
- Minimum gain no longer depends on the control common mode: 6.835 and 6.837 dB
  at 0.30 and 0.55 V at tt (6.899 and 6.946 dB before).
- Input-referred noise 8.31 and 9.44 nV/rtHz at tt and fs_hot (8.31 and
  9.46 before), supply power 3.879 mW at tt (3.789 mW before, the extra is the
  turnaround and the feed), and a function span of 13.55 dB at tt.

- Trim bench at tt: the code-4 minimum gain now sits 0.087 dB below the trim
  target of 6.92 dB (0.0003 dB with the old router), inside the bench's 0.2 dB
  check. min_gain_err_ends_db is 0.648 and 0.261 dB at -40 and 85 C (0.659 and
  0.417 dB before), and model_agreement 0.084 dB at tt.

Figures against the old router come from the same benches on a copy of fb7f013
with the ends bench and the vccm parameter added. The ends and gain runs of the
fix are from 919625d and 248687c. The bw, hd3, ripple, cmfb, startup and chain
benches were not run on the fix, trim and model only at tt after the merge of
fb7f013 (model 0.140 dB at fs_hot before it). No self-biased part was added, so
there is no new start-up case.

Drain common mode held through the centre of R_D
------------------------------------------------

The fix gives the drains' common mode a fast path of its own. R_D's centre,
dmid, is now a port of vga_core (a metal 1 pin on the link between the two
halves), and vga_cmfb holds three additions:

- a 5 pF MIM capacitor from dmid to pcm, so a common-mode step at the drains
  reaches the loads' gates at once, through R_D/4;
- four pfet_01v8_lvt diodes, one each way across each half of R_D, which hold
  the drains within about 1 V of each other;
- output mirrors at the full ratio of the CMFB pair (21 uS in place of 5.3 uS),
  and the compensation resistor at 1.8 kOhm in place of 3.6 kOhm.

A rerun of the chain_overload bench on the tree before the change gave 179, 277,
400, 220 and 198 mV at tt, ss_cold, ff_hot, fs_hot and sf_cold (extracted core),
so ff_hot had moved from the 380 mV of the table above. The attempts below were
made in scratch copies of that bench's deck with the extracted core, three-cycle
burst, unless a figure names a `signoff sim` run.

Capacitor from dmid to ground
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An nfet_01v8 MOS capacitor with its gate on dmid gave 126 mV at tt with about
5 pF and 111 mV with about 20 pF, and recovery grew to 1.03 us. The common-mode
current has a mean of about 10 uA over the burst besides its 20 MHz part. The
mean charges any capacitor (dmid fell 110 mV on 20 pF in 300 ns), and the CMFB
pair can't correct it in time, because its output mirror passes 0.3 uA into
9 pF. pcm moved by less than 10 mV during the burst.

Capacitor from dmid to pcm
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the capacitor to pcm the loads answer the drains' common mode directly.
2 pF gave 47.8 mV at tt but 141 mV at ff_hot. There the drains still parted by
1.6 V, the low drain sat about 0.8 V below its rest, and its follower's sink left
saturation, so the output common mode rose at every peak of the swing. A MOS
capacitor can't take this place, because dmid sits only 0.1 V above pcm at
ff_hot.

Clamp across the halves of R_D
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pfet_01v8_lvt diodes of 20/0.35 um with their wells at their sources, one each
way across each half of R_D, gave 298 mV at ff_hot and 276 mV at ss_cold alone,
because the drains then fall together as with the earlier clamps. With the 2 pF capacitor they gave 17 mV at ff_hot and 46.6 mV at
ss_cold, but recovery took 2.15 us at ss_cold. Once the capacitor couples dmid
to pcm, the slow loop must recharge it, and its pole is the CMFB pair's
transconductance over the capacitor. With the wells at vdd, mirrors at the full
ratio and 5 pF gave 13 to 39 mV at the five corners with recovery within
0.72 us.

Phase margin and drain pole
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cmfb bench then gave 53.2 to 55.3 degrees at the five corners. The loop
through the capacitor and the loads crosses at 200 to 290 MHz, and the
compensation resistor sets its gain at high frequency. A resistor in series
with the capacitor lowered the margin further (48.7 and 49.6 degrees at tt for
about 2 and 5 kOhm). With the compensation resistor at 1.0 kOhm the margin was
84 to 86 degrees, but ss_cold reached 49.5 mV, since that loop is also what holds
the drains at 20 MHz. 1.8 kOhm gave 67.0 to 69.0 degrees and 44.6 mV with these
diodes, and 65.9 to 68.0 degrees with the narrower diodes below. The loop gain
crosses 0 dB once and is -18 dB or less at 1 GHz (ss_cold and ff_hot).

The 20/0.35 um diodes added 26 fF to each drain node and took the drain pole to
99.6 MHz at ss_cold (core bench). 10/0.35 um diodes in two fingers, with the
middle strip on the drain, add 13 fF. nfet_01v8_lvt diodes of 8/0.15 um add 12 fF
but clamp too high (67.8 mV at ff_hot). PMOS diodes with their wells at their
sources gave 46.8 mV at ss_cold against 49.5 mV, but put the wells' capacitance,
which the schematic does not model, on the drains, so the wells stay at vdd.

Results
~~~~~~~

Runs: `signoff sim signoff/vga.toml` with the bench named, at all five corners
unless a line says otherwise, and `signoff run signoff/vga_core.toml` (drain
pole, DRC, LVS and the planted layout fault), extracted core.

=========  ===============  ==============  ===============  ===============
Corner     Overload CM      Recovery (us)   CMFB margin      Drain pole
           (mV)                             (degrees)        (MHz)
=========  ===============  ==============  ===============  ===============
tt         21.0             0.35            66.1             112.6
ss_cold    44.5             0.63            65.9             104.0
ff_hot     34.1             0.36            66.6             128.5
fs_hot     32.2             0.59            68.0
sf_cold    23.0             0.81            67.9
=========  ===============  ==============  ===============  ===============

The excursion is now a ripple at twice the burst frequency, largest at the peaks
of the swing at ss_cold, where the high drain's load is in triode. A five-cycle
burst gives 44.5 mV at ss_cold and 36.4 mV at ff_hot (scratch deck). The deck
takes 26 to 30 s per corner.

The other figures from the same runs:

- bw: maximum gain 18.97 dB at worst (ss_cold), bandwidth 71.3 MHz at worst
  over the corners and 68.4 MHz at ss_cold, 85 C, 1.62 V, against 74.3 and
  71.1 MHz in the whole sign-off run of fe71c35;
- hd3 with 8 samples at tt, ss_cold and ff_hot: -62.9 dBc at maximum gain and
  -61.0 dBc at minimum gain at worst, both at ss_cold;
- rejection: -92.2 dB from the common mode and -87.9 dB from the supply at
  worst (ss_cold), against -78.7 and -87.1 dB before;
- noise 9.42 nV/rtHz at worst (fs_hot), power 3.79 mW at tt;
- function 13.08 dB of span at worst (sf_cold), startup 1.32 us at worst and
  start-up branch 0.41 %;
- model at tt: 0.088 dB;
- gain at tt and ss_cold at 27 C, 1.8 V and 0.45 V, and at fs_hot and ff_hot at
  -40 C, 1.62 V and 0.40 V: output common mode within 7.6 mV (fs_hot, 9.9 mV
  there before);
- chain: range 26.27 dB at worst, bandwidth 46.5 MHz at ss_cold (48.4 MHz
  before) and 50.5 MHz at fs_hot.

The gain bench was not run over its whole set of conditions, and trim, ripple
and chain_offset were not run. The chain bandwidth at ss_cold moves further
from its 50 MHz row, because the diodes and their wiring load the drains.

Overload clamps against the minimum-gain ripple
-----------------------------------------------

The lvt diodes across the R_D halves start to conduct well before overload at
fast PMOS and 85 C, where their threshold is lowest. With the 10/0.35 um clamps
the ripple at minimum gain after trim is 0.80 dB at fs_hot, 85 C (0.09 dB with
the clamps removed), inside the 1 dB limit, and every other corner stays at or
under 0.19 dB (trim bench, all five corners, extracted core). Weaker clamps
lower the ripple but give up the overload row, because the knee of a MOS diode
moves with it (trim bench at fs_hot 85 C and chain_overload bench, extracted core):

=================  ===========  ====================  ==================
Clamp (W/L, um)    Ripple (dB)  Overload ff_hot (mV)  Overload tt (mV)
=================  ===========  ====================  ==================
10/0.35            0.80         41.1                  21.3
8/0.5              0.22         90.5                  60.4
6/0.5              0.20         100.8                 62.7
4/1                0.10         137.3                 72.8
2/2                0.09         150.8                 74.8
=================  ===========  ====================  ==================

We keep 10/0.35 um, so the overload row holds at every corner and the ripple
row keeps 0.2 dB of margin at fs_hot. A clamp with a sharper knee than one MOS
diode would give the ripple back.

Metal-3 drop off the n-well wall after R_D was shortened
--------------------------------------------------------

When the R_D halves went from 26 to 24 um, the gap between them stayed a fixed
13.44 um in the layout script, so the outer end contacts moved 2 um inward. The
right half's metal-3 drop to the upper track then landed at x = 76.76 um, beside
slot 10's metal-3 strap instead of on the n-well wall at 78.76 um, and the core's
DRC (signoff/vga_core.toml in CI) failed met3.2 spacing at x = 76.4 to 76.6 um.
The gap is now computed from rd_l so that both outer end contacts sit on the
walls between slots 0 and 1 and slots 10 and 11 for any length. With it the
core's configuration ends in SIGNOFF PASS (DRC, LVS, extraction; stress_offset
0.0 mV and drain_pole 119.0 to 149.6 MHz, `signoff run signoff/vga_core.toml`).

CI over its CPU budget
----------------------

A clean-clone `.ci/run` of 082f31c took 18 min 10 s on 8 cores and 124.3
CPU-minutes (user 7207 s, system 248 s, `/usr/bin/time`), against 90. The
ngspice logs of that run add up to 108 minutes: gain 30, hd3 25, bw 8, function
8, trim 8, and under 5 for each other bench. About a fifth of every run is
parsing the kit's models and expanding our instances, and most of the rest is
device evaluation. The operating points are costly as well (500 to 1400
iterations each, always ending in gmin stepping). Neither a .nodeset of the
whole tt solution nor more Newton iterations, gmin factors or source stepping
saved more than a fifth of an operating point (op-only copies of the hd3 deck at
tt and ss_cold, schematic blocks with the extracted core).

The blocks outside the core held 462 transistor instances in one amplifier,
most of them copies of a unit in the router, spacing reference, ladders, CMFB,
bias and output stage.
Each group of identical copies is now one instance of the unit with m and mult
both set to the count. The kit's models scale the mismatch draw by
1/sqrt(l w mult), so one draw of the group has the spread of the sum of that many
independent units. A scratch deck checked it on 60 seeds at tt: fifteen 2/1 um
nfet_01v8 units with their gates held at 0.75 V gave 0.764 % of current spread,
and one instance with m=15 mult=15 gave 0.758 %. Without mult the group would
carry the spread of a single unit.

The transistor count outside the core fell from 462 to 109. The figures of the
gain, bw, trim, model, startup and cmfb benches at tt are the same to the printed
digits as in the CI run above (`signoff sim`, extracted core), and the gain bench
took 220 s in place of 376 s. The mismatch samples are drawn device by device,
so every sampled figure (HD3, ripple with mismatch, chain offset) moves. The
core keeps its unit instances, because its schematic is compared with the
layout.

The clean-clone `.ci/run` of 40bd986 then took 9 min 6 s and 60.2 CPU-minutes,
that of 05df800 (same cells and benches, identical figures) 10 min 39 s and
70.1 CPU-minutes, and that of 7473ef9 11 min 26 s and 76.5 CPU-minutes. The
spread between these runs of the same work is about a quarter, so the budget
keeps about 15 % of margin at the slowest.

Datasheet plots stopping at the bw run
--------------------------------------

`make datasheet-plots` stopped at the frequency-response plot, because the bw
bench now runs twice at one corner and condition: once for the bandwidth row and
once with detail=0 for bandwidth_ends, which skips the minimum-gain response.
The plot script asked for exactly one bw run. It now takes the one run whose deck
has detail set, and still fails when there is none or more than one (unit tests
in tests/test_sheet.py). The whole target then ran in 4 min 29 s on 8 cores.
