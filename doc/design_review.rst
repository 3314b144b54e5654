Design review
=============

The plan was reviewed before any circuit existed. Each finding below is a concrete case worked through the plan by hand, with real loads and the worst corner, and nothing was simulated in the review. The plan was fixed as shown, and no limit of the specification was eased. The last column gives the result from the CI run of commit 6ea29e6 on the schematic, or says why there is none yet. The fix column says what was built where it differs from the plan's fix.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 26 26 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - ss_hot, fast mode. Gm falls to 0.79 of its tt value with U_T at 105 C, the MIM is 10% high at wcs, and the summing mirror's doublet near 16 to 20 MHz costs about 8% of crossover. A 24 uA tail with 3 pF crossed at 7.8 to 8.4 MHz against 8 MHz.
     - high
     - Fast tail 36 uA at tt. The Miller capacitance went up to 4.0 pF in fast mode for phase margin, and the crossover at ss_hot still clears 8 MHz.
     - Loop bench in fast mode: ugb_fast at ss_hot, phase_margin and gain_margin at ff_hot with MIM at bcs.
     - ugb_fast 8.66 MHz at ss_hot (the worst of the three common modes); phase margin 61.4 deg and gain margin 11.8 dB at ff_hot in fast mode, with MIM at bcs.
   * - R2
     - tt, low mode, follower at VDD - 0.1 V. With the Miller capacitors on the cascode sources the non-dominant poles are a complex pair near 9 MHz. Folds of 2.5 uA gave gmc 56 uS against Gm 42 uS and a gain margin of 2 to 3 dB, while phase margin still read 88 degrees.
     - high
     - Folds of 4.8 uA and 42 uA at tt (1.3 and 1.2 times the tail) with the output-side cascodes in weak inversion. At the pMOS end, where the output branch carries least, gmc is 1.5 times Gm in low mode and 1.1 times in fast mode (tt operating point of the schematic, run by hand), short of the plan's 3. The gain margin is held by the loop bench instead.
     - Loop bench at VDD - 0.1 V in low mode (gain_margin), and the follower's 20 mV step near the upper rail (step_overshoot).
     - Gain margin 14.6 dB in low mode at tt, worst of 0.1 V, VDD/2 and VDD - 0.1 V; 11.5 dB worst over the corners (ss_cold, fast mode). Follower overshoot on the 20 mV steps at most 6.1% (ff_hot, fast mode).
   * - R3
     - ss_cold, fast mode, VCM = VDD/2. The current switch pins the crossover near mid-supply, so each side must fit in half the supply. A stack of 0.30 + 0.42 + 0.15 + 0.15 V passed a summed test and still put the tail's drain above the rail.
     - high
     - Two checks, V_SG,p + V_SD,sat(tail) and V_GS,n + V_DS,sat(mirror), each at most VDD/2 - 25 mV, with the tail sized for V_SD,sat of at most 80 mV.
     - Project row on an operating-point bench at ss_cold in both modes, printing each side's margin at VDD/2, and the gm bench in fast mode at ss_cold.
     - headroom_p and headroom_n (project rows) at least 37.5 mV and 182.7 mV, both worst at ss_cold in fast mode. gm bench in fast mode at ss_cold runs (no row in fast mode).
   * - R4
     - ff_hot, low mode, VCM = 0. With the pMOS pair's well on its source, V_SD is about 50 mV, the drain conductance takes 15 to 18% of the signal and gm variation reaches 21 to 26%.
     - medium
     - pMOS pair well tied to VDD, whose body effect lifts V_SG by about 0.15 V at VCM = 0. Every conducting pair keeps V_DS of at least 4 U_T at its rail end.
     - gm bench at ff_hot and at the ff, 1.08 V, 105 C crossing, printing the pair V_DS at VCM = 0 and VDD. That printout is a later addition to the gm bench.
     - pMOS pair: pair_rail_p at least 12.2 mV above 4 U_T (ff_hot, low mode). nMOS pair at VCM = VDD: pair_rail_n is 84 mV short at ff_hot and 59 mV short at ss_hot, open on the pending list. A denser nMOS pair brought the gm variation at ff_hot from 27% to 14.9%. The ff, 1.08 V, 105 C crossing is not run yet.
   * - R5
     - Case A: ss_cold, fast mode, 65 uA per output device, where the class-AB stack no longer fits in 1.08 V with a long output pMOS in the VDD well. Case B: ff_hot, low mode, 6 uA, where a short output pMOS gives V_SG of about 0.29 V against the 0.26 V that the fold source and cascode above GP need.
     - medium
     - Short output pMOS, class-AB control pMOS in a well tied to its source, and a low-mode output of 10 uA at tt from a small always-on part of each output transistor, with the rest switched in for fast mode. The bias block switches matching segments in the class-AB stacks.
     - Supply bench at ss_cold in fast mode, printing the output quiescent current, and loop bench at ff_hot in low mode, printing V_SD of the top fold source and cascode (the output window). Both printouts are later additions.
     - Open-loop DC gain 71.5 dB at ff_hot in low mode and 71.8 dB in fast mode (was 52 dB at ff_hot before the output segments). At ss_cold the class-AB control has 0.10 V between GP and GN, 15 to 20 mV under its saturation voltage in fast mode (operating point of the schematic at ss_cold, mid-supply, run by hand), and the loop and follower rows still hold there. The printout of the output window itself is a later addition.
   * - R6
     - Follower, low mode, step from VDD/2 to VDD - 50 mV. With 2.5 uA folds against a 3 uA tail, a fully steered nMOS pair takes a whole fold, the output-side cascode and the class-AB control carry nothing, and CASP collapses.
     - medium
     - Each fold is 1.3 times the tail in low mode and 1.2 times in fast mode, short of the plan's 1.3 in fast mode; the run below shows no branch emptying.
     - Follower bench in both modes, printing the lowest current in each output-side cascode during the full-swing steps.
     - Lowest output-side cascode current during the full-swing steps (follower bench, cascode_top_min_ua and cascode_bottom_min_ua): at tt 2.4 uA in low mode and 24 uA in fast mode, against 4 uA and 34 uA at rest in a tt operating point run by hand; at least 2.2 and 21.5 uA at the other three corners.
   * - R7
     - tt, low mode. Judged at mid-supply alone, the loop read 89 degrees and an unreported 7 dB gain margin, while at VDD - 0.1 V the gain margin was 2 to 3 dB. In fast mode Gm is 6 to 16% higher at mid-supply than at the ends.
     - medium
     - Loop bench at 0.1 V, VDD/2 and VDD - 0.1 V, printing the worst ugb, phase margin and gain margin, with DC gain at VDD/2. Gain margin of at least 10 dB is a locked row.
     - Loop bench at tt and ss_hot in both modes (dc_gain, ugb_low, ugb_fast, phase_margin, gain_margin).
     - Loop bench at all four corners in both modes: dc_gain at least 71.5 dB, ugb at least 1.43 and 8.66 MHz, phase margin at least 61.4 deg, gain margin at least 11.5 dB.
   * - R8
     - gm bench at tt with the input core loaded by the summing stage alone. The class-AB control sits in bauxite_output, so GP goes to VDD, GN to VSS and no output current flows. Holding GP and GN with bench sources would put ideal sources between blocks.
     - medium
     - The gm bench drives the whole buffer open loop, with OUT held at mid-supply by a slow DC servo on INN, and reads \|A\| = Gm / (2 pi f Cc) at one mid-band frequency.
     - gm bench at tt, cross-checked at three common modes against the pair drain currents.
     - At tt in low mode, Gm read back from the gain with the nominal Miller capacitance is 0.98, 0.99 and 0.97 of gm(XMN1) + gm(XMP1) at 0.1 V, VDD/2 and VDD - 0.1 V (gm bench, gm_check figures). gm variation 14.9% at tt.
   * - R9
     - Reset released with FAST held low. Reset gives low mode, the synchronised pin already matches, no change is seen and READY stays low, while a reset test that looks only for unknown outputs still passes.
     - medium
     - Release of reset starts a settle count of its own, long enough to cover start-up (50 us).
     - The sequencer's own bench, with a case that holds FAST low throughout and expects READY after the count. The sequencer is not built yet.
     - Not built yet.
   * - R10
     - sf or fs, low mode. In weak inversion the gm ratio between the two common-mode ends is the ratio of the slope factors, which the process lets reach 1.17 (76 to 88 mV per decade for each type). The 82 and 81 mV per decade of the plan hold at L = 0.13 um, not at the pairs' lengths.
     - medium
     - sf and fs at 1.08 V, at 0 C and 105 C, join the crossings, and the slope is measured at the pairs' lengths.
     - gm bench at sf and fs in low mode in the crossing runs, kept as a project row if it misses. The crossing runs are not built yet.
     - Not run yet; the crossings are on the pending list.
   * - R11
     - One CI run on 8 cores. Both modes of most rows, the model at every corner and faults that rerun their rows at every corner come to about 190 ngspice runs, 28 to 47 minutes against a 30 minute target.
     - medium
     - Every bench sets minutes, transients stop once the output has settled, circuit faults aim at AC and DC rows, and the first full CI run is timed bench by bench.
     - A full CI run in a clean clone, with each bench's time read from its report by ``tools/bench_times.py`` and written in the README's results.
     - 82 ngspice runs in a full CI run, 302 s of simulation and 52 s of wall time on 8 cores for the whole of the CI script; the gm bench is the longest at 25 s a run. Times per bench are in the README.

The review found these sound: the supply sums, the low-mode Gm and GBW at tt, the MIM area, the offset arithmetic from the kit's mismatch coefficients, DC gain above 85 dB at 105 C with the 100 kOhm load, the order of the mode change and tracking on the rail plateaus. Simulation later put the DC gain at 105 C at 71.5 to 76.4 dB, held down by the output window of R5.

Second review
-------------

A second reading of the plan and the specification raised two cases about the mode sequencer. Both held for the plan as written. The sequencer is not built yet, so each rule below goes into its description and each case stands on the pending list (sequencer_readout and mode_change_settling) until its test exists.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 22 8

   * - Case
     - Failing case
     - Rule
     - Test
     - Result
   * - 1
     - FAST tied high at power-up. Reset forces low mode and its release starts the 50 us start-up count. About two clocks later the synchronised FAST differs from the reset mode, a change to fast mode begins, and READY rises after the short mode-change count (1 to 2 us), long before the startup row lets the buffer settle.
     - READY needs both the reset count and any mode-change count to have expired. A mode change never shortens the reset count.
     - Sequencer bench case: reset released with FAST already high, READY expected only after the reset count.
     - not built yet
   * - 2
     - No run checks the counts against the transistor buffer after a mode change. With a 16-clock (320 ns) low-mode count at ss_hot, the 1.25 MHz crossover gives a 127 ns time constant, and a 100 mV disturbance needs about 380 ns to fall to 5 mV before any bias settling or slewing. READY rises early and every row still passes.
     - A transistor bench applies the sequencer's real control timing in both directions, at every corner and three input levels, and requires OUT within 5 mV of the input from READY onwards. The counts are set from that bench.
     - Transistor bench under the sequencer's control timing, both directions, every corner, three input levels.
     - not built yet
