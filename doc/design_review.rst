Design review
=============

The plan was read by reviewers with no part in it, who had only the
specification and the plan. They worked concrete cases through it by hand and
ran no simulation. The first draft drew five findings that changed the
architecture (D1 to D5). The redesigned plan drew nine more (R1 to R9). A
second reading of the plan against the specification added two cases (P1, P2).
A review of the first build, which ran two single-corner simulations, found five
more (B1 to B5) and a few lesser remarks (B6). A review of the drawn core, its
extraction, the benches and the model against the specification found five
more (L1 to L5), each confirmed by the reviewer with single-corner runs in a copy.
Each row gives the failing case, its severity, the fix in the design, the run
that covers it and what that run shows now. Unless a row names another run, its
figures are from the clean-clone CI run of 40bd986 (`.ci/run`, both sign-off
configurations), in which vga_core is simulated from its extraction and the
other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 15 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Now
   * - D1
     - A plain pfet_01v8 follower with its gate at 0.50 V needs 1.33 V of V_SG at ss -40 C, so its source would sit above a 1.62 V supply. The CMFB input pair and the bias diodes fail the same way.
     - high
     - Every PMOS with its gate near 0.45 V (followers, CMFB pair, router pair) and the bias diodes are pfet_01v8_lvt.
     - gain bench margin_mv at ss_cold; function at every corner
     - met in the clean-clone CI of 40bd986: follower source and top-mirror margins 114.7 and 80.9 mV at ss_cold, -40 C, 1.62 V, input 0.50 V; function span 13.19 to 13.54 dB over the five corners (extracted core)
   * - D2
     - A voltage-mode router with its control common mode at 0.75 V starves its tail at ss -40 C and leaves the ladder-side device in triode at ff 85 C.
     - high
     - Current-mode router: an lvt control pair into NMOS diodes, mirrored into the ladder ends.
     - gain bench at every corner; control common mode 0.30 and 0.55 V once as a crossing
     - met at every corner and condition of that run (monotonic 1, range at least 12.80 dB); the control common modes 0.30 and 0.55 V are conditions of the ends bench at every corner since L2, monotonic from -600 to +600 mV everywhere
   * - D3
     - Code 7 and 85 C stretch the tap span to about 0.64 V, which drops the centre pair's tail below its need at ff 85 C and input 0.40 V.
     - high
     - Centre-tapped ladders, so the span splits half above and half below the follower source.
     - gain bench margin_mv at codes 0 and 7
     - met in that run: tail margins at codes 0 and 7 at least 124.6 mV at ff_hot, 85 C, 1.62 V, input 0.40 V; the smallest tail margin of the run is 24.9 mV (fs_hot, 85 C, 1.62 V, 0.40 V, see B1)
   * - D4
     - The router's steering devices add 3.9 to 6.6 nV/rtHz, and code 7 cut the follower current, giving up to 12.8 nV/rtHz at 85 C.
     - high
     - The router mirrors carry no current at maximum gain, the follower current is fixed, and the centre tap cuts ladder noise.
     - noise at every corner, with the ten largest contributions
     - met in that run: 8.31, 7.72, 8.55, 9.45 and 7.27 nV/rtHz at tt, ss_cold, ff_hot, fs_hot and sf_cold; at tt the input followers and their current sources lead the contributions
   * - D5
     - Thirteen control points can't show monotonic gain, and a starved router tail could still pass.
     - medium
     - Control swept in 5 mV steps (121 points), with a 0.01 dB tolerance for the flat, fully steered ends.
     - gain bench monotonic at all conditions; unit test with a rising step
     - met: monotonic 1 at all 45 gain runs of that run (five corners, eight conditions and the default each); the rising-step unit test gives 0
   * - R1
     - At ss -40 C and minimum gain the ripple sweep swings dp/dn by up to 150 mV, and the PMOS loads, budgeted for 50 mV, enter triode (about 4 dB lost).
     - high
     - Load headroom V_dsat + 190 mV at ss -40 C 1.62 V, output followers sized for V_GS,o <= 0.78 V there.
     - trim ripple at ss_cold; load and sink margins in margin_mv
     - met in that run: ripple after trim 0.80 dB at worst (fs_hot, 85 C, where the overload clamps of L5 start to conduct) and 0.19 dB or less at every other corner; load margin 132.7 mV (fs_hot, -40 C, 1.62 V, input 0.50 V) and sink margin 34.0 mV (ff_hot, 85 C, 1.98 V, input 0.50 V) at worst
   * - R2
     - No locked row reaches the headroom table's worst cases, so a mirror 80 to 96 mV short would pass.
     - high
     - The gain bench takes operating points at codes 0 and 7 with +-50 mV DC per input and prints the smallest margin, held >= 0 by our own row.
     - gain bench margin_mv (row headroom_margin) at all conditions
     - met: headroom_margin 15.6 mV at worst in that run (top mirror of ladder B at code 7, sf_cold, 85 C, 1.62 V, 0.50 V)
   * - R3
     - The trim rows away from tt have no target, since a run sees only its own corner.
     - medium
     - The target is the tt, 27 C, code-4 minimum gain, a constant in the trim bench, checked at tt within 0.2 dB.
     - trim at all corners and both temperatures
     - met in that run: minimum gain after trim within 0.80 dB of the 6.83 dB target at every corner and at both temperature, supply and input common-mode ends (worst fs_hot, -40 C, 1.62 V, 0.40 V); the tt runs check the target constant to 0.0017 dB
   * - R4
     - With the load stage on the same supply the power bench reads two stages, 6.4 mW.
     - medium
     - The load stage has its own supply and the bench reads the amplifier alone.
     - power at tt
     - met in that run: 3.88 mW at minimum gain and 2.67 mW at maximum gain, load stage 3.26 mW on its own supply (tt)
   * - R5
     - The bandwidth budget left out the tap pole (about 1.5 pF of gate load a side).
     - medium
     - Tap pole added to the budget.
     - bw at every corner, then extracted
     - met with the extracted core: 78.7 MHz at worst at the corners and 75.4 MHz over all conditions (ss_cold, 85 C, 1.62 V, that run)
   * - R6
     - At ss -40 C, input 0.50 V, code 7, the 40/0.35 um follower leaves the top mirror 0.09 to 0.125 V against 0.15 V.
     - high
     - Follower resized (96/0.35 um here), top mirror V_dsat near 0.08 V.
     - gain bench margin_mv at ss_cold; crossings sf -40 C and fs 85 C outside CI
     - met in that run (extracted core): at ss_cold, -40 C, 1.62 V, input 0.50 V, follower source 114.7 mV and top mirror 80.9 mV; sf -40 C and fs 85 C are corners of vga.toml, with headroom_margin 15.6 mV at worst (sf_cold, 85 C, 1.62 V, 0.50 V, top mirror at code 7); the passive crossing ss with low resistance and capacitance gave 4.8 mV in a gain run outside CI before the router rework of L2, and was not run since
   * - R7
     - At ff 85 C with the control common mode at 0.30 V, the router diode sits above gate + abs(V_th,p) and 0.2 to 3 % of the tail leaks away.
     - medium
     - The vcp-side diode and its mirrors are nfet_01v8_lvt. The pair units are 8/1 um and the sense diodes 4/1 um, so the pair and the sense units stay near saturation at 0.30 V and fs 85 C.
     - router term of margin_mv; control common mode 0.30 and 0.55 V once at ss_cold and ff_hot
     - met. Router testbench at the four crossings of make crossings (schematic, after the rework of L2): the off side carries at most 0.17 % of the tail at +-600 mV (fs 85 C, 0.30 V). In that run the ends bench holds the gain flat beyond both ends within 0.0025 dB at 0.30 and 0.55 V at every corner. Datasheet range 0.30 to 0.55 V
   * - R8
     - A start-up device stuck on passes every row.
     - medium
     - The startup bench prints the start-up branch current as a share of the reference, held <= 1 % by our own row.
     - startup at every corner (row startup_branch); a gate-tied-high patch run once outside CI
     - met: start-up branch 0.41 % at worst (ff_hot, that run); the gate-tied-low fault fails the startup row (faults check of that run); a gate-tied-high copy, run once outside CI at all three corners before the router rework, failed startup_branch with 42 to 51 %
   * - R9
     - The CM loop pole at dp/dn (3 to 11 MHz) tempts compensation on the drain nodes.
     - medium
     - Compensation at pcm only, nothing added on dp/dn.
     - cmfb pm_deg at every corner
     - met: 63.5 degrees at worst (ss_cold, that run). The loop is still compensated at pcm alone. The overload fix of L5 puts diode clamps (13 fF a drain) and a 5 pF capacitor from R_D's centre to pcm on the drains, for the common mode in overload
   * - P1
     - Range is proved only at code 4. A corner with 1.8 dB less gain passes at code 4, but the 27 C trim search picks code 1 and leaves 11.45 dB.
     - high
     - The gain bench also runs the 27 C trim search at the run's process corner and supply, measures the range at the picked code at the run's temperature, and reports the smaller range as range_db.
     - gain bench range_db at every condition
     - met: range_db is the smaller of the code-4 and trimmed-code ranges, 12.80 dB at worst (ss_cold, trimmed code 3, that run)
   * - P2
     - Matching only the centroids of the positive and negative offsets leaves 43 % of a linear gradient's tilt in the offset series (order +1 +3 +5 -11 -9 -7 -5 -3 -1 +7 +9 +11).
     - high
     - The layout script must also make the sum of (11 - 2k) times the centroid of pair k and its tail zero, and fail when either condition is missed.
     - make layout (vga.placement on the drawn cell) and its unit test with the P2 order
     - met: both figures are 0.0000 um on the drawn core (make layout in that run); the P2 order fails the test with 43.4 % of the sorted array's tilt
   * - B1
     - fs (fast PMOS, slow NMOS), 85 C, 1.62 V, input 0.40 V: the centre tail node falls to 0.13 V and headroom_margin reads -20.5 mV. The bench took tails 5 and 6 only.
     - high
     - Each pair in its own isolated p-well tied to its tail (no body effect), tails 32/0.5 um (V_dsat 0.078 V at 85 C). The margin is taken over all twelve tails against each tail's V_dsat plus 50 mV, which reads -87.5 mV for the old design at this condition. fs_hot is a corner of vga.toml.
     - gain bench margin_mv at fs_hot, all conditions (row headroom_margin)
     - met: tail margin 24.9 mV at fs_hot, 85 C, 1.62 V, 0.40 V (extracted core, that run); headroom_margin 15.6 mV at worst (sf_cold, 85 C, 1.62 V, 0.50 V). We won 24 mV on the pair side, not the 50 mV the plan asked for.
   * - B2
     - ss, 85 C, 1.62 V, res high: 73.5 MHz on the schematic, 60 MHz reached with about 77 fF more per drain node, and no estimate for the core-to-follower run.
     - high
     - Floorplan estimate on dp/dn before drawing (40 fF each, 12 fF between them), 10 fF per drain in the top cell that stays with the extracted core, R_D from 34 to 26 um for more bandwidth. The bw bench prints dp_cap_ff. Own row bandwidth_ends at both temperature and supply ends.
     - bw at every corner and condition, extracted core (rows bandwidth, bandwidth_ends)
     - met: 78.7 MHz at worst at the corners and 75.4 MHz over all conditions (ss_cold, 85 C, 1.62 V, extracted, that run); maximum gain 19.45 dB at worst (ss_cold, extracted); two stages in cascade give 51.4 MHz at ss_cold against our own 50 MHz row
   * - B3
     - The trim code was picked at the run's own supply, and minimum gain moved about 0.8 dB between 1.62 and 1.98 V (1.10 dB below typical at fs, -40 C, 1.62 V).
     - high
     - Code picked at 27 C, 1.8 V and 0.45 V input common mode in both the trim and the gain bench. Bias devices and every copy of pbias and nbias at L = 2 um, which halves the supply step of minimum gain (0.74 to 0.47 dB at tt). Own row min_gain_trimmed_ends at both supply and temperature ends.
     - trim at every corner, both supplies and both temperatures (rows min_gain_trimmed, min_gain_trimmed_ends)
     - met: 0.80 dB at worst (fs_hot, -40 C, 1.62 V, input 0.40 V, code 4, that run), inside the 1 dB limit
   * - B4
     - The router pair switches within about +-100 mV: 10 % to 90 % of the dB range spans 198 mV at tt and the slope peaks near 76 dB/V.
     - medium
     - Router pair degenerated (16 lvt units a side over 12.3 kOhm), with a sense subtraction that clips I_L exactly at both ends. The gain bench prints control_span_mv, peak_slope_db_per_v and the change over the last 20 mV at each end.
     - gain bench control_span_mv at every corner
     - open after three attempts: 289.8 mV at tt with the committed router (236.6 to 338.5 mV over all corners and conditions, extracted core, that run), ends flat within 0.0055 dB; attempt 2 reached 329 mV and attempt 3 339 mV at tt, neither landed (design notes); listed in signoff/pending as control_law
   * - B5
     - Range 12.66 dB at ss_cold and 12.33 dB at the fs crossing, under 0.7 dB of margin before extraction.
     - medium
     - The isolated p-wells sharpen the pair curves, and the spacing (R_S 15 units) was set to hold the top-mirror headroom at sf -40 C. The fs crossing is now a corner.
     - gain bench range_db at every corner, extracted core (row gain_range)
     - partly met: 12.80 dB at worst (ss_cold, trimmed code 3, extracted, that run; 13.37 dB at code 4), 13.24 to 13.60 dB elsewhere; the 13 dB aim is missed at ss_cold, and the 15 dB stretch row is missed everywhere (design notes, Gain range of 15 dB out of reach)
   * - B6
     - Lesser remarks: vga_cmfb's cascode nets named vcp and vcn, a stale design note on lvt cascodes in the replica, current ratios built both from unit instances and from nf, parameters declared twice in function.sp, two wire estimates with one name.
     - low
     - Cascode nets renamed pcasc and ncasc; the replica note now says why the cascodes were removed; the follower sources, output sinks and CMFB bias copies are unit instances of their diodes and so are the router's mirrors; every wire estimate is ``cwire_`` plus its net, unique in the design. function.sp sets its control step with alterparam instead of declaring the fixture's parameters again.
     - reading the cells; pytest (the cmfb bench copy of the top cell)
     - met
   * - L1
     - Each pair is drawn A B B A on one diffusion with no end dummies, so only A has fingers at the diffusion ends (SA 0.29 um). The kit's models carry the stress effect, but neither the schematic nor the extraction passes SA and SB on. One drawn pair: 8.9 mV of offset at -40, 27 and 85 C; whole amplifier at tt, maximum gain: -96.9 mV at the output and -448 mV at the identical load stage's output.
     - high
     - Each slot holds two islands, A B and B A, each the other's mirror image with A and B exchanged, so every A finger has a B finger with the same SA and SB. The pair order and its gradient check are kept. The stress bench of vga_core.toml reads every finger's SA and SB from the drawn cell (vga.placement) and simulates each pair finger by finger.
     - stress at tt, ss_cold and ff_hot (row stress_offset, at most 0.5 mV, vga_core.toml); its unit tests with the old A B B A cell; chain_offset with 8 samples
     - met: 0.0 mV at tt, ss_cold and ff_hot (that run); the A B B A cell fails the row in the unit test; end dummies alone left 1.46 mV (design notes). chain_offset, which holds the stress-free core with mismatch, is open: 401.0 mV at tt sample 7 against 300, listed in signoff/pending, with no stress part in it
   * - L2
     - fs, 85 C, 1.62 V, control common mode 0.30 V: the gain at -600 mV is 0.83 dB above that at -300 mV, and at +600 mV 0.70 dB below that at +300 mV, while the datasheet says the gain holds its end value beyond either end.
     - high
     - The router takes full scale off its control pair: I_S is turned around into a fixed feed into ngate, so a pair unit leaving saturation beyond an end changes nothing, and each pair unit except the sense units drains into a dump diode of sense-diode units, so the sense unit keeps 1/16 of its side.
     - ends at every corner and control common modes 0.30 and 0.55 V (rows gain_beyond_ends, at most 0.05 dB, and monotonic_beyond_ends, -600 to +600 mV)
     - met: at most 0.0025 dB beyond either end (sf_cold, 0.55 V) and monotonic at every corner and both common modes (that run); the same bench on the old router missed at four cases (design notes)
   * - L3
     - dp and dn run at different heights over the pairs with different neighbours, and the taps of ladder A carry more wiring than those of ladder B. tt, maximum gain, 10 MHz: common-mode input to differential output -50.0 dB, supply to differential output -57.9 dB, and no row measured either path.
     - medium
     - Pairs 6 to 11 put their B halves outside, so tap j of either ladder has the same strapping; the drain buses keep two tracks and cross at the array centre; the loads and the R_D ends drop on n-well walls at mirrored positions.
     - rejection at every corner (rows cm_rejection and supply_rejection, at most -70 dB, extracted core)
     - met: -91.7 dB from the common mode and -87.4 dB from the supply at worst (ss_cold, that run)
   * - L4
     - The trim rows ran at input common mode 0.45 V only: fs, -40 C, 1.62 V, code 4 and input 0.40 V gave a minimum gain 0.948 dB from the target (0.865 dB at 0.45 V).
     - medium
     - min_gain_trimmed_ends also takes the input common-mode ends 0.40 and 0.50 V, with the trim still picked at 0.45 V.
     - trim at every corner and both temperatures (row min_gain_trimmed_ends over supply and input common-mode ends)
     - met: 0.80 dB at worst (fs_hot, -40 C, 1.62 V, input 0.40 V; 0.71 dB at 0.45 V, that run)
   * - L5
     - fs, maximum gain, 1 Vpp differential 10 MHz burst: the output common mode swings from -230 to +299 mV about 0.45 V, so the identical next stage is driven to 0.22 to 0.75 V against its 0.40 to 0.50 V range.
     - high
     - R_D's centre (dmid) is a port of the core; a 5 pF MIM capacitor from dmid to pcm lets the loads answer a drain common-mode step at once; pfet_01v8_lvt diodes of 10/0.35 um across each half of R_D hold the drains together; the CMFB output mirrors run at the pair's full ratio with a 1.8 kOhm compensation resistor.
     - chain_overload at every corner (rows chain_overload_cm, at most 50 mV, and chain_overload_recovery, at most 2 us); hd3 and ripple for the cost at small signal
     - met: 41.1 mV at worst (ff_hot) and recovery within 0.42 us (tt), extracted core, that run; HD3 -64.5 dBc at worst (maximum gain, ss_cold sample 7); the clamps raise the ripple after trim to 0.80 dB at fs_hot, 85 C (design notes)
   * - L6
     - The datasheet's rejection and overload figures named neither mismatch nor burst length.
     - low
     - The documents name both conditions.
     - rejection and chain_overload, unchanged
     - no run measures rejection with mismatch or a ten-cycle burst; the documents state both misses
