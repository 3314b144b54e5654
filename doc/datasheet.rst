BAUXITE-SPAN datasheet
======================

BAUXITE-SPAN is a rail-to-rail input and output unity-gain sense buffer for the on-die analog test and telemetry bus. It carries any node from VSS to VDD into the SAR converter of the power-management block, and it is built to drive the converter's sampling capacitance and the bus, 10 pF in parallel with 100 kOhm to mid-supply. It is built in IHP SG13G2 on sg13_lv devices only. There is no trim, so the offset figures below are untrimmed.

The input stage is a constant-gm stage. Complementary nMOS and pMOS pairs run in weak inversion, and a current switch with a one-to-one mirror hands a fixed tail current from the pMOS pair to the nMOS pair as the common mode rises, so the summed gm stays within a few percent over the rails in low mode. A folded cascode summing stage, a class-AB common-source output and Miller capacitors on the cascode sources complete a two-stage amplifier, connected as a follower by the user (OUT to INN). A static pin selects a low-power mode for slow telemetry or a fast mode for sampling, and the mode sequencer moves between them in a safe order and tells the converter when the output is valid. A second static pin, SWAP, selects one of two wirings of the pairs and the summing stage, and a converter that averages one conversion in each takes out most of the offset (section "Chopped mode").

Block diagram
-------------

::

      IREF (1 uA)                                  TAIL_FAST, COMP_FAST, SWAP
           |                                               ^
     +-----v-------------------------------------+  +------+--------+     FAST, SWAP_REQ (pins)
     | bias: mode-switched masters, cascode and  |<-| mode          |<-+  clk, rst_n
     | class-AB bias, switch voltage VSW, copies |  | complements,  |  |      |
     | of the fold switches                      |  | swap lines    |  |  +---v------------+
     +----+-----------------+---------------+----+  +------+--------+  +--| sequencer      |--> READY, settled_fast,
          | VTAIL, VSW      | VBN VCP VCN   | VABP VABN    |              | (digital)      |    settled_swap
          |                 |               |              |              +----------------+
          |   +-------------|---+-----------|--------------+ PH0 PH0B PH1 PH1B
          v   v             v   v           v
     +----------+       +----------+     +----------+
     | input    | NDP   | summing  | GP  | output   |
     | swap,    | NDM   | fold     | GN  | class-AB |
     | n pair,  |------>| swap,    |---->| control, |--+-------> OUT
     | p pair,  | PDP   | pMOS top |     | CS pair  |  |
     | switch,  | PDM   | mirror,  |     | segments |  |
     | mirror   |       | cascodes,|     |          |  |
     |          |       | nMOS sink|     |          |  |
     +--^----^--+       +----^-----+     +----------+  |
        |    |               | CASP, CASN  +--------+  |
       INP  INN              +-------------| miller |<-+
                                           +--------+

The analog blocks are hand-written SPICE subcircuits in ``analog/``. Every block is drawn in KLayout and the six are assembled into one layout, and every figure below that comes from a transistor bench of the whole buffer simulates the assembled buffer's extraction (capacitance only), the wires between the blocks included. The sequencer is synthesisable SystemVerilog (``rtl/bauxite_sequencer.sv``).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 40 36

   * - Pin
     - Direction
     - Levels
     - Limits
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - at most 1.32 V, the top of the range over which the design was simulated; no stress case above it was run
   * - VSS
     - supply
     - 0 V
     -
   * - INP
     - analog input
     - VSS to VDD, driven through the bus (benches use 1 kOhm)
     - VSS to VDD; the buffer has no input protection of its own
   * - INN
     - analog input
     - tied to OUT for the follower
     - VSS to VDD
   * - OUT
     - analog output
     - within 2.8 mV of each rail with the 100 kOhm load at tt (swing record, assembled buffer extracted)
     - load 10 pF and 100 kOhm to mid-supply, as specified; other loads are not characterised
   * - IREF
     - current input
     - 1 uA into a diode-connected nMOS, about 0.5 V
     - the tail and every bias current scale with it
   * - TAIL_FAST
     - digital input
     - VDD for fast tails, VSS for low-mode tails; from the sequencer
     - VSS to VDD
   * - COMP_FAST
     - digital input
     - VDD for the fast-mode Miller capacitance, VSS for the low-mode one; from the sequencer
     - VSS to VDD; never high while TAIL_FAST is low
   * - SWAP
     - digital input
     - VSS for phase 0, the wiring specified, and VDD for phase 1, the swapped wiring; from the sequencer
     - VSS to VDD; moves only while READY is low

The sequencer's ports:

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the converter's clock, 20 ns
   * - rst_n
     - input
     - active-low reset; gives low mode and phase 0 with READY low, and its release starts a 2500-clock (50 us) count
   * - fast
     - input
     - the static mode pin, asynchronous, synchronised by two flops
   * - swap_req
     - input
     - the phase request, asynchronous, synchronised by two flops like fast
   * - tail_fast, comp_fast
     - outputs
     - to TAIL_FAST and COMP_FAST
   * - swap
     - output
     - to SWAP
   * - ready
     - output
     - high when the output may be sampled, provided settled_fast equals the requested FAST and settled_swap the requested SWAP_REQ
   * - settled_fast
     - output
     - the mode in force: 1 once TAIL_FAST and COMP_FAST are both high, 0 once both are low, unchanged while they differ; 0 in reset
   * - settled_swap
     - output
     - the phase in force, which moves with SWAP; 0 in reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Junction temperature
     - 0 to 105 C
   * - Reference
     - 1 uA into IREF
   * - Load
     - 10 pF in parallel with 100 kOhm to VDD/2
   * - Process corners simulated
     - tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C), ss_hot (ss, 1.08 V, 105 C), ff_hot (ff, 1.32 V, 105 C), resistors and capacitors at wcs on ss and bcs on ff; the crossings of the ranges outside CI

Mode change
-----------

The sequencer always passes through the state with fast tails and low-mode capacitors, which is stable because it has the larger Miller capacitance with the larger current. Going to fast mode it raises TAIL_FAST, waits 40 clocks (800 ns), raises COMP_FAST and waits 25 clocks (500 ns) before READY. Going to low mode it lowers COMP_FAST, waits 25 clocks, lowers TAIL_FAST and waits 65 clocks (1.3 us) before READY. With the two-flop synchroniser, READY rises 69 clocks (1.38 us) after the pin goes high and 94 clocks (1.88 us) after it goes low. After reset READY waits at least 2500 clocks (50 us), also when the pin changes meanwhile.

Because FAST passes through two synchronising flops, READY stays high for up to two clocks after FAST changes, before the sequencer has seen the request. The output may therefore be sampled only when READY is high and settled_fast equals the level last applied to FAST. settled_fast is a flop that changes with the second control edge of a mode change (with COMP_FAST going to fast mode, with TAIL_FAST going to low mode), keeps the old mode through the split state, and is 0 in reset. The self-checking testbench samples both on each of the first three clocks after every change of FAST and found READY still high with the old mode 163 times going to fast mode and 198 times going to low mode, each refused by the rule (sequencer bench of the sign-off run of commit 7e050e1).

Each count is twice the worst settling time at the four locked corners, rounded up to 5 clocks, from the settling record of the assembled buffer's extraction (``doc/records/mode_change_settling.txt``, the mode change deck at each locked corner with every count at 100 clocks, runs of commit 952f01d, recorded in commit f26c046, before the swap networks). Its worst settling to within 5 mV is 352 ns after TAIL_FAST rises and 649 ns after it falls, both at ss_hot, so the lead is 40 clocks and the low-mode wait 65 clocks. The record before the summing stage's level shift (855 ns after TAIL_FAST falls, at ff_hot) had set that wait at 90 clocks. After the edges of COMP_FAST the output stays within 3.75 mV of its input. While READY is low the output leaves its input by up to 129.46 mV after TAIL_FAST rises (tt, input at 0.1 V) and 24.48 mV after it falls (ff_hot, input at 0.1 V).

The counts were kept for the circuits with the swap networks. In the sign-off run of commit 7e050e1 the mode change deck, with the counts of 40 and 65 clocks, reads its worst settling to within 5 mV 350.9 ns after TAIL_FAST rises and 647.2 ns after it falls, both at ss_hot, each under half of its count (800 ns and 1.3 us). There the output leaves its input by up to 129.68 mV after TAIL_FAST rises (tt) and 25.32 mV after it falls (ff_hot), both with the input at 0.1 V, and by at most 3.60 mV after the edges of COMP_FAST. From every rise of READY the follower stays within 0.758 mV of its input (ff_hot). READY rose 69.4 clocks after the pin's rising edge and 94.4 clocks after its falling edge, since the pin changes between two clock edges.

Chopped mode
------------

The offset of the input pairs, the top mirror and the fold sinks can be taken out by the converter. SWAP selects one of two static wirings. In phase 0 (SWAP low) the buffer is the one specified. In phase 1 the input swap in the input core exchanges which of INP and INN drives each pair's gates, and the fold swap in the summing stage exchanges which fold node feeds the diode-side cascode and which the output-side one. The mismatch offset of the swapped parts then changes sign with the phase, while the signal path stays a follower, so the mean of one conversion in each phase does not contain it. Every locked row is met in phase 0, and every phase-1 copy of a locked row is met in phase 1.

The converter uses it as follows:

1. Set SWAP_REQ to the first phase and wait until READY is high with settled_swap equal to SWAP_REQ and settled_fast equal to FAST.
2. Convert.
3. Invert SWAP_REQ and wait for the same condition again.
4. Convert, and take the mean of the two results.

The sequencer synchronises SWAP_REQ with two flops, as it does FAST. READY falls with the synchronised request, SWAP and settled_swap move one clock later, and READY rises 126 clocks (2.52 us) after SWAP moves, which is 129 clocks (2.58 us) after the pin changes when no mode change runs. A swap and a mode change never overlap, and when both pins change in the same clock the mode change goes first. Reset gives phase 0. As with FAST, READY stays high for up to two clocks after SWAP_REQ changes, which is why the rule also asks for settled_swap. The testbench found READY still high with the old phase 162 times after SWAP_REQ rose and 170 times after it fell, each refused by the rule (sequencer bench of the sign-off run of commit 7e050e1, 0 failures). The swap count of 125 clocks is twice the worst settling time of the swap settling record below, rounded up to 5 clocks.

Offset in the two phases
~~~~~~~~~~~~~~~~~~~~~~~~

The offset bench sweeps the follower in both phases in one run and prints each phase's offset at mid-supply and their mean, the residual that the converter's average leaves. The figures below come from its 40 seeds at tt in the sign-off run of commit 7e050e1, on the assembled buffer's extraction.

.. list-table:: Offset at mid-supply over 40 seeds at tt (mV)
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - Low mode
     - Fast mode
     - Limit
   * - Offset sigma, phase 0
     - 1.007
     - 0.651
     - at most 1.5 (section "Figures")
   * - Offset mean, phase 0
     - -0.335
     - -0.218
     -
   * - Offset sigma, phase 1
     - 1.024
     - 0.667
     -
   * - Offset mean, phase 1
     - 0.267
     - 0.192
     -
   * - Correlation of the two phases' offsets
     - -0.9986
     - -0.9963
     -
   * - Largest step of the offset from phase 0 to phase 1, in magnitude
     - 3.908
     - 2.678
     -
   * - Residual sigma (offset_residual_sigma)
     - 0.028
     - 0.029
     - at most 0.1
   * - Residual, largest magnitude of the 40 seeds (offset_residual_worst)
     - 0.093
     - 0.095 (seed 4)
     - at most 0.25
   * - Residual shift over a common mode of 0.1 V to VDD - 0.1 V, worst of the 40 seeds (offset_residual_shift)
     - 0.287 (seed 4)
     - 0.228
     - at most 0.4

The average brings the sigma down by a factor of about 36 in low mode and 22 in fast mode. The residual's mean over the seeds is -0.034 mV in low mode and -0.013 mV in fast mode, close to the offset without mismatch at tt.

Without mismatch both phases read the same offset, within 3 nV at every corner, so the residual is the systematic offset. It is the figure of the rows offset_systematic (phase 0) and offset_residual_systematic (the mean). The table gives it with the residual's shift over the common mode, from the same run:

.. list-table:: Without mismatch, at every locked corner (mV)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Offset at mid-supply, low mode
     - Offset at mid-supply, fast mode
     - Residual shift, low mode
     - Residual shift, fast mode
   * - tt
     - -0.041
     - -0.018
     - 0.169
     - 0.095
   * - ss_cold
     - -0.032
     - -0.007
     - 0.117
     - 0.056
   * - ss_hot
     - -0.084
     - -0.006
     - 0.265
     - 0.176
   * - ff_hot
     - -0.323
     - -0.063
     - 0.361
     - 0.795

ff_hot in low mode misses the rows of 0.1 mV either way, for the cause given under "Figures".

What the average does not cancel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Only the swapped parts change sign. The mismatch of the cascodes, the floating current source, the output stage and the bias keeps its sign in both phases and stays in the mean. We take it to be most of the residual sigma of 0.028 and 0.029 mV, though no run split that sigma by part. The systematic offset is the same in both phases and stays whole, -0.323 mV at ff_hot in low mode, which is out of reach as offset_systematic is.

The follower's gain error into the 100 kOhm load does not change sign either. It moves OUT - IN with the common mode, so the residual has a shift of its own. The row for it is held at tt over the 40 seeds (0.287 mV at most). Without mismatch the residual moves by 0.795 mV over the common mode at ff_hot in fast mode, where the DC gain is lowest, and by 0.361 mV at ff_hot in low mode. A converter that needs the residual flat over the whole range at the hot fast corner must correct it.

Each swap kicks both OUT and INP. The swap settling record (``doc/records/swap_settling.txt``, the swap deck at seeds 1 to 20 at tt in both modes with mismatch, on the assembled buffer's extraction, committed in 594241c) reads:

.. list-table:: Swap settling record, worst of the seeds, levels and directions
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - Low mode
     - Fast mode
     - Limit
   * - Step of OUT from phase to phase (mV)
     - 5.121
     - 4.791
     -
   * - Settling into 0.05 mV of the new value, from the SWAP edge (ns)
     - 1229
     - 960
     -
   * - OUT beyond the span of its two settled values (mV)
     - 15.91
     - 15.66
     -
   * - INP away from its settled value, behind 1 kOhm (mV)
     - 68.56
     - 67.49
     -
   * - Sign-off row swap_settling: OUT from READY on against its settled value, sign-off run of commit 7e050e1 (mV)
     - 0.0021 at most, both modes
     -
     - at most 0.05

The worst settling is at mid-supply in low mode, where a tail with a time constant near 380 ns follows the kick, and it sets the count of 125 clocks (2.5 us). A rerun of seeds 1 and 2 with tolerances and time step ten times tighter agrees within 1.6 uV. The kicks have settled well before READY rises. Note that the kick at INP reaches the sensed node and anything else on the bus, and it was only simulated behind 1 kOhm.

Cost of the swap networks
~~~~~~~~~~~~~~~~~~~~~~~~~

The swap networks cost loop margin and DC gain, measured against the sign-off run of commit 05b92a2 on the same benches without them. At ss_cold in fast mode the gain margin fell from 11.43 dB to 10.30 dB in phase 0 and 10.29 dB in phase 1, and the phase margin from 60.9 deg to 57.8 deg. The DC gain at ff, 1.08 V, 105 C fell from 70.18 to 70.02 dB in fast mode and from 70.59 to 70.22 dB in low mode. The plan's budget for both networks was 0.5 dB of gain margin and 2 deg of phase margin, and it is not met. The design review, section "Chopped mode", gives the fixes that were tried and their runs.

The sign-off run of commit 7e050e1 repeats the loop, supply current and tracking rows in phase 1, and every one is met. They read as follows, beside the same rows in phase 0:

.. list-table:: Worst of the four locked corners in each phase
   :header-rows: 1
   :widths: 40 16 16 12 16

   * - Row
     - Phase 0
     - Phase 1
     - Limit
     - Where
   * - DC gain at VDD/2, both modes (dB)
     - 71.38
     - 71.38
     - at least 70
     - ff_hot, fast mode
   * - DC gain at ff, 1.08 V, 105 C (dB)
     - 70.02
     - 70.02
     - at least 70
     - fast mode
   * - Unity-gain bandwidth, low mode (MHz)
     - 1.328
     - 1.328
     - at least 1
     - ss_hot
   * - Unity-gain bandwidth, fast mode (MHz)
     - 8.671
     - 8.671
     - at least 8
     - ss_hot
   * - Phase margin, both modes (deg)
     - 57.82
     - 57.84
     - at least 55
     - ss_cold, fast mode
   * - Gain margin, both modes (dB)
     - 10.30
     - 10.29
     - at least 10
     - ss_cold, fast mode
   * - Quiescent supply current, low mode (uA)
     - 26.91
     - 26.91
     - at most 40
     - tt
   * - Quiescent supply current, fast mode (uA)
     - 277.25
     - 277.25
     - at most 300
     - tt
   * - Follower tracking error, both modes (mV)
     - 0.650
     - 0.650
     - at most 5
     - ff_hot, low mode

Input capacitance
~~~~~~~~~~~~~~~~~

The input capacitance is what the sensed node sees through the bus. The bench drives the follower's INP through 1 kOhm, sweeps the common mode from 0 V to VDD and takes C_in = Im(Y)/(2 pi 10 kHz). The records ``doc/records/input_cap.txt`` (phase 0) and ``doc/records/input_cap_swap.txt`` (phase 1) come from ``make records`` on commit 9bf80d6 in a clean clone, committed as 1cae763, at the four locked corners on the assembled buffer's extraction. Typical is tt, and minimum and maximum are taken over the four corners.

.. list-table:: Input capacitance (fF)
   :header-rows: 1
   :widths: 40 10 8 14 10 18

   * - Figure
     - Mode
     - Phase
     - Min
     - Typ
     - Max
   * - At VCM = 0.1 V, VDD/2 and VDD - 0.1 V
     - low
     - 0
     - 1095 (tt, 0.1 V)
     - 1188 (VDD/2)
     - 1406 (ff_hot, VDD - 0.1 V)
   * - Same
     - low
     - 1
     - 1096 (tt, 0.1 V)
     - 1188 (VDD/2)
     - 1407 (ff_hot, VDD - 0.1 V)
   * - Same
     - fast
     - 0
     - 1101 (tt and ss_cold, 0.1 V)
     - 1369 (VDD/2)
     - 1384 (ff_hot, VDD/2)
   * - Same
     - fast
     - 1
     - 1102 (ss_cold, 0.1 V)
     - 1369 (VDD/2)
     - 1385 (ff_hot, VDD/2)
   * - At the rail ends, the larger of VCM = 0 V and VDD
     - low
     - 0
     - 1980 (ss_hot)
     - 2043
     - 4165 (ff_hot)
   * - Same
     - low
     - 1
     - 1983 (ss_hot)
     - 2047
     - 4168 (ff_hot)
   * - Same
     - fast
     - 0
     -
     - 1443
     - 2327 (ff_hot)
   * - Same
     - fast
     - 1
     -
     - 1444
     - 2328 (ff_hot)

At tt the three common modes read 1095, 1188 and 1206 fF in low mode and 1101, 1369 and 1217 fF in fast mode in phase 0, and the least value of the whole sweep is 1084 fF (low) and 1094 fF (fast). Phase 1 reads 0.6 to 1.2 fF above phase 0 at the three common modes and up to 4.2 fF above it at the rail ends. In fast mode the three points do not bound the sweep, which peaks a little above VDD/2 at ff_hot (1396 fF near 0.68 V in phase 0, read from the sweep file of that record run).

The input capacitance rose with the swap networks. Against the record of the buffer without the swap networks (runs of commit 05b92a2, committed as 952f01d), the three common modes rose by 0.33 to 0.39 pF at every corner and in both modes, and by 0.51 pF at VDD - 0.1 V at ff_hot in low mode. That is past the plan's budget of 0.3 pF everywhere.

At the very rail ends C_in jumps to 1.44 to 4.17 pF over the corners and both phases. There the output reaches its swing limit and the loop no longer bootstraps the pairs' gate-source capacitance, which is our reading of the curve and was not checked with a probe. At VCM = VDD at ff_hot in low mode the sweep reads 4.2 pF, since the follower cannot follow its input up to the rail there. A bus that rests at a rail must allow for these values.

Figures
-------

Unless a row says otherwise, each figure comes from the sign-off run of commit 7e050e1 (``signoff run signoff/bauxite_span.toml`` in a checkout with a clean tree on this machine, 8 cores), in which every bench that instantiates the top simulates the assembled buffer's extraction (capacitance only), the wires between the blocks included, with SWAP low. In that run a fixture of the model bench failed at ss_cold, so the model rows come from ``signoff sim signoff/bauxite_span.toml model`` at the four locked corners on commit c3a5e28, which fixed that fixture. The circuits and every other bench are the same in both commits. Minimum and maximum are taken over the four locked corners and, where a row names it, the project rows of the same run at ff, 1.08 V, 105 C. The offset in both modes is over the same 40 seeds at tt. Typical is tt. The margin is the distance from the worst value to the specification's limit.

.. list-table:: Locked rows
   :header-rows: 1
   :widths: 30 8 10 10 10 12 20

   * - Figure
     - Mode
     - Min
     - Typ
     - Max
     - Limit
     - Margin
   * - Input-stage gm variation, VCM 0 V to VDD (%)
     - low
     - 4.90
     - 4.94
     - 15.95 (ff, 1.08 V, 105 C)
     - at most 20
     - 4.05 (9.27 at the locked corners, ff_hot)
   * - Offset sigma at mid-supply, 40 seeds (mV)
     - fast
     -
     - 0.651
     -
     - at most 1.5 (stretch 0.8)
     - 0.849 (stretch met by 0.149)
   * - Offset sigma at mid-supply, 40 seeds (mV), project row
     - low
     -
     - 1.007
     -
     - at most 1.5
     - 0.493
   * - Offset shift, 0.1 V to VDD - 0.1 V, worst of 40 seeds (mV)
     - fast
     -
     -
     - 2.26
     - at most 4
     - 1.74
   * - Offset shift, same, project row (mV)
     - low
     -
     -
     - 2.63
     - at most 4
     - 1.37
   * - Offset at mid-supply without mismatch (mV), project row
     - low
     - -0.323 (ff_hot)
     - -0.041
     - -0.032
     - -0.1 to 0.1
     - missed by 0.223 at ff_hot, out of reach
   * - Offset at mid-supply without mismatch (mV), project row
     - fast
     - -0.063 (ff_hot)
     - -0.018
     - -0.006
     - -0.1 to 0.1
     - 0.037
   * - Open-loop DC gain at VDD/2 (dB)
     - low
     - 70.22 (ff, 1.08 V, 105 C)
     - 79.66
     - 81.71
     - at least 70
     - 0.22 (2.15 at the locked corners, ff_hot)
   * - Open-loop DC gain at VDD/2 (dB)
     - fast
     - 70.02 (ff, 1.08 V, 105 C)
     - 79.27
     - 82.00
     - at least 70
     - 0.02 (1.38 at the locked corners, ff_hot)
   * - Unity-gain bandwidth, worst of 0.1 V, VDD/2, VDD - 0.1 V (MHz)
     - low
     - 1.33 (ss_hot)
     - 1.88
     - 2.08
     - at least 1
     - 0.33
   * - Unity-gain bandwidth, same (MHz)
     - fast
     - 8.67 (ss_hot)
     - 12.57
     - 12.57
     - at least 8
     - 0.67
   * - Phase margin, worst of the three common modes (deg)
     - low
     - 72.6 (ff_hot)
     - 75.6
     - 78.2
     - at least 55
     - 17.6
   * - Phase margin, same (deg)
     - fast
     - 57.8 (ss_cold)
     - 59.2
     - 65.0
     - at least 55
     - 2.8
   * - Gain margin, same (dB)
     - low
     - 13.04 (ff_hot)
     - 13.71
     - 14.51
     - at least 10
     - 3.04
   * - Gain margin, same (dB)
     - fast
     - 10.30 (ss_cold)
     - 11.19
     - 12.04
     - at least 10
     - 0.30
   * - Quiescent supply current, output at VDD/2 (uA)
     - low
     - 24.3 (ss_cold)
     - 26.9
     - 34.3 (ff_hot)
     - at most 40, at tt
     - 13.1 at tt
   * - Quiescent supply current, same (uA)
     - fast
     - 222.4 (ss_cold)
     - 277.3
     - 330.3 (ff_hot)
     - at most 300, at tt
     - 22.7 at tt
   * - Follower tracking error on plateaus at 50 mV, VDD/2, VDD - 50 mV (mV)
     - low
     - 0.10
     - 0.14
     - 0.65 (ff_hot)
     - at most 5
     - 4.35
   * - Follower tracking error, same (mV)
     - fast
     - 0.05
     - 0.11
     - 0.19 (ff_hot)
     - at most 5
     - 4.81
   * - Overshoot on 20 mV steps (%)
     - low
     - 0.09
     - 0.14
     - 0.33 (ff_hot)
     - at most 25
     - 24.7
   * - Overshoot on 20 mV steps (%)
     - fast
     - 3.88
     - 7.48
     - 8.93 (ff_hot)
     - at most 25
     - 16.1
   * - Power-up time to within 5 mV, VDD ramped from 0 in 10 us (us)
     - both
     - 0
     - 0
     - 0 (every locked corner)
     - at most 50
     - 50
   * - Model GBW against the transistors (%), model runs of commit c3a5e28
     - low
     - 1.85
     - 3.16
     - 4.87 (ff_hot)
     - at most 15
     - 10.1
   * - Model GBW against the transistors (%), same runs
     - fast
     - 3.68
     - 4.18
     - 11.51 (ff_hot)
     - at most 15
     - 3.5
   * - Sequencer bench failures, unknown outputs after reset
     -
     -
     - 0, 0
     -
     - 0, 0
     - met
   * - Sequencer worst setup and hold slack, slow and fast corners, 5 % derate (ns)
     -
     -
     - 0.1325
     -
     - at least 0
     - 0.1325 (hold, fast corner)
   * - Sequencer routing and antenna violations
     -
     -
     - 0
     -
     - 0
     - met

The supply current rows hold at typical only; the other corners are shown for information. The sign-off run measures the supply current at tt only, so its minimum and maximum come from the supply record (``doc/records/supply.txt``, ``make records`` on commit 9bf80d6 in a clean clone, committed as 1cae763, on the assembled buffer's extraction). In fast mode it reads 330.3 uA at ff_hot, above the 300 uA that the row sets at tt.

The offset without mismatch is the follower's OUT - IN at mid-supply with every device at its nominal value, the systematic part of the offset around which the 40 seeds spread. Most of it comes from the summing stage's diode-side branch, whose nodes do not sit exactly at their output-side twins. Both phases read the same value, and the table in section "Chopped mode" gives it at every locked corner. ff_hot in low mode misses the project row of 0.1 mV either way. There the top mirror's V_SG leaves the diode-side cascode only 3.4 U_T of V_SD, and each denser top mirror that was tried cost the gain margin or phase margin row, so the row is out of reach after three recorded attempts (``doc/records/attempts/offset_systematic_*.txt``) and stays on the project's pending list with its best figure. Before the summing stage's level shift the same point read -1.72 mV on the schematic, as Design failures, section "Systematic offset of the diode-side branch", records with the node voltages.

.. list-table:: Project rows
   :header-rows: 1
   :widths: 30 8 10 10 10 12 20

   * - Figure
     - Mode
     - Min
     - Typ
     - Max
     - Limit
     - Margin
   * - Follower error from READY onwards after a mode change, both directions, three input levels (mV)
     - sequencer
     - 0.183
     - 0.236
     - 0.758 (ff_hot)
     - at most 5
     - 4.243
   * - pMOS tail V_SD above 4 UT at VDD/2 (mV)
     - fast
     - 39.0 (ss_cold)
     - 134.4
     - 249.1
     - at least 25
     - 14.0
   * - nMOS mirror output V_DS above 4 UT at VDD/2 (mV)
     - fast
     - 83.8 (ss_cold)
     - 168.5
     - 261.3
     - at least 25
     - 58.8
   * - pMOS pair V_SD above 4 UT at VCM = 0 (mV)
     - low
     - -7.9 (ff, 1.08 V, 105 C)
     - 145.1
     - 198.3
     - at least 0
     - missed at ff, 1.08 V, 105 C, out of reach
   * - nMOS pair V_DS above 4 UT at VCM = VDD (mV)
     - low
     - -75.7 (ff, 1.08 V, 105 C)
     - 52.5
     - 110.9
     - at least 0
     - missed at ss_hot, ff_hot and ff, 1.08 V, 105 C, out of reach

The rows of the chopped mode are under "Chopped mode".

The pair rows (pair_rail_n, pair_rail_n_ff_low and pair_rail_p_ff_low) are out of reach in this architecture, after three recorded attempts each (``doc/records/attempts/``, from the design failure notes), and stay on the project's pending list printed as unmet with their best figures. At VCM = VDD the nMOS pair's drain-source voltage is its V_GS less the top mirror's V_SD, and at ff, with the long-channel nMOS threshold near 0.1 V, a weak-inversion V_GS cannot also cover 4 UT. The nMOS pair is short of 4 UT by 24.8 mV at ss_hot, 59.8 mV at ff_hot and 75.7 mV at ff, 1.08 V, 105 C in low mode, and by 12.9 mV there in fast mode. The pMOS pair is 7.9 mV short at VCM = 0 at ff, 1.08 V, 105 C in low mode. Near the rail the conducting pair then has some drain conductance, and gm variation, which these rows protect, meets its row at every locked corner and at ff, 1.08 V, 105 C (at most 15.9 %).

On the crossings of the ranges (``make crossings`` on commit 9bf80d6 in a clean clone, committed as 8797840, the assembled buffer extracted, ``doc/crossings.rst``), two locked rows fall short in fast mode, in both phases: the phase margin reads 53.76 deg at ff, 1.32 V, 0 C (55.8 deg before the swap networks, crossings run of f26c046) and the gain margin 9.90 dB at tt with the passives at bcs (11.18 dB before). The locked corners hold both rows, and the design review (section "Chopped mode") keeps this open with the networks' cost. Every other locked row that a crossing can judge is met: gm variation at most 15.95 %, DC gain at least 70.02 dB, ugb at least 1.52 and 9.70 MHz, tracking at most 0.69 mV, overshoot at most 12.9 % and start-up 0 us with VDD ramped from 0 in 10 us. The fast-mode supply current reads 312.3 uA at ff, 1.32 V, 0 C, shown for information. At the crossings the nMOS pair is also short of 4 UT by 37.4 and 67.6 mV at sf and fs, 1.08 V, 105 C in low mode and by 0.9 mV at fs, 1.08 V, 105 C in fast mode, and the pMOS pair by 6.5 mV at sf, 1.08 V, 105 C in low mode.

Figures for integration
-----------------------

These come from benches of their own, which ``make records`` ran at the four locked corners in both modes on the assembled buffer's extraction, with SWAP low (``doc/records/BENCH.txt``, ``make records`` on commit 9bf80d6 in a clean clone, committed as 1cae763). The input current during a mode change comes from the mode change deck in the sign-off run of commit 7e050e1, with the sequencer's counts of 40 and 65 clocks. The mode change times are the sequencer's counts. Typical is tt, and minimum and maximum are taken over the four locked corners. The specification sets no limit on these figures. The supply current is in the table of locked rows and the input capacitance under "Chopped mode", section "Input capacitance", in both phases.

.. list-table:: Figures for integration
   :header-rows: 1
   :widths: 40 10 14 12 16 8

   * - Figure
     - Mode
     - Min
     - Typ
     - Max
     - Record
   * - Input-referred noise at 1 kHz (nV/rtHz), estimate
     - low
     - 290.8
     - 296.6
     - 333.6 (ss_hot)
     - noise
   * - Input-referred noise at 1 kHz (nV/rtHz), estimate
     - fast
     - 184.1
     - 187.0
     - 221.8 (ss_hot)
     - noise
   * - Input-referred noise at 10 kHz (nV/rtHz), estimate
     - low
     - 104.3
     - 107.2
     - 124.4 (ss_hot)
     - noise
   * - Input-referred noise at 10 kHz (nV/rtHz), estimate
     - fast
     - 60.2
     - 61.3
     - 73.1 (ss_hot)
     - noise
   * - Input noise, 10 Hz to 1 MHz (uV rms), estimate
     - low
     - 62.5
     - 65.0
     - 81.6 (ss_hot)
     - noise
   * - Input noise, 10 Hz to 1 MHz (uV rms), estimate
     - fast
     - 25.7
     - 26.2
     - 32.3 (ss_hot)
     - noise
   * - CMRR at 1 Hz (dB)
     - low
     - 71.2 (tt)
     - 71.2
     - 109.0 (ff_hot)
     - rejection
   * - CMRR at 1 Hz (dB)
     - fast
     - 70.3 (ff_hot, ss_cold)
     - 85.7
     - 85.7
     - rejection
   * - CMRR at 10 kHz (dB)
     - low
     - 66.4 (ss_hot)
     - 67.5
     - 70.2
     - rejection
   * - CMRR at 10 kHz (dB)
     - fast
     - 70.1 (ff_hot)
     - 82.9
     - 82.9
     - rejection
   * - PSRR from VDD at 1 Hz (dB)
     - low
     - 78.0 (tt)
     - 78.0
     - 86.5
     - rejection
   * - PSRR from VDD at 1 Hz (dB)
     - fast
     - 70.8 (ss_cold)
     - 88.6
     - 88.6
     - rejection
   * - PSRR from VDD at 10 kHz (dB)
     - low
     - 49.8 (ss_hot)
     - 52.8
     - 54.0
     - rejection
   * - PSRR from VDD at 10 kHz (dB)
     - fast
     - 68.2 (ss_cold)
     - 71.8
     - 71.8
     - rejection
   * - Output swing with the load, distance from VSS (mV)
     - low
     - 2.06
     - 2.06
     - 3.05 (ss_hot)
     - swing
   * - Output swing with the load, distance from VDD (mV)
     - low
     - 2.77
     - 2.77
     - 3.86 (ss_hot)
     - swing
   * - Output swing with the load, distance from VSS (mV)
     - fast
     - 0.36
     - 0.60
     - 1.54 (ff_hot)
     - swing
   * - Output swing with the load, distance from VDD (mV)
     - fast
     - 0.76
     - 1.10
     - 3.48 (ff_hot)
     - swing
   * - Slew rate, rising full-scale step (V/us)
     - low
     - 0.50 (ss_hot)
     - 0.60
     - 0.81
     - step
   * - Slew rate, falling full-scale step (V/us)
     - low
     - 0.76 (ss_cold)
     - 0.92
     - 1.32
     - step
   * - Slew rate, rising full-scale step (V/us)
     - fast
     - 4.01 (ss_cold)
     - 5.39
     - 6.38
     - step
   * - Slew rate, falling full-scale step (V/us)
     - fast
     - 10.5 (ss_cold)
     - 13.0
     - 16.0
     - step
   * - Settling to 1 mV after the rising step (us)
     - low
     - 1.41
     - 1.81
     - 1.93 (ss_cold)
     - step
   * - Settling to 1 mV after the falling step (us)
     - low
     - 0.93
     - 1.23
     - 1.31 (ss_hot)
     - step
   * - Settling to 1 mV after the rising step (us)
     - fast
     - 0.217
     - 0.217
     - 0.255 (ss_cold)
     - step
   * - Settling to 1 mV after the falling step (us)
     - fast
     - 0.108
     - 0.108
     - 0.138 (ff_hot)
     - step
   * - Input-stage gm variation, VCM 0 V to VDD (%)
     - fast
     - 36.4
     - 36.4
     - 39.1 (ss_hot)
     - gm
   * - Peak input current during a mode change, worst of inputs at 0.1 V, VDD/2, VDD - 0.1 V (uA)
     - both changes
     - 4.85 (ff_hot)
     - 7.54
     - 8.15 (ss_cold, VDD/2)
     - sign-off run
   * - Mode change, pin to READY (us)
     - low to fast
     -
     - 1.38
     -
     - sequencer counts
   * - Mode change, pin to READY (us)
     - fast to low
     -
     - 1.88
     -
     - sequencer counts
   * - Swap, SWAP_REQ to READY with no mode change (us)
     - both
     -
     - 2.58
     -
     - sequencer counts

The slew and settling rows are for a step from 0.1 V to VDD - 0.1 V and back, with 5 ns edges through 1 kOhm. A step nearer a rail can settle more slowly.

Noise is an estimate from ngspice's .noise on the sparse solver, because ngspice has no periodic noise analysis; the 1 kOhm source resistor is made noiseless in the deck, so the figures are the buffer's own. The kit's rhigh and rppd resistors make exactly 4kTR of thermal noise in .noise (a scratch deck of each resistor alone at tt, 27 C, not kept). PSRR is from VDD, with the mode pin on the same supply in fast mode. The gm variation in fast mode is large because the pairs are in moderate inversion at the fast tail, where gm/I falls with current, and the nMOS pair's gm/I is lower than the pMOS pair's; no row limits it.

The input current during a mode change is the peak magnitude of the current into INP through the 1 kOhm source resistor, from the pin change to the end of the run, for followers at 0.1 V, VDD/2 and VDD - 0.1 V. It is a peak during the tail and capacitor switching, not a steady current. The worst corner is ss_cold, 8.15 uA with the input at VDD/2, and at tt the peak is 7.54 uA with the input at 0.1 V. Before the swap networks the same deck read at most 5.33 uA (ss_cold, ``signoff sim signoff/bauxite_span.toml mode_change`` at the four locked corners on commit d7762f4), and earlier runs without the assembly read 2.55 uA with the six blocks' own extractions and 0.82 uA with ``--schematic`` (tt, commit 451bd4d).

Layout
------

The assembled buffer is 294.20 x 242.43 um (71,323 um2) with its substrate ring, as ``layout/bauxite_span.py`` prints it when ``make`` draws it. Its pins are on Metal4 and TopMetal2:

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Pin
     - Metal
     - Side
   * - INP, INN, IREF, TAIL_FAST, COMP_FAST, SWAP
     - Metal4
     - left
   * - OUT
     - Metal4, 2 um wide
     - right
   * - VDD
     - TopMetal2
     - star pad at the Miller block's top edge
   * - VSS
     - TopMetal2
     - star pad at the bottom edge

``make`` writes the LEF abstract ``build/lef/bauxite_span.lef`` with ``layout/write_lef.py``, each of the nine pins on its own net's metal and an obstruction over all other metal, and the LEF passes signoff's lef check in the assembled buffer's own configuration (``signoff/bauxite_span_assembled.toml``). DRC is clean and LVS matches in that configuration and in each drawn block's own. The xschem symbol is ``analog/bauxite_span.sym``, with SWAP as its ninth pin, and ``make symbol`` checks its netlist call against the port order of the ``.subckt`` line. The layout plot is ``doc/bauxite_span_layout.png``, shown under Plots.

The six blocks alone take 57,097 um2, and the assembly is twice the plan's area budget of 0.035 mm2, a goal that stays on the project's pending list. The swap networks grew the input core from 10,367 to 11,340 um2 and the summing stage from 9,374 to 9,980 um2, 1,579 um2 together against the 2,000 um2 that the plan allowed them. The non-overlap stage grew the mode block from 493 to 1,288 um2, and the fold-switch copies the bias block from 26,279 to 26,645 um2.

Model
-----

``model/bauxite_span.va`` is a Verilog-A model for OpenVAF with the buffer's ports, in which TAIL_FAST and COMP_FAST act separately. Its parameters come from block runs at each corner (the model bench, ``model/fit.py``): Gm(VCM) and the tail from the input core, the Miller capacitance from the Miller block, each pair's path through the summing stage (a pole-zero doublet and a pole pair) and the first stage's transimpedance from the summing and output blocks with the load, swing from the output block and offset from the follower's sweep. The block fixtures simulate each block's own extraction, while the follower's sweep and the loop that the model is compared with simulate the assembled buffer's extraction. The model's GBW agrees with the transistors within 4.9 % in low mode and 11.5 % in fast mode at the four locked corners, the worst of both at ff_hot (``signoff sim signoff/bauxite_span.toml model`` at the four locked corners on commit c3a5e28). With the pins split it agreed within 8.1 % at ff_hot, and its phase margin read 3.0 to 7.4 degrees higher than the transistors', in the sign-off run of commit ae56cb7, before the summing stage's level shift; these two figures were not read from the later runs. The model reads a higher phase margin because it leaves out the input pairs' own phase lag. That lag is about 12 degrees at 15 MHz in fast mode, from an AC copy of the model bench's input fixture at tt with the core extracted, run once outside CI before the assembly and not kept, and it was not run again. Use the transistors for stability.

SWAP is the model's ninth port. The model splits the offset into a part that keeps its sign in both phases and a part that changes sign with SWAP, each blended from its pMOS-end to its nMOS-end value as the tail passes from one pair to the other. The bench fits the first as the mean of the follower's offsets in the two phases and the second as half their difference. Without mismatch the second is below 0.01 uV on the extraction (fit at tt on commit c3a5e28). Two parameters that are not fitted, vos_part_p and vos_part_n, add one part's own mismatch offset at the two ends, and all of it changes sign with SWAP, since the pairs, the top mirror and the fold sinks are all swapped. The model bench checks this against the transistors. With 0.5 mV in both parameters, the model's follower must step from phase 0 to phase 1 by the transistors' step less twice that offset, within 5 uV, and it does so within 0.10 to 0.33 uV over the four corners (0.10 at ss_cold, 0.33 at ff_hot, runs of commit c3a5e28).

The model also follows a broken Miller block. With the planted fault miller_half, which ties one 1.0 pF unit of each fixed half to OUT, the model bench at ss_hot reads a fast-mode Miller capacitance of 2.22 pF instead of 4.43 pF, the buffer's fast-mode unity-gain frequency, the lowest of the three common modes, rises from 8.67 to 15.18 MHz, and the model's GBW error in fast mode grows from 5.87 % to 11.15 % (``doc/records/fault_miller_half.txt``, ``make fault-record`` on commit 8797840, committed as ce7ec29). In the sign-off run of commit 7e050e1 the fault check caught it by the gain margin, 2.73 dB at ss_cold in fast mode.

On the model fitted at tt (``make model-records`` on commit 63ebd5c, committed as 8797840; the model bench fitted from block runs on the leaf extractions, its offset from the assembled buffer's follower, SWAP low), the follower's deviation from its best line from 0.1 V to VDD - 0.1 V is 20.6 uV in low mode and 16.2 uV in fast mode (``doc/records/model_linearity.txt``), and a full-scale sine (50 mV from each rail) shows THD of -89.8 dB at 1 kHz in low mode and -82.6 dB at 10 kHz in fast mode (``doc/records/model_spectrum.txt``). Inputs within 0.1 V of a rail lie outside the offset's fitted span and are extrapolated.

Plots
-----

The curves come from ``make plots`` on commit 1cae763 (committed as 63ebd5c), at tt on the assembled buffer's extraction with the swap networks, in phase 0, drawn by ``tools/plot_datasheet.py``. The layout plots are drawn by ``make layout-plot`` from each GDS, the assembled buffer first and then the six blocks, all with the swap networks.

.. image:: gm_common_mode.png

.. image:: loop_bode.png

.. image:: follower_steps.png

.. image:: offset_histogram.png

.. image:: bauxite_span_layout.png

.. image:: bauxite_input_layout.png

.. image:: bauxite_summing_layout.png

.. image:: bauxite_output_layout.png

.. image:: bauxite_miller_layout.png

.. image:: bauxite_bias_layout.png

.. image:: bauxite_mode_layout.png
