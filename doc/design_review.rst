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
that covers it and what that run shows now. Figures are from the runs of the
sign-off configuration named in the row, with the other blocks as schematics.
Where a row holds the drawn core, its figure says extracted.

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
     - met in the whole run of fe71c35: follower and top-mirror margins 115 and 82 mV at ss_cold, -40 C, 1.62 V, input 0.50 V; function span 13.08 to 13.39 dB over the five corners (extracted core)
   * - D2
     - A voltage-mode router with its control common mode at 0.75 V starves its tail at ss -40 C and leaves the ladder-side device in triode at ff 85 C.
     - high
     - Current-mode router: an lvt control pair into NMOS diodes, mirrored into the ladder ends.
     - gain bench at every corner; control common mode 0.30 and 0.55 V once as a crossing
     - met at every corner and condition of the whole run of fe71c35 (monotonic 1, range at least 12.75 dB); crossing run outside CI with the fixture's control common mode edited in a scratch copy (extracted core): at 0.30 V, fs_hot and ff_hot, monotonic and range 13.07 dB at worst; at 0.55 V, ss_cold and sf_cold, monotonic and range 12.67 dB at worst
   * - D3
     - Code 7 and 85 C stretch the tap span to about 0.64 V, which drops the centre pair's tail below its need at ff 85 C and input 0.40 V.
     - high
     - Centre-tapped ladders, so the span splits half above and half below the follower source.
     - gain bench margin_mv at codes 0 and 7
     - met in the whole run of fe71c35: centre pair tail margin 125 mV at ff_hot, 85 C, 1.62 V, input 0.40 V (codes 0 and 7); the smallest tail margin of the run is 25 mV (fs_hot, 85 C, 1.62 V, 0.40 V, see B1)
   * - D4
     - The router's steering devices add 3.9 to 6.6 nV/rtHz, and code 7 cut the follower current, giving up to 12.8 nV/rtHz at 85 C.
     - high
     - The router mirrors carry no current at maximum gain, the follower current is fixed, and the centre tap cuts ladder noise.
     - noise at every corner, with the ten largest contributions
     - met in the whole run of fe71c35: 8.27, 7.66, 8.53, 9.42 and 7.21 nV/rtHz at tt, ss_cold, ff_hot, fs_hot and sf_cold; the followers, loads and follower current sources lead the contributions
   * - D5
     - Thirteen control points can't show monotonic gain, and a starved router tail could still pass.
     - medium
     - Control swept in 5 mV steps (121 points), with a 0.01 dB tolerance for the flat, fully steered ends.
     - gain bench monotonic at all conditions; unit test with a rising step
     - met: monotonic 1 at all 45 runs of the whole run of fe71c35 (five corners, eight conditions and the default each); the rising-step unit test gives 0
   * - R1
     - At ss -40 C and minimum gain the ripple sweep swings dp/dn by up to 150 mV, and the PMOS loads, budgeted for 50 mV, enter triode (about 4 dB lost).
     - high
     - Load headroom V_dsat + 190 mV at ss -40 C 1.62 V, output followers sized for V_GS,o <= 0.78 V there.
     - trim ripple at ss_cold; load and sink margins in margin_mv
     - met in the whole run of fe71c35: ripple after trim 0.114 dB at worst (ss_cold, -40 C); load margin 99 mV (fs_hot, -40 C, 1.62 V) and sink margin 34 mV (ff_hot, 85 C, 1.98 V) at worst
   * - R2
     - No locked row reaches the headroom table's worst cases, so a mirror 80 to 96 mV short would pass.
     - high
     - The gain bench takes operating points at codes 0 and 7 with +-50 mV DC per input and prints the smallest margin, held >= 0 by our own row.
     - gain bench margin_mv (row headroom_margin) at all conditions
     - met: headroom_margin 20.3 mV at worst in the whole run of fe71c35 (top mirror at code 7, sf_cold, 85 C, 1.62 V, 0.50 V)
   * - R3
     - The trim rows away from tt have no target, since a run sees only its own corner.
     - medium
     - The target is the tt, 27 C, code-4 minimum gain, a constant in the trim bench, checked at tt within 0.2 dB.
     - trim at all corners and both temperatures
     - met in the whole run of fe71c35: minimum gain after trim within 0.865 dB of the target at every corner and temperature and supply end (worst fs_hot, -40 C, 1.62 V); the tt runs check the target constant to 0.0032 dB
   * - R4
     - With the load stage on the same supply the power bench reads two stages, 6.4 mW.
     - medium
     - The load stage has its own supply and the bench reads the amplifier alone.
     - power at tt
     - met in the whole run of fe71c35: 3.79 mW at minimum gain and 2.59 mW at maximum gain, load stage 3.15 mW on its own supply (tt)
   * - R5
     - The bandwidth budget left out the tap pole (about 1.5 pF of gate load a side).
     - medium
     - Tap pole added to the budget.
     - bw at every corner, then extracted
     - met with the extracted core: 74.3 MHz at worst at the corners, 71.1 MHz over all conditions (ss_cold, 85 C, 1.62 V, whole run of fe71c35)
   * - R6
     - At ss -40 C, input 0.50 V, code 7, the 40/0.35 um follower leaves the top mirror 0.09 to 0.125 V against 0.15 V.
     - high
     - Follower resized (96/0.35 um here), top mirror V_dsat near 0.08 V.
     - gain bench margin_mv at ss_cold; crossings sf -40 C and fs 85 C outside CI
     - met in the whole run of fe71c35 (extracted core): at ss_cold, -40 C, 1.62 V, input 0.50 V, follower source 115 mV and top mirror 82 mV; sf -40 C and fs 85 C are corners of vga.toml now, with headroom_margin 20.3 mV at worst (sf_cold, 85 C, 1.62 V, 0.50 V, top mirror at code 7); the passive crossing ss with low resistance and capacitance gives 4.8 mV (gain bench outside CI)
   * - R7
     - At ff 85 C with the control common mode at 0.30 V, the router diode sits above gate + abs(V_th,p) and 0.2 to 3 % of the tail leaks away.
     - medium
     - The vcp-side diode and its mirrors are nfet_01v8_lvt. The pair units are 8/1 um and the sense diodes 4/1 um, so the pair and the sense units stay near saturation at 0.30 V and fs 85 C.
     - router term of margin_mv; control common mode 0.30 and 0.55 V once at ss_cold and ff_hot
     - met. Router testbench: at fs 85 C 1.62 V and 0.30 V, 0.36 % of full scale left at maximum gain (33 % before the 8/1 um pair units and 4/1 um sense diodes); under 0.1 uA at tt, ss -40 C, sf -40 C and ff 85 C from 0.30 to 0.60 V. Gain bench at 0.30 V (fs_hot, ff_hot) and 0.55 V (ss_cold, sf_cold) as in D2. Datasheet range 0.30 to 0.55 V
   * - R8
     - A start-up device stuck on passes every row.
     - medium
     - The startup bench prints the start-up branch current as a share of the reference, held <= 1 % by our own row.
     - startup at every corner (row startup_branch); a gate-tied-high patch run once outside CI
     - met: start-up branch 0.41 % at worst (ff_hot, whole run of fe71c35); the gate-tied-low fault fails the startup row; a gate-tied-high copy, run once outside CI at all three corners, fails startup_branch with 42 to 51 %
   * - R9
     - The CM loop pole at dp/dn (3 to 11 MHz) tempts compensation on the drain nodes.
     - medium
     - Compensation at pcm only, nothing added on dp/dn.
     - cmfb pm_deg at every corner
     - met: 76.7 degrees at worst (ff_hot, whole run of fe71c35), nothing added on dp/dn
   * - P1
     - Range is proved only at code 4. A corner with 1.8 dB less gain passes at code 4, but the 27 C trim search picks code 1 and leaves 11.45 dB.
     - high
     - The gain bench also runs the 27 C trim search at the run's process corner and supply, measures the range at the picked code at the run's temperature, and reports the smaller range as range_db.
     - gain bench range_db at every condition
     - met: range_db is the smaller of the code-4 and trimmed-code ranges, 12.75 dB at worst (ss_cold, trimmed code 3, whole run of fe71c35)
   * - P2
     - Matching only the centroids of the positive and negative offsets leaves 43 % of a linear gradient's tilt in the offset series (order +1 +3 +5 -11 -9 -7 -5 -3 -1 +7 +9 +11).
     - high
     - The layout script must also make the sum of (11 - 2k) times the centroid of pair k and its tail zero, and fail when either condition is missed.
     - make layout (vga.placement on the drawn cell) and its unit test with the P2 order
     - met: both figures are 0.0000 um on the drawn core; the P2 order fails the test with 43.4 % of the sorted array's tilt
   * - B1
     - fs (fast PMOS, slow NMOS), 85 C, 1.62 V, input 0.40 V: the centre tail node falls to 0.13 V and headroom_margin reads -20.5 mV. The bench took tails 5 and 6 only.
     - high
     - Each pair in its own isolated p-well tied to its tail (no body effect), tails 32/0.5 um (V_dsat 0.078 V at 85 C). The margin is taken over all twelve tails against each tail's V_dsat plus 50 mV, which reads -87.5 mV for the old design at this condition. fs_hot is a corner of vga.toml.
     - gain bench margin_mv at fs_hot, all conditions (row headroom_margin)
     - met: tail node 0.155 V and tail margin 25 mV at fs_hot, 85 C, 1.62 V, 0.40 V (extracted core); headroom_margin 20.3 mV at worst in the whole run of fe71c35 (sf_cold, 85 C, 1.62 V, 0.50 V). We won 24 mV on the pair side, not the 50 mV the plan asked for.
   * - B2
     - ss, 85 C, 1.62 V, res high: 73.5 MHz on the schematic, 60 MHz reached with about 77 fF more per drain node, and no estimate for the core-to-follower run.
     - high
     - Floorplan estimate on dp/dn before drawing (40 fF each, 12 fF between them), 10 fF per drain in the top cell that stays with the extracted core, R_D from 34 to 26 um for more bandwidth. The bw bench prints dp_cap_ff. Own row bandwidth_ends at both temperature and supply ends.
     - bw at every corner and condition, extracted core (rows bandwidth, bandwidth_ends)
     - met: 74.3 MHz at worst at the corners and 71.1 MHz over all conditions (ss_cold, 85 C, 1.62 V, extracted, whole run of fe71c35), 3 MHz lower than before because of the wider top mirror's drain capacitance on the ladder tops; dp_cap_ff 296 to 332 fF in an earlier run; maximum gain 18.97 dB at worst (ss_cold, extracted)
   * - B3
     - The trim code was picked at the run's own supply, and minimum gain moved about 0.8 dB between 1.62 and 1.98 V (1.10 dB below typical at fs, -40 C, 1.62 V).
     - high
     - Code picked at 27 C, 1.8 V and 0.45 V input common mode in both the trim and the gain bench. Bias devices and every copy of pbias and nbias at L = 2 um, which halves the supply step of minimum gain (0.74 to 0.47 dB at tt). Own row min_gain_trimmed_ends at both supply and temperature ends.
     - trim at every corner, both supplies and both temperatures (rows min_gain_trimmed, min_gain_trimmed_ends)
     - met: 0.865 dB at worst (fs_hot, -40 C, 1.62 V, code 4, whole run of fe71c35), inside the 1 dB limit with little to spare
   * - B4
     - The router pair switches within about +-100 mV: 10 % to 90 % of the dB range spans 198 mV at tt and the slope peaks near 76 dB/V.
     - medium
     - Router pair degenerated (16 lvt units a side over 12.3 kOhm), with a sense subtraction that clips I_L exactly at both ends. The gain bench prints control_span_mv, peak_slope_db_per_v and the change over the last 20 mV at each end.
     - gain bench control_span_mv at every corner
     - open after three attempts: 286 mV at tt with the committed router (237 to 327 mV over the temperature ends, 235 to 333 mV over all corners and conditions, extracted core, whole run of fe71c35), ends flat within 0.01 dB; attempt 2 reached 329 mV and attempt 3 339 mV at tt, neither landed (design notes); listed in signoff/pending as control_law
   * - B5
     - Range 12.66 dB at ss_cold and 12.33 dB at the fs crossing, under 0.7 dB of margin before extraction.
     - medium
     - The isolated p-wells sharpen the pair curves, and the spacing (R_S 15 units) was set to hold the top-mirror headroom at sf -40 C. The fs crossing is now a corner.
     - gain bench range_db at every corner, extracted core (row gain_range)
     - partly met: 12.75 dB at worst (ss_cold, trimmed code 3, extracted, whole run of fe71c35; 13.31 dB at code 4), 13.14 to 13.44 dB elsewhere; the 13 dB aim is missed at ss_cold, and the 15 dB stretch row is missed everywhere
   * - B6
     - Lesser remarks: vga_cmfb's cascode nets named vcp and vcn, a stale design note on lvt cascodes in the replica, current ratios built both from unit instances and from nf, parameters declared twice in function.sp, two wire estimates with one name.
     - low
     - Cascode nets renamed pcasc and ncasc; the replica note now says why the cascodes were removed; the follower sources, output sinks and CMFB bias copies are unit instances of their diodes and so are the router's mirrors; every wire estimate is cwire_ plus its net, unique in the design. function.sp sets its control step with alterparam instead of declaring the fixture's parameters again.
     - reading the cells; pytest (the cmfb bench copy of the top cell)
     - met
