BAUXITE-SPAN datasheet
======================

BAUXITE-SPAN is a rail-to-rail input and output unity-gain sense buffer for the on-die analog test and telemetry bus. It carries any node from VSS to VDD into the SAR converter of the power-management block, and it is built to drive the converter's sampling capacitance and the bus, 10 pF in parallel with 100 kOhm to mid-supply. It is built in IHP SG13G2 on sg13_lv devices only. There is no trim, so the offset figures below are untrimmed.

The input stage is a constant-gm stage. Complementary nMOS and pMOS pairs run in weak inversion, and a current switch with a one-to-one mirror hands a fixed tail current from the pMOS pair to the nMOS pair as the common mode rises, so the summed gm stays within a few percent over the rails in low mode. A folded cascode summing stage, a class-AB common-source output and Miller capacitors on the cascode sources complete a two-stage amplifier, connected as a follower by the user (OUT to INN). A static pin selects a low-power mode for slow telemetry or a fast mode for sampling, and the mode sequencer moves between them in a safe order and tells the converter when the output is valid.

Block diagram
-------------

::

      IREF (1 uA)                                  TAIL_FAST, COMP_FAST
           |                                               ^
     +-----v-------------------------------------+  +------+--------+     FAST (pin)
     | bias: mode-switched masters, cascode and  |<-| mode          |<-+  clk, rst_n
     | class-AB bias, switch voltage VSW         |  | complements   |  |      |
     +----+-----------------+---------------+----+  +---------------+  |  +---v------------+
          | VTAIL, VSW      | VBN VCP VCN   | VABP VABN                +--| sequencer      |--> READY
          v                 v               v                             | (digital)      |
     +----------+       +----------+     +----------+                     +----------------+
     | input    | CASP  | summing  | GP  | output   |
     | n pair   | NDM   | pMOS top | GN  | class-AB |
     | p pair   |------>| mirror,  |---->| control, |--+-------> OUT
     | switch,  | CASN  | cascodes,|     | CS pair  |  |
     | mirror   | PDM   | nMOS sink|     | segments |  |
     +--^----^--+       +----^-----+     +----------+  |
        |    |               | CASP, CASN  +--------+  |
       INP  INN              +-------------| miller |<-+
                                           +--------+

The analog blocks are hand-written SPICE subcircuits in ``analog/``; every block is drawn in KLayout, and the locked and project rows below simulate the six extracted layouts (capacitance only), with the top level's estimated wire loads between the blocks until they are assembled. The sequencer is synthesisable SystemVerilog (``rtl/bauxite_sequencer.sv``).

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
     - within 2.8 mV of each rail with the 100 kOhm load at tt (swing record)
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
     - active-low reset; gives low mode with READY low, and its release starts a 2500-clock (50 us) count
   * - fast
     - input
     - the static mode pin, asynchronous, synchronised by two flops
   * - tail_fast, comp_fast
     - outputs
     - to TAIL_FAST and COMP_FAST
   * - ready
     - output
     - high when the output may be sampled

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

The sequencer always passes through the state with fast tails and low-mode capacitors, which is stable because it has the larger Miller capacitance with the larger current. Going to fast mode it raises TAIL_FAST, waits 35 clocks (700 ns), raises COMP_FAST and waits 25 clocks (500 ns) before READY. Going to low mode it lowers COMP_FAST, waits 25 clocks, lowers TAIL_FAST and waits 85 clocks (1.7 us) before READY. With the two-flop synchroniser, READY rises 64 clocks (1.28 us) after the pin goes high and 114 clocks (2.28 us) after it goes low. After reset READY waits at least 2500 clocks (50 us), also when the pin changes meanwhile. The counts are twice the worst settling time at the four locked corners in the settling record (``doc/records/mode_change_settling.txt``), and the transistor mode change deck holds the follower within 5 mV of its input from every rise of READY.

Figures
-------

Unless a row says otherwise, each figure comes from the sign-off run of commit e089054 (``signoff run signoff/bauxite_span.toml`` on every block's extraction, capacitance only, with the top level's estimated wire loads between the blocks). Minimum and maximum are taken over the four locked corners and, where the crossings run covers the bench, over the eight crossings of the ranges as well (``make crossings`` on commit 5368c3e, which has the same circuits; ``doc/crossings.rst``). The offset in both modes is over the same 40 seeds at tt. Typical is tt. The margin is the distance from the worst value to the specification's limit.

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
     - 4.89
     - 4.90
     - 15.70 (ff, 1.08 V, 105 C)
     - at most 20
     - 4.30 (9.42 at the locked corners, ff_hot)
   * - Offset sigma at mid-supply, 40 seeds (mV)
     - fast
     -
     - 0.678
     -
     - at most 1.5 (stretch 0.8)
     - 0.822 (stretch met by 0.122)
   * - Offset sigma at mid-supply, 40 seeds (mV), project row
     - low
     -
     - 1.096
     -
     - at most 1.5
     - 0.404
   * - Offset shift, 0.1 V to VDD - 0.1 V, worst of 40 seeds (mV)
     - fast
     -
     -
     - 1.68
     - at most 4
     - 2.32
   * - Offset shift, same, project row (mV)
     - low
     -
     -
     - 1.52
     - at most 4
     - 2.48
   * - Open-loop DC gain at VDD/2 (dB)
     - low
     - 70.57 (ff, 1.08 V, 105 C)
     - 79.66
     - 81.71
     - at least 70
     - 0.57
   * - Open-loop DC gain at VDD/2 (dB)
     - fast
     - 70.17 (ff, 1.08 V, 105 C)
     - 79.32
     - 82.03
     - at least 70
     - 0.17 (1.51 at the locked corners, ff_hot)
   * - Unity-gain bandwidth, worst of 0.1 V, VDD/2, VDD - 0.1 V (MHz)
     - low
     - 1.32 (ss_hot)
     - 1.87
     - 2.42
     - at least 1
     - 0.32
   * - Unity-gain bandwidth, same (MHz)
     - fast
     - 8.76 (ss_hot)
     - 12.67
     - 16.09
     - at least 8
     - 0.76
   * - Phase margin, worst of the three common modes (deg)
     - low
     - 72.8
     - 76.3
     - 78.8
     - at least 55
     - 17.8
   * - Phase margin, same (deg)
     - fast
     - 59.9 (ff, 1.32 V, 0 C)
     - 64.2
     - 68.9
     - at least 55
     - 4.9 (7.0 at the locked corners, ff_hot)
   * - Gain margin, same (dB)
     - low
     - 13.09
     - 14.07
     - 15.11
     - at least 10
     - 3.09
   * - Gain margin, same (dB)
     - fast
     - 10.88 (ss_cold)
     - 12.44
     - 13.19
     - at least 10
     - 0.88
   * - Quiescent supply current, output at VDD/2 (uA)
     - low
     - 24.3 (fs, 1.08 V, 0 C)
     - 26.9
     - 34.2 (ff_hot)
     - at most 40, at tt
     - 13.1 at tt
   * - Quiescent supply current, same (uA)
     - fast
     - 222.5 (ss_cold)
     - 277.2
     - 329.9 (ff_hot)
     - at most 300, at tt
     - 22.8 at tt
   * - Follower tracking error on plateaus at 50 mV, VDD/2, VDD - 50 mV (mV)
     - low
     - 0.33
     - 0.73
     - 2.26 (ff_hot)
     - at most 5
     - 2.74
   * - Follower tracking error, same (mV)
     - fast
     - 0.14
     - 0.47
     - 1.60 (ff_hot)
     - at most 5
     - 3.40
   * - Overshoot on 20 mV steps (%)
     - low
     - 0.14
     - 0.19
     - 0.36
     - at most 25
     - 24.6
   * - Overshoot on 20 mV steps (%)
     - fast
     - 1.82
     - 3.97
     - 7.51 (ff, 1.32 V, 0 C)
     - at most 25
     - 17.5
   * - Power-up time to within 5 mV (us)
     - both
     - 0
     - 0
     - 1.07 (ss_hot and ff_hot, low mode)
     - at most 50
     - 48.9
   * - Model GBW against the transistors (%)
     - low
     - 1.64
     - 3.07
     - 4.80 (ff_hot)
     - at most 15
     - 10.2
   * - Model GBW against the transistors (%)
     - fast
     - 3.47
     - 4.99
     - 9.54 (ff_hot)
     - at most 15
     - 5.5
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
     - 0.126
     -
     - at least 0
     - 0.126 (hold, fast corner)
   * - Sequencer routing and antenna violations
     -
     -
     - 0
     -
     - 0
     - met

The supply current rows hold at typical only; the other corners and the crossings are shown for information. The minimum and maximum of the supply current come from the supply record (``doc/records/supply.txt``, with the core extracted and the other blocks' schematics) and the crossings run. With every block extracted the fast-mode figure at ff_hot is again 329.9 uA (``signoff sim`` of the supply bench at ff_hot on commit e089054).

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
   * - Follower error from READY onwards, both directions, three input levels (mV)
     - sequencer
     - 0.33
     - 0.74
     - 2.19 (ff_hot)
     - at most 5
     - 2.81
   * - pMOS tail V_SD above 4 UT at VDD/2 (mV)
     - fast
     - 39.0 (ss_cold)
     - 134.5
     - 249.5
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
     - -8.2 (ff, 1.08 V, 105 C)
     - 145.0
     - 198.2
     - at least 0
     - missed at the crossing, out of reach
   * - nMOS pair V_DS above 4 UT at VCM = VDD (mV)
     - low
     - -75.3 (ff, 1.08 V, 105 C)
     - 52.6
     - 110.8
     - at least 0
     - missed at ss_hot, ff_hot and the hot 1.08 V crossings, out of reach

The pair rows (pair_rail_n, pair_rail_n_ff_low and pair_rail_p_ff_low) are out of reach in this architecture, after three recorded attempts each (``doc/records/attempts/``, from the design failure notes), and stay on the project's pending list printed as unmet with their best figures. At VCM = VDD the nMOS pair's drain-source voltage is its V_GS less the top mirror's V_SD, and at ff, with the long-channel nMOS threshold near 0.1 V, a weak-inversion V_GS cannot also cover 4 UT. The nMOS pair is short of 4 UT by 24.7 mV at ss_hot, 59.3 mV at ff_hot and 75.3 mV at ff, 1.08 V, 105 C in low mode (12.8 mV there in fast mode, and 37.1 and 67.4 mV at sf and fs, 1.08 V, 105 C in low mode); the pMOS pair is 8.2 mV short at VCM = 0 at ff, 1.08 V, 105 C and 6.7 mV at sf, 1.08 V, 105 C in low mode. Near the rail the conducting pair then has some drain conductance, and gm variation, which these rows protect, meets its row at every corner and crossing (at most 15.7 %).

Figures for integration
-----------------------

These come from benches of their own, recorded by ``make records`` at the four locked corners (``doc/records/BENCH.txt``, on commit 5224f23, the gm record on c5ca66d; before the other blocks were drawn); the mode change times are the sequencer's counts; the specification sets no limit on them. In those records the input core is extracted and the other blocks are schematic, and they were not run again with every block extracted. The rows above moved by at most 1.3 dB of gain margin and 0.1 MHz of bandwidth between the two, which is the size of change to expect in these figures.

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
     - 291.7
     - 297.8
     - 334.7 (ss_hot)
     - noise
   * - Input-referred noise at 1 kHz (nV/rtHz), estimate
     - fast
     - 184.6
     - 187.6
     - 222.3 (ss_hot)
     - noise
   * - Input-referred noise at 10 kHz (nV/rtHz), estimate
     - low
     - 104.5
     - 107.6
     - 124.8 (ss_hot)
     - noise
   * - Input-referred noise at 10 kHz (nV/rtHz), estimate
     - fast
     - 60.3
     - 61.4
     - 73.3 (ss_hot)
     - noise
   * - Input noise, 10 Hz to 1 MHz (uV rms), estimate
     - low
     - 62.7
     - 65.5
     - 82.4 (ss_hot)
     - noise
   * - Input noise, 10 Hz to 1 MHz (uV rms), estimate
     - fast
     - 25.5
     - 26.2
     - 32.3 (ss_hot)
     - noise
   * - CMRR at 1 Hz (dB)
     - low
     - 55.2 (ff_hot)
     - 64.1
     - 73.3
     - rejection
   * - CMRR at 1 Hz (dB)
     - fast
     - 49.5 (ff_hot)
     - 67.9
     - 67.9
     - rejection
   * - CMRR at 10 kHz (dB)
     - low
     - 55.1 (ff_hot)
     - 63.1
     - 68.2
     - rejection
   * - CMRR at 10 kHz (dB)
     - fast
     - 49.5 (ff_hot)
     - 67.8
     - 67.8
     - rejection
   * - PSRR from VDD at 1 Hz (dB)
     - low
     - 57.9 (ss_hot)
     - 64.7
     - 91.5 (ff_hot, a null)
     - rejection
   * - PSRR from VDD at 1 Hz (dB)
     - fast
     - 53.3 (ss_hot)
     - 57.6
     - 72.9
     - rejection
   * - PSRR from VDD at 10 kHz (dB)
     - low
     - 49.2 (ss_hot)
     - 52.6
     - 54.1
     - rejection
   * - PSRR from VDD at 10 kHz (dB)
     - fast
     - 53.2 (ss_hot)
     - 57.4
     - 69.4
     - rejection
   * - Output swing with the load, distance from VSS (mV)
     - low
     - 2.04
     - 2.04
     - 3.00 (ss_hot)
     - swing
   * - Output swing with the load, distance from VDD (mV)
     - low
     - 2.80
     - 2.80
     - 4.18 (ff_hot)
     - swing
   * - Output swing with the load, distance from VSS (mV)
     - fast
     - 0.24
     - 0.24
     - 0.58 (ff_hot)
     - swing
   * - Output swing with the load, distance from VDD (mV)
     - fast
     - 0.81
     - 1.22
     - 3.99 (ff_hot)
     - swing
   * - Slew rate, rising full-scale step (V/us)
     - low
     - 0.51 (ss_cold)
     - 0.61
     - 0.87
     - step
   * - Slew rate, falling full-scale step (V/us)
     - low
     - 0.76 (ss_cold)
     - 0.92
     - 1.41
     - step
   * - Slew rate, rising full-scale step (V/us)
     - fast
     - 3.75 (ss_cold)
     - 5.23
     - 6.17
     - step
   * - Slew rate, falling full-scale step (V/us)
     - fast
     - 10.6 (ss_cold)
     - 13.1
     - 16.8
     - step
   * - Settling to 1 mV after the rising step (us)
     - low
     - 1.44
     - 1.82
     - 1.92 (ss_cold)
     - step
   * - Settling to 1 mV after the falling step (us)
     - low
     - 0.93
     - 1.21
     - 1.30 (ss_hot)
     - step
   * - Settling to 1 mV after the rising step (us)
     - fast
     - 0.237
     - 0.246
     - 0.276 (ff_hot)
     - step
   * - Settling to 1 mV after the falling step (us)
     - fast
     - 0.116
     - 0.125
     - 0.148 (ff_hot)
     - step
   * - Idle supply current, output at VDD/2 (uA)
     - low
     - 24.4 (ss_cold)
     - 26.9
     - 34.2 (ff_hot)
     - supply
   * - Idle supply current, output at VDD/2 (uA)
     - fast
     - 222.5 (ss_cold)
     - 277.3
     - 329.9 (ff_hot)
     - supply
   * - Input-stage gm variation, VCM 0 V to VDD (%)
     - fast
     - 35.8
     - 35.8
     - 38.2 (ff_hot)
     - gm
   * - Mode change, pin to READY (us)
     - low to fast
     - 
     - 1.28
     - 
     - sequencer counts
   * - Mode change, pin to READY (us)
     - fast to low
     - 
     - 2.28
     - 
     - sequencer counts

Noise is an estimate from ngspice's .noise on the sparse solver, because ngspice has no periodic noise analysis; the 1 kOhm source resistor is made noiseless in the deck, so the figures are the buffer's own. The kit's rhigh and rppd resistors make exactly 4kTR of thermal noise in .noise (a scratch deck of each resistor alone at tt, 27 C, not kept). PSRR is from VDD, with the mode pin on the same supply in fast mode. The gm variation in fast mode is large because the pairs are in moderate inversion at the fast tail, where gm/I falls with current, and the nMOS pair's gm/I is lower than the pMOS pair's; no row limits it.

The blocks measure 78.40 x 132.23 um (input core), 72.20 x 129.83 um (summing stage), 39.65 x 66.37 um (output stage), 83.90 x 90.34 um (Miller capacitors), 114.44 x 229.63 um (bias) and 19.84 x 24.85 um (mode), 56,725 um2 in all before assembly, from the layout scripts' builds on commit e089054; DRC is clean and LVS matches on each (signoff run of each block's configuration).

Model
-----

``model/bauxite_span.va`` is a Verilog-A model for OpenVAF with the buffer's ports, in which TAIL_FAST and COMP_FAST act separately. Its parameters come from block runs at each corner (the model bench, ``model/fit.py``): Gm(VCM) and the tail from the input core, the Miller capacitance from the Miller block, each pair's path through the summing stage (a pole-zero doublet and a pole pair) and the first stage's transimpedance from the summing and output blocks with the load, swing from the output block and offset from the follower's sweep. The model's GBW agrees with the transistors within 4.8 % in low mode and 9.5 % in fast mode at the four locked corners (sign-off run above, every block extracted), and within 8.1 % with the pins split (ff_hot, same run). Its phase margin reads 3 to 8 degrees higher than the transistors', because it leaves out the input pairs' own phase lag (about 12 degrees at 15 MHz in fast mode, from an AC copy of the model bench's input fixture at tt with the core extracted, run once outside CI and not kept); use the transistors for stability.

On the model fitted at tt (``make model-records`` on commit 3dc8875, which has the same circuits and model): the follower's deviation from its best line from 0.1 V to VDD - 0.1 V is 30 uV in low mode and 100 uV in fast mode, and a full-scale sine (50 mV from each rail) shows THD of -86.8 dB at 1 kHz in low mode and -75.6 dB at 10 kHz in fast mode (``doc/records/model_linearity.txt``, ``doc/records/model_spectrum.txt``). The fast-mode distortion comes from the gm variation over the common mode. Inputs within 0.1 V of a rail lie outside the offset's fitted span and are extrapolated.

Plots
-----

From ``make plots`` on commit c5ca66d (core extracted, other blocks schematic, not redrawn since), at tt, drawn by ``tools/plot_datasheet.py``; the last are the drawn blocks (``make layout-plot``):

.. image:: gm_common_mode.png

.. image:: loop_bode.png

.. image:: follower_steps.png

.. image:: offset_histogram.png

.. image:: bauxite_input_layout.png

.. image:: bauxite_summing_layout.png

.. image:: bauxite_output_layout.png

.. image:: bauxite_miller_layout.png

.. image:: bauxite_bias_layout.png

.. image:: bauxite_mode_layout.png
