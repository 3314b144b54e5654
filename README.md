# BAUXITE-SPAN

BAUXITE-SPAN is a rail-to-rail input and output unity-gain sense buffer for a processor's on-die analog test and telemetry bus. It carries any node from ground to its own supply into the SAR converter of the power-management block, and drives 10 pF in parallel with 100 kOhm to mid-supply. It is built in IHP SG13G2 on sg13_lv devices only, for a 1.08 to 1.32 V supply and 0 to 105 C.

The input stage is a constant-gm stage. Complementary nMOS and pMOS pairs run in weak inversion, where gm follows the current, and a current switch with a one-to-one mirror hands a fixed tail current from the pMOS pair to the nMOS pair as the common mode rises. The summed gm then stays nearly flat across the rails, within 17% at every corner in the CI run below. A static pin selects a low-power mode for slow telemetry or a fast mode for sampling, and there is no trim.

## Block diagram

```
   IREF (1 uA)                                  TAIL_FAST, COMP_FAST
        |                                               |
  +-----v-------------------------------------+  +------v--------+
  | bias: mode-switched masters, cascode and  |<-| mode          |
  | class-AB bias, switch voltage VSW         |  | complements   |
  +----+-----------------+---------------+----+  +------+--------+
       | VTAIL, VSW      | VBN VCP VCN   | VABP         |
       |                 | VABP VABN     | VABN         |
       v                 v               v              |
  +----------+       +----------+     +----------+      |
  | input    | CASP  | summing  | GP  | output   |      |
  | n pair   | NDM   | pMOS top | GN  | class-AB |      |
  | p pair   |------>| mirror,  |---->| control, |--+---|-------> OUT
  | switch,  | CASN  | cascodes,|     | CS pair  |  |   |
  | mirror   | PDM   | nMOS sink|     | segments |  |   |
  +--^----^--+       +----^-----+     +----------+  |   |
     |    |               | CASP, CASN  +--------+  |   |
    INP  INN              +-------------| miller |<-+   |
                                        |        |<-----+
                                        +--------+  COMP_FAST, COMP_SLOW
```

Every block is one hand-written SPICE subcircuit in `analog/`, and the top only wires them together.

| Block | Function | Ports |
|---|---|---|
| bauxite_bias | 1 uA reference diode, mode-switched master currents, gates for the tail, the fold sinks and both cascodes, switch voltage VSW, class-AB diode stacks | VDD VSS IREF TAIL_FAST TAIL_SLOW VTAIL VSW VBN VCP VCN VABP VABN |
| bauxite_input | nMOS and pMOS pairs, tail source, current switch and 1:1 mirror | VDD VSS INP INN VTAIL VSW NDP NDM PDP PDM |
| bauxite_summing | folded cascode summing stage with its floating current source | VDD VSS NDP NDM PDP PDM VBN VCP VCN VABP VABN GP GN |
| bauxite_output | floating class-AB control and the common-source output pair with its fast-mode segments | VDD VSS GP GN VABP VABN OUT TAIL_FAST TAIL_SLOW |
| bauxite_miller | cap_cmim Miller capacitors from OUT to CASP and CASN, with a low-mode section | VDD VSS OUT CASP CASN COMP_FAST COMP_SLOW |
| bauxite_mode | complements of the two mode controls | VDD VSS TAIL_FAST COMP_FAST TAIL_SLOW COMP_SLOW |
| bauxite_span | top level | VDD VSS INP INN OUT IREF TAIL_FAST COMP_FAST |

TAIL_FAST and COMP_FAST are high (VDD) in fast mode. Until the mode sequencer exists, the benches drive both from one mode level.

## Design

The currents in this section are from a tt operating point of the schematic, run by hand while designing.

A pMOS tail (3.7 uA low, 36 uA fast at tt) feeds the pMOS pair and a current switch whose gate sits at 0.45 VDD from a rhigh divider. As the common mode rises the switch takes the tail and a 1:1 mirror hands it to the nMOS pair's sources. The pMOS pair has 240 um2 per device and the nMOS pair 120 um2 at twice the density, so that it keeps some drain voltage at the top rail. Both run in weak inversion, so their gm follows the current they get.

The nMOS pair's drains fold into a pMOS mirror at the top and the pMOS pair's drains into fixed nMOS sinks at the bottom (4.8 uA low, 42 uA fast). The output-side fold nodes are also the cascode sources where the Miller capacitors land, so the top level calls them CASP and CASN. The mirror is at the top because this low-voltage mirror needs its V_GS above its own V_DS and the cascode's, and at ff_hot the long-channel nMOS threshold is only about 0.1 V. A floating current source, a copy of the class-AB control, sits in the mirror's diode branch.

The output pair is class AB, with 10 uA of quiescent current in low mode and 134 uA in fast mode at tt. In low mode only a small part of each output transistor conducts, which keeps V_GS high enough at the hot corners for the two devices stacked above GP and below GN. Fast mode switches in the rest, at the transistors' gates, together with matching segments in the class-AB stacks.

Mode changes never put a switch in series with a current path. The bias masters, the cascode-bias self-cascodes, the output pair and the stacks switch segments at their gates, and the Miller capacitors switch a 0.25 pF section per side at the cascode end, with the free plate held at the rail beside it. The Miller capacitance is 4.5 pF in low mode and 4.0 pF in fast mode.

Compared with the plan, VBP stays inside the bias block, the summing stage takes VBN for its sinks, it has no CASP and CASN ports of its own (they are NDP and PDP), and the output block takes the two tail controls for its segments. The reasons are in the design failure notes.

## Using it

Two commands do everything on a fresh machine:

```
make main    # follower and loop benches at tt, both modes, with their figures
make test    # signoff run, whole, on every configuration in signoff/
```

`bash .ci/run` is what CI runs. It installs the Debian packages it needs (make, python3, coreutils), checks that the tools below are present, then runs `make` and `make test`. `make test` fails on a last line of SIGNOFF FAIL or SIGNOFF ERROR, prints `signoff/pending`, and keeps each configuration's log, `report.json`, spec table and bench times in `build/results/NAME/`.

## Tools

| Tool | Where | Note |
|---|---|---|
| signoff | machine image, on PATH | judges every row of the specification |
| ngspice 45 | `/usr/local/bin` | one thread a run |
| IHP SG13G2 PDK | `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`) | sg13_lv devices, the kit's resistors and cap_cmim |

signoff is a tool the project needs and does not come from Debian, so CI stops if it is missing. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, so CI passes, but no release is cut while a row stands there.

## Results at tt

Figures from the CI run of commit 6ea29e6 (the netlists as they stand), simulated on the schematic of every block with junction areas and estimated wire loads. The last column is the worst of the four locked corners (tt, ss_cold, ss_hot, ff_hot) in that run. Every locked row that has a bench is met at all four corners.

| Row | Specification | Low mode | Fast mode | Worst corner |
|---|---|---|---|---|
| gm_variation (low mode) | at most 20 % | 14.9 % | | 17.0 % at ss_cold |
| offset_sigma (fast mode, 40 seeds) | at most 1.5 mV | | 0.95 mV | tt only |
| offset_shift (fast mode, worst of 40) | at most 4 mV | | 2.75 mV | tt only |
| dc_gain | at least 70 dB | 78.6 dB | 80.3 dB | 71.5 dB at ff_hot, low mode |
| ugb_low, ugb_fast | 1 MHz, 8 MHz | 2.01 MHz | 12.7 MHz | 1.43 and 8.66 MHz at ss_hot |
| phase_margin | at least 55 deg | 75.7 deg | 64.8 deg | 61.4 deg at ff_hot, fast mode |
| gain_margin | at least 10 dB | 14.6 dB | 12.1 dB | 11.5 dB at ss_cold, fast mode |
| idd_low, idd_fast | 40 uA, 300 uA | 27.1 uA | 276.5 uA | tt only |
| function_typical, function_corners | at most 5 mV | 0.75 mV | 0.50 mV | 2.61 mV at ff_hot, low mode |
| step_overshoot | at most 25 % | 0.2 % | 4.0 % | 6.1 % at ff_hot, fast mode |
| startup | at most 50 us | 0 us | 0 us | 0.06 us at ss_hot, low mode |
| headroom_p, headroom_n (project rows) | at least 25 mV | 202, 336 mV | 133, 277 mV | 37.5 mV at ss_cold, fast mode |
| pair_rail_p, pair_rail_n (project rows) | at least 0 mV | 133, 22 mV | 176, 58 mV | -83.7 mV at ff_hot, low mode, open |

A startup figure of 0 us means the output was already within 5 mV of its input when VDD reached 90%. The stretch rows are missed: gm variation 17.0 % against 8 % and offset sigma 0.95 mV against 0.8 mV. The model and sequencer rows are not measured yet. The thinnest margins are ugb_fast at ss_hot (8%), dc_gain at ff_hot (1.5 dB) and the tail's headroom at ss_cold in fast mode (12.5 mV over the project's 25 mV).

Bench times from the same run, on 8 cores (82 runs, 302 s of simulation, 52 s of wall time for the whole of `.ci/run`):

| Bench | Runs | Summed s | Longest run s |
|---|---|---|---|
| gm | 8 | 176.9 | 25.0 |
| follower | 8 | 41.9 | 6.4 |
| offset | 40 | 35.7 | 1.3 |
| startup | 8 | 17.4 | 3.3 |
| loop | 8 | 12.3 | 2.0 |
| headroom | 8 | 11.4 | 1.6 |
| supply | 2 | 6.5 | 3.5 |

## Open items

Every part and row that is not done yet has a line in `signoff/pending` with its reason. signoff still runs and prints those items, marked open.

## Repository layout

| Path | Contents |
|---|---|
| `analog/` | block subcircuits and the top |
| `benches/` | ngspice testbenches |
| `signoff/` | signoff configurations, the copy of the locked limits, the pending list |
| `doc/` | design review and failure notes |
| `tools/` | `bench_times.py`, which prints each bench's time from a run |
| `.ci/run` | the CI script |

The layout script, the Verilog-A model, the sequencer RTL and bench, the flow script and `tests/` get their own folders when they land.
