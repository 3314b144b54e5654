Design failures
===============

Each entry is a failure found in simulation or in the layout, with its cause and its fix. The entries up to the nMOS pair at the top rail were found while the first cut was designed; unless they say otherwise, their figures come from the schematic, from operating-point, loop-gain and gm-sweep decks run on the kit's ngspice models during design; those scratch decks are not kept, and the benches in ``benches/`` now cover the same figures. The entries after it were found while the design was closed at the crossings of the specification's ranges; their figures come from ``signoff sim`` runs of the project's benches on the schematic, with the crossings configuration (``signoff/crossings/bauxite_span_crossings.toml``) for the crossings and 30 fF of estimated drain wiring on each of NDP, NDM, PDP and PDM, before the core was drawn.

Output quiescent current three times too high
---------------------------------------------

The first class-AB stacks copied the output transistors by current density. At tt in low mode the output pair drew 34 uA instead of 10 uA and the supply current was 52 uA. The output transistors are short (0.13 and 0.18 um) and see about 0.6 V of V_DS against the 0.3 V of a diode-connected copy, so they conduct more at the same V_GS. The stack transistors are now sized in simulation for the wanted current in each mode.

Mode segments that were not copies of their reference
------------------------------------------------------

The bias masters first used one 9 um finger for the fast-mode segment against a 3 um reference diode. The kit's narrow-width effect made the fast-mode tail 47.8 uA instead of 30 uA. Every master is now built from identical 1 um fingers at L = 4 um.

Top of the summing stage collapsed in fast mode
-----------------------------------------------

The cascode gates came from self-cascode diodes sized for low mode. At ten times the current the self-cascode's lower transistor went deep into triode, VCP fell to 0.11 V, both top cascodes entered triode and the follower read -92 mV of offset at VCM = 1.15 V in fast mode. Each self-cascode now gets a fast-mode segment beside its lower transistor, switched at its gate, so the fold device's V_DS goes from about 0.13 V in low mode to 0.17 V in fast mode.

nMOS tail mirror gave too much current near VDD
-----------------------------------------------

With a 60/1 um mirror the nMOS pair received 1.8 times the pMOS pair's tail at VCM = VDD, and the summed input gm varied by 78% across the common mode. The mirror runs in weak inversion, where drain-induced barrier lowering turns the 0.3 to 0.9 V of extra V_DS at its output into extra current. The mirror is now L = 4 um, and its output is 4/5 of its diode, which brings the gm variation to 16% at tt.

Phase margin in fast mode
-------------------------

With the plan's 2.5 pF of Miller capacitance in fast mode the phase margin was 48.6 degrees at tt. Fast mode now has 4.0 pF (2.0 pF a side) and low mode adds 0.25 pF a side.

Output window at the hot corners
--------------------------------

At ff_hot in low mode the full-width output pMOS had only 0.21 V of V_SG at 19 uA, less than the fold device and cascode above GP need, and the DC gain fell to 52 dB. The output pair now has a small low-mode part and fast-mode segments switched at their gates, with matching segments in the class-AB stacks, so the low-mode part runs at several times the density. The low-mode pMOS is 0.26 um long for output resistance. The bottom cascodes are 2 um long for the same reason.

Bottom mirror starved at ff_hot
-------------------------------

The summing stage first had its mirror at the bottom in nMOS, with the low-voltage cascode connection (gates on the left cascode's drain). At ff_hot the mirror's V_GS fell to 0.07 V in low mode, below its own V_DS plus the cascode's, its left half went into triode and the follower carried 25 mV of offset. Low-mode segments in the mirror helped low mode, but fast mode still showed 4 mV at ff_hot. The mirror is now at the top in pMOS, whose threshold stays near 0.26 V at ff_hot, and the bottom holds fixed nMOS sinks from VBN.

Top mirror pole
---------------

The first pMOS top mirror was 256/2 um, with about 1000 um2 of gate on one node. Its pole fell near the fast-mode crossover and the phase margin dropped to 52.5 degrees at tt in fast mode. The mirror is now 96/0.75 um with the same W/L, and the fast-mode phase margin is back above 60 degrees.

nMOS pair at the top rail (partly open)
---------------------------------------

At VCM = VDD the nMOS pair carries the whole tail, and its drains sit one top-mirror V_SD below VDD while its sources sit one V_GS below the input. At ss_hot and ff_hot the long-channel nMOS threshold is near 0.1 V. With 120/2 um devices the pair's V_DS fell to 49 mV (ss_hot) and 28 mV (ff_hot), well under 4 UT, its drain conductance took about a third of its signal, and the gm bench read 27% of gm variation at ff_hot against 20%.

Three changes were tried (schematic; gm variation from the gm bench, the rest as noted):

1. A 3/4 tail mirror instead of 4/5 left ff_hot at 28.0% and moved ss_cold from 18.7% to 23.5%, so it was taken back.
2. A 60/2 um nMOS pair (twice the density, half the area) raised its V_DS at VCM = VDD to 47 mV at ff_hot and brought the gm variation to 14.9% there, but its lower gm in fast mode left ugb_fast at 8.0 MHz at ss_hot in the loop-gain deck used during design.
3. The same pair with the tail back at 400/1 um (36 uA in fast mode at tt) gives 8.7 MHz at ss_hot and a gain margin of at least 11.5 dB on the loop bench, and gm variation of at most 17% over the four corners. The offset sigma at tt went from 0.97 mV to 0.95 mV over the same 40 seeds (offset bench). This was the design of the first cut.

The gm rows are met, but the pair still has less than 4 UT of V_DS at the top rail at ss_hot and ff_hot (pair_rail_n), which stays on the pending list.

Start-up bench that passed a dead output
----------------------------------------

The first start-up bench held the input at VDD/2 and the load's far end at a fixed VDD/2, so OUT sat at its input's level through the 100 kOhm load whether the buffer drove it or not. With the output stage's drain cut from OUT (the top level's xoutput wired to a dangling net) it still read 3.3 us at tt in low mode, a met row. The bench now powers up twice in one deck, with the input at 0.15 VDD and at 0.85 VDD, ramps the load's mid-supply with VDD and prints the worst; its window runs 50 us past the 90% point, so an output that never settles reads over the limit. With the same cut, at tt, it reads 51.05 us in both modes (a miss); intact it reads 0 us at tt and at most 1.055 us at the other locked corners. The cut was a copy of the top level, run once outside CI.

A 4:5 tail mirror tuned by drain-induced barrier lowering
---------------------------------------------------------

The nMOS tail mirror of the first cut was 40u:32u, so that drain-induced barrier lowering at an output 0.3 to 0.9 V above its diode brought it near 1:1 at typical. The specification asks for a one-to-one mirror, and the cancellation moved with corner and common mode: gm variation (gm bench, low mode) was 17.0% at ss_cold, the worst of the four locked corners, and 30.6% at ff, 1.08 V, 105 C.

A 1:1 self-cascode alone (10u/4u under 80u/4u, both gates on the diode node, so that the output's bottom device sits at the diode side's V_DS) gave 3.2% at tt and 3.8% at ss_cold, but 22.2% at ff_hot, a locked row missed, and 35.4% at ff, 1.08 V, 105 C. The old mirror's excess current at VCM = VDD had hidden the nMOS pair's loss of drain voltage at the hot fast corners; with a true 1:1 mirror that loss showed. The three attempts on the nMOS pair below, and the moves of the top mirror and the cascode bias, went with it. With the self-cascode at 20u/4u under 80u/4u and those moves the figures are 5.3% (tt), 6.7% (ss_cold), 5.1% (ss_hot), 10.9% (ff_hot), 15.9% at ff, 1.08 V, 105 C and 11.2% at fs, 1.08 V, 105 C (was 19.7%). The 1:1 mirror is kept. The figures with the extracted core are in the crossings table and the README.

nMOS pair drain voltage at the hot fast crossing
------------------------------------------------

With the 1:1 mirror, gm variation at ff, 1.08 V, 105 C in low mode was 35.4% against 20%. The nMOS pair carries the whole tail at VCM = VDD, and its V_DS there is the input's level less its V_GS, its tail's V_DS and the top mirror's V_SD. Three attempts, each with the offset bench (40 seeds) and the loop bench at ss_hot beside the gm bench:

1. A shorter, denser pair, 25u/2u (50 um2, the smallest area that the offset budget allows): 25.7% at the crossing, but 12.4% at tt and ugb_fast at ss_hot 7.4 MHz against 8 MHz, a locked row missed. Rejected.
2. A longer pair, 20u/4u: ugb_fast at ss_hot 5.4 MHz and gm variation 32 to 46%. Rejected.
3. Less V_SD on the top mirror, which the pair's drains see: widening XMQ3 in the bias block (the lower device of the self-cascode that sets the top cascodes' gate, and with it the top mirror's V_SD) from 0.7 to 1.1 um gave 20.0%, and to 1.6 um, with its fast-mode segment XMQ5 from 1.4 to 3.2 um, 16.9%. Kept; the top mirror now has about 0.09 V of V_SD.

The pair keeps its 60/2 um devices. Its V_DS at VCM = VDD is still under 4 UT at ss_hot, ff_hot and the crossing (pair_rail_n and pair_rail_n_ff_low, on the pending list), but gm variation meets its row at all three.

pMOS pair drain voltage at the hot fast crossing
------------------------------------------------

At VCM = 0 the pMOS pair's drains sit on the fold sinks, whose V_DS is set by the cascode bias. At ff, 1.08 V, 105 C the pair had 16.5 mV less than 4 UT of V_SD. Widening the bias device XMN3 from 0.66 to 0.9 um lowered the sinks' V_DS to about 0.14 V and took the shortfall to 2.5 mV; it is kept. At 1.2 um the pair had more than 4 UT, but the DC gain at ff_hot fell to 69.8 dB against 70, a locked row missed, so it was rejected. After the other moves the pair reads 7.3 mV short at the crossing (pair_rail_p_ff_low, on the pending list); gm variation meets its row there. A third attempt, after the lower tail, put XMN3 at 1.05 um (a copy of the final circuits run with signoff sim outside CI, ff_hot at vdd = 1.08): the pair came to 1.3 mV short in low mode, and the DC gain at the crossing fell to 69.9 dB in fast mode against 70, so it was rejected. The CI run of eb1e70e reads 8.2 mV short with XMN3 at 0.9 um.

DC gain at the hot fast crossing
--------------------------------

At ff, 1.08 V, 105 C the open-loop DC gain was 69.2 dB in low mode and 70.1 dB in fast mode (loop bench), against 70. Four attempts:

1. A narrower output nMOS (1u/0.25u) with its class-AB stack retuned: the low-mode DC gain collapsed to 71.4 dB at tt, because the stack's control device XMABN was nearly off. Rejected.
2. 3 to 4 uA more output current in low mode: no gain. Rejected.
3. Longer cascodes (3 and 4 um): 0.5 dB more, but the fast-mode gain margin fell to 8.8 dB and 6.4 dB. Rejected.
4. The summing stage's fold sinks XMB1 and XMB2 and their bias copy XMK2 in the bias block from L = 2.24 to 4.48 um, for output resistance on the first stage's output: 2.4 dB more. Kept: 71.0 dB in low mode and 70.8 dB in fast mode at the crossing, which are now project rows (dc_gain_ff_low).

More fold current for the follower's record
-------------------------------------------

The longer sinks lowered the smallest current in the fast-mode output-side cascodes during the follower's full steps from 21.5 to 20.9 uA (ss_cold), and the fold ratio at tt in fast mode from 1.18 to 1.15 times the tail. Sinks widened to give 92 uA restored 22.3 uA but cost 0.9 dB of DC gain at ff, 1.08 V, 105 C in fast mode (69.9 dB, a miss), so they were taken back. No branch empties during the steps, and overshoot stays under 8.3%. A third attempt lowered the tail instead of raising the fold: the tail gate's pMOS diode XMT3 in the bias block, 5% and then 6% wider, takes the tail to 33.7 uA at tt in fast mode against 40.9 uA of fold, a ratio of 1.21 (a ``signoff sim --schematic`` run of the supply bench with device probes, outside CI). The lowest cascode current in the full steps is then 21.8 uA at ss_cold, and the DC gain at ff, 1.08 V, 105 C is 70.5 dB in low mode and 70.1 dB in fast mode (loop bench), with ugb_fast 8.8 MHz at ss_hot. Kept at 6%.

Miller capacitance after the repairs
------------------------------------

After the repairs the fast-mode Miller capacitance was tried at 3.8 and 4.2 pF beside 4.0 pF. At 4.2 pF the gain margin fell to 10.5 dB at sf, 1.08 V, 0 C; at 3.8 pF the phase margin fell to 54.4 degrees at ff, 1.32 V, 0 C, against 55. It stays at 4.0 pF.

The entries below were found while the model was fitted. Their figures come from the model bench (``signoff sim signoff/bauxite_span.toml model --corner C``) with the input core extracted and the other blocks from their schematics, unless they say otherwise.

Model with one pole after the first stage
-----------------------------------------

The first model put the whole second stage into one pole pair, fitted to the transimpedance of the summing and output blocks where its phase passed -90 degrees. At tt its GBW was 18.2% above the transistors' in fast mode at VCM = VDD - 0.1 V, against 15%, and its phase margin 16 degrees high. The fixture's transimpedance times the Miller capacitance has a slow droop (0.95 at 10 MHz, 0.92 at 18 MHz in fast mode) with little phase, which a pole pair at 100 MHz cannot give. Each pair's path now has a pole-zero doublet ahead of the pole pair, fitted by least squares.

One path fitted at mid-supply
-----------------------------

With both pairs' currents injected at their mid-supply shares, the model read 14.1% at ff_hot in fast mode at VCM = VDD - 0.1 V. There the nMOS pair carries the whole tail through the top mirror, and less current is left in the top cascodes than at mid-supply, so the nMOS path droops more than the mixed one. Holding the input core's drains at the voltages that the whole buffer has at each common mode changed nothing, which ruled out the drain voltage. The summing fixture now runs each pair's path on its own, with the block currents of the common mode where that pair works alone (VDD - 0.1 V for the nMOS pair, 0.1 V for the pMOS pair). The worst error over the four locked corners fell to 9.0% (ff_hot, fast mode); with the bounded fit of the next entry and the lower tail, the CI run of eb1e70e reads 9.7% there.

A pole pair fitted without a bound
----------------------------------

Fitted only below the phase where the loop crosses over, the pMOS path's pole pair came out with Q = 221 at ss_hot in fast mode. Its peak put a second 0 dB crossing near 90 MHz into the model's loop (phase margin -140 degrees), and an earlier version of the fit made ngspice stop with "timestep too small" in the long records. The fit now spans up to -150 degrees, with the points past -60 degrees weighted 0.1 and Q held to at most 4. The measured path does peak (1.8 at 100 MHz at ss_hot), so the bound is met by a real resonance.

Offset that never left its nMOS-end value
-----------------------------------------

The linearity record showed the model's offset flat at its nMOS-end value at every input. The model computed the offset as blend(blend(pMOS end), blend(nMOS end), share), and the OpenVAF build on this machine returned the outer call's second argument for that nesting. Each blend is now its own statement, and so are the two soft clips at the rails. A model card with the pMOS-end offset at 10 mV now reads 10.0 mV at an input of 0.1 V. The fit also took the follower's error at each end as the offset, which holds the finite gain's share that the model adds again; that share (about 50 uV in low mode at tt) is now taken out.

Time step too small in the model's long records
-----------------------------------------------

The full-scale sine on the model stopped with "timestep too small" at a node that OpenVAF names implicit_equation_0. The pole pairs were written as ddt(V(y))/w0, where w0 depends on the mode pin, and the Miller integrator as cc*ddt(V(x)). OpenVAF gives each such product an implicit equation. Written as charges (ddt(V(y)/w0), ddt(cc*V(x))) they need none, and both modes run at reltol 1e-6.

Mode change deck too slow to finish
-----------------------------------

The first mode change deck ran 58 us (a 250-clock reset count and 500-clock lead and settle counts) and had not finished after 8 minutes at tt (``signoff sim`` with ``record=1``). Every edge of the 20 ns clock is a breakpoint, and ngspice cuts the step after a breakpoint to a tenth of the gap to the next one, so the three followers took about 22 time points a clock cycle. A 2 us cut of the same deck, run by hand in ngspice outside signoff, took 45 s, and 10 s with the clock source held at 0 V. A triangular clock (no flat top) took 11 s, but the input bridge then missed every clock edge, so it was not used. The deck now cuts the reset count to 50 clocks, the record runs use 100-clock counts (12.4 us, about 5 minutes a corner), and the row's run with the sequencer's own counts stops 1.7 us after the last rise of READY (9 us, about 3.3 minutes).

Low-mode offset set by the top mirror
-------------------------------------

Over the 40 seeds at tt the low-mode offset sigma is 1.6 times the fast-mode one (1.076 against 0.691 mV on the schematic, 1.255 mV in low mode with the core extracted). We found the contributor by running the offset bench on scratch copies of the netlists in which the kit's mismatch was switched off (``mm_ok=0``) on every transistor outside one group, with ``signoff sim ... offset --schematic --samples 40`` at tt. In low mode the top mirror XMS1/XMS2 alone gives 0.810 mV, the fold sinks XMB1/XMB2 alone 0.543 mV and the whole input core 0.286 mV, against 0.030 mV for the cascodes with the floating source, 0.026 mV for the bias block and 0.006 mV for the output stage. In fast mode the top mirror gives 0.533 mV. In low mode the pairs and the mirror are all in weak inversion, so the mirror's threshold mismatch reaches the input nearly in the ratio of the fold current to the pair current, while in fast mode the mirror's moderate inversion lowers its gm per current.

Two attempts enlarged the mirror at the same W/L of 128 (schematic, offset at tt over 40 seeds in low mode and the loop bench in fast mode at ss_hot, ss_cold and ff_hot, against the unchanged netlist in the same runs):

.. list-table::
   :header-rows: 1

   * - Top mirror
     - Offset sigma, low mode
     - ugb_fast, ss_hot
     - Gain margin, ss_hot
     - Gain margin, ss_cold
     - Phase margin, ff_hot
   * - 96u/0.75u (72 um2), kept
     - 1.076 mV
     - 8.80 MHz
     - 14.3 dB
     - 12.2 dB
     - 62.0 deg
   * - 117.12u/0.915u (107 um2)
     - 0.967 mV
     - 8.69 MHz
     - 12.0 dB
     - 12.1 dB
     - 60.0 deg
   * - 135.68u/1.06u (144 um2)
     - 0.903 mV
     - 8.57 MHz
     - 10.6 dB
     - 10.2 dB
     - 58.3 deg

The larger gate capacitance on the mirror's diode node lowers the mirror's pole, which costs bandwidth, gain margin and phase margin, so both were rejected and the mirror stays at 72 um2. The low-mode offset meets its row (offset_sigma_low, 1.5 mV) and is given in the datasheet beside the fast-mode figure.

Mirror pole bench that read a dead mirror
-----------------------------------------

The summing stage's own bench (``benches/summing_mirror.sp``) holds the stage at the buffer's operating point with DC servos on its bias gates. Its first version left the servos unbounded, and on the extracted stage at ss_cold the solver drove VBN to -12.8 kV. The mirror was off (a current gain of 0.056 from NDM to GP) and the row read a false 122.7 MHz. Every servo is now clamped to the rails, and the bench prints zero when the mirror's current gain is under 0.5, so a dead mirror misses the row.

Metal1 notches between stacked via pads
---------------------------------------

The output stage's first layout put a separate Metal1 pad on each via of a 0.16 um drain strip. The pads left 0.13 um notches between them, and the kit's deck reported 64 M1.b errors. One pad now covers each column of vias.

Extracted divider that slowed every bench
-----------------------------------------

The switch-gate divider was first drawn as 60 and 49 interleaved rhigh segments of 10 um. Extracted, its 107 internal nodes carried several hundred coupling capacitors to one another, because the Metal2 links of one chain crossed the Metal1 drops of the other, and every whole-buffer bench with the bias block extracted ran two to seven times longer than with its schematic (``signoff sim`` at one corner: the gm bench at tt 1022 s against 143 s, the supply bench at ff_hot 186 s against 10 s). Dropping only those capacitors from one supply run took it from 29 s to 13 s with the same time points. The divider is now 22 and 18 segments of 27.25 um (599.5 and 490.5 um, a 9/20 ratio), still interleaved, mirrored about the middle and with dummies at both ends, and the bias block's extraction has 537 capacitors. With every block extracted the supply bench at ff_hot takes 26 s and the gm bench at tt about 140 s a run. The ratio moved from 0.4495 to 0.45 of VDD, under 1 mV at the current switch's gate.

Two drawings at once broke the kit's PCell library
-------------------------------------------------

In the fault check the tail_segment build stopped with "the SG13_dev PCell library failed to load: No such file or directory: /tmp/bondpad_code_pre.py" while another block was being drawn. The kit's loader writes each preprocessed PCell module into the temporary folder under a fixed name and deletes it after the import, so two loads at the same time race on that file. Each drawing now points the loader at a temporary folder of its own, and the drawn GDS is unchanged (compared with KLayout's layout diff on the input core).

CASP open between the input core and the Miller block
-----------------------------------------------------

The first assembled layout ended its CASP line in a TopMetal1 tab that stopped 0.6 um short of the Miller block's upper TopMetal1 strap, because the strap ends 4.52 um inside the block's right side, not at it. LVS (``signoff extract`` of the assembled configuration) reported 45 nets in the layout against 44 in the schematic, with casp unmatched. A trace of the GDS with KLayout's net extraction put the Miller block's CASP trunk on another net than the input core's NDP pin. The tab now overlaps the last 1.5 um of the strap and is as tall as it is, and LVS matches.

Supply stacks over a whole net instead of its tap strip
-------------------------------------------------------

The assembly script first took the bounding box of the Metal1 shape under each block's VDD and VSS label as that block's tap strip. The shape is the whole supply net, so the first build drew Metal2 to Metal5 over most of the input core and the summing stage, and the kit's deck reported 421 V1.c1 errors. The script now takes the strip as wide as the metal is at the label's height and as tall as it is at the label's x.

Supply lines of the output stage over the drop budget
-----------------------------------------------------

The output stage's first supply lines were 4 um of TopMetal2 with a single row of vias at each level, 1.40 Ohm to the VDD star and 1.75 Ohm to the VSS star. With 181 uA in the output stage at ff_hot in fast mode (``benches/block_currents.sp``, ``signoff sim ... --corner ff_hot --at fast=1`` with the blocks extracted, on the circuits of commit 80dd931), the output's VSS rail stood 266 uV above the bias block's and its VDD rail 205 uV below, against the 0.2 mV budget between the class-AB stacks in the bias block and the output pair. The lines are now 8 um of TopMetal2, with TopMetal1 and TopMetal2 4 um wide over the output's strips for twice the top vias, 0.93 and 1.10 Ohm, and the worst pair is 149 uV apart.

Contacts crowded at the corners of the substrate ring
-----------------------------------------------------

The ring's four sides were first drawn as four ptap PCells that met at the corners, where the contacts of two sides stood 0.11 um apart and the kit's deck reported 28 Cnt.b errors. The side taps now stop 0.5 um short of the top and bottom ones, and Metal1 runs on through the corners.

Systematic offset of the diode-side branch
------------------------------------------

Without mismatch the follower read -0.60 mV of offset at mid-supply at tt and -1.72 mV at ff_hot in low mode (-0.47 and -1.60 mV in fast mode). The floating source in the summing stage's diode-side branch is a copy of the class-AB control, but the top mirror's V_SG is 40 to 135 mV smaller than the output pMOS's, so left_p sat that much above GP. The floating source's pMOS then took the whole branch current in triode and dropped 10 to 90 mV where the class-AB control drops 0.1 to 0.66 V, and the diode-side bottom cascode's drain sat up to 0.76 V above GN. Through the cascodes' finite output resistance PDM and PDP differed by up to 18 mV, and the fold sinks, at a V_DS of about 0.15 V, carried different currents.

A level shift under the floating source now puts left_n at GN. It is a copy of the class-AB nMOS at twice its width (XMFL, 40u/1u on VABN), since it carries the whole branch current and the class-AB nMOS about half of it. Two off copies of the output stage's 4 um segment switches (XLP on left_p and XLN on left_n) match the 8 to 13 nA that the off switches add to GP and take from GN at ff_hot in low mode. The top mirror is unchanged, and left_p still sits 37 to 135 mV above GP, because a denser mirror lowered the loop's gain margin below its row (three recorded attempts in ``doc/records/attempts/offset_systematic_*.txt``). Its cascode therefore keeps only 3.4 U_T of V_SD at ff_hot in low mode, where -0.31 mV of offset remains.

The table gives the node voltages and the offset before and after the change, as ``before / after``, from ``benches/branch_nodes.sp`` (``signoff sim signoff/bauxite_span.toml branch_nodes --schematic --at fast=0,1``) on the schematics of commit 29693bd (before) and commit fff9e59 (after). PDP is the top level's casn and NDP its casp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - left_p - GP (mV)
     - left_n - GN (mV)
     - PDM - PDP (mV)
     - NDM - NDP (mV)
     - Offset (mV)
   * - tt
     - low
     - 109.6 / 109.7
     - 441.9 / 6.7
     - 9.18 / 0.18
     - 0.37 / 0.24
     - -0.603 / -0.041
   * - ss_cold
     - low
     - 104.2 / 104.3
     - 188.4 / 8.5
     - 4.00 / 0.20
     - 0.23 / 0.18
     - -0.256 / -0.032
   * - ss_hot
     - low
     - 135.2 / 135.3
     - 336.4 / 8.7
     - 9.28 / 0.30
     - 0.50 / 0.38
     - -0.747 / -0.083
   * - ff_hot
     - low
     - 120.2 / 120.5
     - 763.3 / 6.3
     - 17.64 / 0.28
     - 1.57 / 1.31
     - -1.724 / -0.305
   * - tt
     - fast
     - 48.9 / 49.0
     - 277.4 / -9.3
     - 7.19 / -0.27
     - 0.38 / 0.27
     - -0.469 / -0.018
   * - ss_cold
     - fast
     - 37.3 / 37.4
     - 57.4 / -10.7
     - 1.54 / -0.29
     - 0.20 / 0.17
     - -0.099 / -0.007
   * - ss_hot
     - fast
     - 58.7 / 58.8
     - 168.5 / -13.9
     - 5.70 / -0.50
     - 0.41 / 0.33
     - -0.433 / -0.006
   * - ff_hot
     - fast
     - 62.2 / 62.8
     - 571.9 / -7.4
     - 16.12 / -0.33
     - 0.94 / 0.59
     - -1.598 / -0.063

Offset sweep that fell short of its own ends
--------------------------------------------

The first runs of offset_systematic at ff_hot gave no value: the offset measurement stopped with "sweep 0.10000061856 to 1.2199987978 V does not reach 0.1 to 1.22 V". The sweep's scale is v(inp), which sits behind the bench's 1 kOhm source resistor, and at ff_hot the input current (about 1 nA) moves it about 1 uV inside the asked ends, while the measurement allowed 1 uV for ngspice's rounding alone. The allowance is now 10 uV, and a test case with ends 0.6 and 1.2 uV inside passes, where it failed with the old allowance; a sweep 1 mV short still fails.

Input swap gates that width could not speed up
----------------------------------------------

The input swap's gates on INN sit in the follower's loop with the pairs' gates behind them, and the first cut (transmission gates of 96/32 um, pMOS wells on the pair-gate side) took 1.06 dB of gain margin and 3.25 deg of phase margin at ss_cold in fast mode on the schematic, against 0.5 dB and 2 deg in the plan's budget for both swap networks (loop bench, 12.65 dB and 60.06 deg without the networks). With the fold swap made ideal the input swap alone cost 0.97 dB, and an ideal 300 Ohm resistor in its place 0.78 dB, which a 100 Ohm resistor brought to 0.33 dB. Near mid-supply at ss_cold the pMOS carries the gate, and putting its well on the pair-gate side took it from 738 to 304 Ohm, but wider gates did not help: the conducting gate's channel charge sits on the pair-gate node and grows with the width, so the gates on INN at 144, 192 and 288 um of pMOS lost 0.91, 0.88 and 1.09 dB. The gates on INP are outside the loop, and halving them changed nothing. The gates on INN were kept at 192/64 um and those on INP at 96/32 um, which lose 0.81 dB and 2.46 deg together with the fold swap (11.85 dB, 57.6 deg). The budget is not met, and a lower resistance needs a gate drive above the rails, which the buffer does not have. The locked gain margin row still holds (see the design review, section "Chopped mode").

Fold swap that took the DC gain at ff, 1.08 V, 105 C
----------------------------------------------------

With fold switches of 32/0.13 um (pMOS) and 16/0.13 um (nMOS) and their copies in the cascode-bias chains, dc_gain_ff_low fell from 70.18 to 69.85 dB in fast mode and from 70.57 to 70.37 dB in low mode on the schematic. The copies kept the mirror's and the sinks' drain voltages within 1.4 mV, and a copy at twice the density within 0.9 mV, so the drain voltage was not the cause. Removing the four off switches gave back 0.16 dB in low mode, where the off switches' leakage at 105 C shunts the output-side cascode's source, and nothing in fast mode. Longer switches (L of 0.2, 0.3 and 0.5 um) made it worse (69.72, 69.53 and 69.45 dB), so in fast mode the loss follows the on-resistance in series with the cascode's source. The switches are now 64/0.13 um and 32/0.13 um with copies of 4 and 2 um, which read 70.02 dB in fast mode and 70.20 dB in low mode. Wider switches would cost more in low mode and in gain margin (0.21 dB from 32 to 64 um of pMOS).

Operating point lost with the non-overlap latch
-----------------------------------------------

The mode block's non-overlap stage was first two cross-coupled NOR gates, each waiting for the other phase's line to fall. On the offset bench at tt in fast mode, seed 3 of 40 gave no value: gmin stepping and source stepping both failed, and the transient operating point stopped with "timestep too small". Breaking the cross-coupling, or putting the input swap's pMOS wells on VDD, each let that seed solve, so the failure came from the stiff loop through the latch rather than a fault in the circuit. The stage is now feed-forward: each NOR takes SWAP (or its complement) and a copy delayed by a line of long-channel inverters, so a phase starts only once both agree, the leaving phase's line falls about 1.5 ns before the entering one rises, and the stage has a unique operating point. Seeds 1 to 3 in both modes then solved (offset bench on the schematic).

Operating points that took minutes
----------------------------------

The first sign-off run with the swap networks drawn timed out in the loop bench at tt in fast mode and in the gm bench at tt in low mode, and the summed bench time rose to 12,549 s. Every operating point of the extracted buffer failed plain Newton, as before, but dynamic gmin stepping now failed too at some corners and only source stepping found the point, after minutes. The configurations now pass ``gminsteps=0``, which sends a failed operating point straight to source stepping. The loop bench at tt in fast mode then gives the same figures within the tolerances (DC gain 79.270 against 79.272 dB, gain margin 11.195 against 11.194 dB) in a third of the time, and the next sign-off run summed 6845 s with no time-out. The model's fixtures, whose servos need gmin stepping (with source stepping alone the summing stage's servo settled off mid-supply at ss_cold), set ``gminsteps=1`` back in their common deck.

Swap deck whose settling time measured a redirection
-----------------------------------------------------

The first swap deck computed its settling time as ``(time - edge)*(miss > 50u)*...``, and ngspice's control language took ``>`` for an output redirection: the line wrote a stray file named ``50u)*(time`` in the run folder and the settling time read 1.6 to 1.7 us at tt on the extraction, where the waveforms settle in 0.25 to 1.2 us. The comparisons are now written ``gt``, ``ge`` and ``le``, and the settling times agree with the waveforms (1096 ns for a swap at mid-supply whose tail reads 66 uV at 1.0 us and 21 uV at 1.4 us).

TopVia1s outside Metal5 in the assembly
---------------------------------------

In the assembled layout (commit adf97ed) the CASN and CASP lines ended on their 0.4 um Metal5 route under a 0.42 um TopVia1, so each via stood 10 nm out of Metal5 on both sides and broke TV1.c (Metal5 enclosure of at least 0.1 um). The via-stack helper in ``layout/drawing.py`` draws only the metals above its lower layer, and left the Metal5 under these two vias to the route. The kit deck measures TV1.c with ``enclosed``, which does not flag a via edge that lies outside the metal, so signoff's DRC passed both. Each line now ends in a 0.62 um Metal5 pad. A KLayout script that subtracts each via level's two metals from its vias, run outside the repository on the GDS that ``make`` draws, found these two vias on adf97ed and none from Via1 to TopVia2 on the rebuilt assembly or on any of the six blocks.
