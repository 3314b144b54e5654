# BAUXITE-SPAN

BAUXITE-SPAN is a rail-to-rail input and output unity-gain sense buffer for a processor's on-die analog test and telemetry bus. It carries any node from ground to its own supply into the SAR converter of the power-management block, and drives 10 pF in parallel with 100 kOhm to mid-supply. It is built in IHP SG13G2 on sg13_lv devices only, for a 1.08 to 1.32 V supply and 0 to 105 C.

The input stage is a constant-gm stage. Complementary nMOS and pMOS pairs run in weak inversion, where gm follows the current, and a current switch with a one-to-one mirror hands a fixed tail current from the pMOS pair to the nMOS pair as the common mode rises. The summed gm then stays nearly flat across the rails, within 10.7 % at the four locked corners and 15.9 % at ff, 1.08 V, 105 C in the sign-off run below. A static pin selects a low-power mode for slow telemetry or a fast mode for sampling, and there is no trim. A second static pin, SWAP, selects one of two wirings of the pairs and the summing stage for a chopped mode, in which the converter averages one conversion in each wiring and so takes out the offset of the pairs, the top mirror and the fold sinks.

## Block diagram

```
   IREF (1 uA)                                  TAIL_FAST, COMP_FAST, SWAP
        |                                               |
  +-----v-------------------------------------+  +------v--------+
  | bias: mode-switched masters, cascode and  |<-| mode          |
  | class-AB bias, switch voltage VSW, copies |  | complements,  |
  | of the fold switches                      |  | swap lines    |
  +----+-----------------+---------------+----+  +---+--+--------+
       | VTAIL, VSW      | VBN VCP VCN   | VABP      |  |
       |                 | VABP VABN     | VABN      |  |
       |   +-------------|---+-----------|-----------+  |
       v   v             v   v           v              |
  +----------+       +----------+     +----------+      |
  | input    | NDP   | summing  | GP  | output   |      |
  | swap,    | NDM   | fold     | GN  | class-AB |      |
  | n pair,  |------>| swap,    |---->| control, |--+---|-------> OUT
  | p pair,  | PDP   | pMOS top |     | CS pair  |  |   |
  | switch,  | PDM   | mirror,  |     | segments |  |   |
  | mirror   |       | cascodes,|     |          |  |   |
  |          |       | nMOS sink|     |          |  |   |
  +--^----^--+       +----^-----+     +----------+  |   |
     |    |               | CASP, CASN  +--------+  |   |
    INP  INN              +-------------| miller |<-+   |
                                        |        |<-----+
                                        +--------+  COMP_FAST, COMP_SLOW
```

Every block is one hand-written SPICE subcircuit in `analog/`, and the top only wires them together. The mode block's swap lines PH0, PH0B, PH1 and PH1B drive the input swap and the fold swap.

| Block | Function | Ports |
|---|---|---|
| bauxite_bias | 1 uA reference diode, mode-switched master currents, gates for the tail, the fold sinks and both cascodes, switch voltage VSW, class-AB diode stacks, always-on copies of the fold switches in the cascode-bias chains | VDD VSS IREF TAIL_FAST TAIL_SLOW VTAIL VSW VBN VCP VCN VABP VABN |
| bauxite_input | input swap (four transmission gates), nMOS and pMOS pairs, tail source, current switch and 1:1 mirror | VDD VSS INP INN VTAIL VSW NDP NDM PDP PDM PH0 PH0B PH1 PH1B |
| bauxite_summing | folded cascode summing stage with its floating current source, and the fold swap (four pMOS and four nMOS switches) between the fold nodes and the cascode sources CASP and CASN | VDD VSS NDP NDM PDP PDM VBN VCP VCN VABP VABN GP GN CASP CASN PH0 PH0B PH1 PH1B |
| bauxite_output | floating class-AB control and the common-source output pair with its fast-mode segments | VDD VSS GP GN VABP VABN OUT TAIL_FAST TAIL_SLOW |
| bauxite_miller | cap_cmim Miller capacitors from OUT to CASP and CASN, with a low-mode section | VDD VSS OUT CASP CASN COMP_FAST COMP_SLOW |
| bauxite_mode | complements of the two mode controls, and the four swap lines from SWAP through a feed-forward non-overlap stage | VDD VSS TAIL_FAST COMP_FAST TAIL_SLOW COMP_SLOW SWAP PH0 PH0B PH1 PH1B |
| bauxite_span | top level | VDD VSS INP INN OUT IREF TAIL_FAST COMP_FAST SWAP |

TAIL_FAST and COMP_FAST are high (VDD) in fast mode, and SWAP is low in phase 0, the buffer as specified. The mode sequencer (`rtl/bauxite_sequencer.sv`) drives all three; the transistor benches other than the mode change deck drive both mode pins from one mode level and SWAP from a phase level.

## Design

The currents in this section are from a tt operating point of the schematic, in scratch decks while the first cut was designed, unless they say otherwise.

A pMOS tail (3.5 uA low, 33.7 uA fast at tt, from the supply deck with device probes named below) feeds the pMOS pair and a current switch whose gate sits at 0.45 VDD from a rhigh divider. As the common mode rises the switch takes the tail and a 1:1 mirror hands it to the nMOS pair's sources. The mirror is a self-cascode, equal on both sides: a 20u/4u device under an 80u/4u device, both gates on the diode node, so the output's bottom device sits at the diode side's V_DS whatever the nMOS pair's sources do. The pMOS pair has 240 um2 per device and the nMOS pair 120 um2 at twice the density, so that it keeps some drain voltage at the top rail. Both run in weak inversion, so their gm follows the current they get.

The nMOS pair's drains fold into a pMOS mirror at the top and the pMOS pair's drains into fixed nMOS sinks at the bottom (4.6 uA low and 40.9 uA fast at tt, 1.32 and 1.21 times the tail, from a copy of the supply bench with device probes on the tail and a sink, run on the schematic with signoff sim --schematic at tt outside CI, which the design failure notes describe). The Miller capacitors land on the output-side cascodes' sources, CASP and CASN. The mirror is at the top because this low-voltage mirror needs its V_GS above its own V_DS and the cascode's, and at ff_hot the long-channel nMOS threshold is only about 0.1 V. The top mirror runs with about 0.09 V of V_SD (the same schematic runs), so that the nMOS pair keeps what drain voltage it can at VCM = VDD, and the sinks are 4.48 um long for output resistance on the first stage's output, which holds the DC gain at ff, 1.08 V, 105 C. A floating current source, a copy of the class-AB control, sits in the mirror's diode branch.

For the chopped mode SWAP moves two networks. The input swap in the input core is four transmission gates that exchange which of INP and INN drives each pair's gates. Each gate's pMOS has its well on the pair-gate side, and the gates on INN, which sit in the follower's loop, are 192/64 um (pMOS/nMOS) against 96/32 um on INP. The fold swap in the summing stage is four pMOS switches of 64/0.13 um and four nMOS switches of 32/0.13 um that exchange which fold node feeds the diode-side cascode and which the output-side one. Always-on copies of a conducting switch in the bias block's cascode-bias chains take the switches' drop out of the top mirror's V_SD and the fold sinks' V_DS. The mode block makes the four swap lines from SWAP through a feed-forward non-overlap stage, so that the input gates break before they make and the fold makes before it breaks. The design review, section "Chopped mode", has the sizing and its runs.

## Layout

Every block is drawn in KLayout by its own script in `layout/` from the kit's device PCells, one PCell at a time with explicit wiring, on the primitives of `layout/drawing.py`. Every port is labelled on metal in the block's top cell, substrate ties lie within LU.b reach of every N+ area, and each pMOS sits in an n-well tied as its schematic says. The input core draws its swap gates in a mirrored row between the pairs, and the summing stage its fold switches in two mirrored sets of four, the pMOS beside the output-side top cascode and the nMOS beside the floating source. `layout/bauxite_span.py` then assembles the six block layouts into the buffer, and every deck that instantiates the top simulates the assembled buffer's extraction (capacitance only), the wires between the blocks included.

### The assembled buffer

![assembled buffer](doc/bauxite_span_layout.png)

The assembly is 294.20 x 242.43 um (71,323 um2) with its substrate ring and pins. The bias block fills the left column. The input core sits under the Miller capacitors and the summing stage under the output stage, so the signal runs left to right and OUT leaves on the right, while INP, INN, IREF, TAIL_FAST, COMP_FAST and SWAP come in on the left over the bias block. The mode block sits left of the Miller block, beside its switch controls, and its four swap lines run to the input core and the summing stage. The blocks are placed as cells, and the top level's nets are a list of straight segments in the script: Metal4 horizontal and Metal5 vertical, with a via3 down to each block's Metal3 trunk. Nothing of the top level runs over the Miller block, whose plates use Metal5 and TopMetal1. CASP and CASN reach the Miller block's TopMetal1 straps, CASN straight up from the channel under it and CASP round its right side. INP and INN stay on the left, over the bias block, away from OUT, GP and GN on the right.

Each block's supply rail (its tap strip, or the bias block's Metal3 trunks) has a line of its own on TopMetal1 and TopMetal2 to one star point per supply, the VDD star at the Miller block's top edge and the VSS star under the gap between the input core and the summing stage, where the VDD and VSS pins are. So no line between a bias master and its slave carries another block's current, and the output stage returns its current on its own lines. The bias block's masters' source trunk (VSSM) joins the bias block's VSS line at the block, since the reference diode and the masters it copies sit on that trunk together. The mode block and the Miller block's switches, which draw only leakage and edges, join the bias VSS line. The script writes the resistance of every line from the drawn widths and via counts into `build/gds/bauxite_span_feeders.txt`, and the design review sets the drops from them. A ring of substrate ties around the whole is joined to the bias VSS line at one place.

The views for integration are built by `make` into `build/`: the GDS, the LEF abstract (`build/lef/bauxite_span.lef`, written by `layout/write_lef.py` with each of the nine pins on its own net's metal and an obstruction over all other metal), and the xschem symbol `analog/bauxite_span.sym`, whose netlist call follows the port order of `analog/bauxite_span.spice`. `make symbol` netlists a small schematic that uses the symbol (`tests/cases/bauxite_span_use.sch`) with xschem and checks the call against the `.subckt` line; `make test` runs it. The signoff configuration `signoff/bauxite_span_assembled.toml` holds the assembled buffer alone with DRC, LVS, extraction, the LEF check and the follower's row at the four corners.

| Pin | Metal | Side |
|---|---|---|
| INP, INN, IREF, TAIL_FAST, COMP_FAST, SWAP | Metal4 | left |
| OUT | Metal4, 2 um wide | right |
| VDD | TopMetal2 | star pad at the Miller block's top edge |
| VSS | TopMetal2 | star pad at the bottom edge |

### The blocks

| Block | Script | Size (um) | Area (um2) | Drawn as |
|---|---|---|---|---|
| bauxite_input | `layout/bauxite_input.py` | 78.40 x 144.64 | 11,340 | each pair, the current switch and the 1:1 mirror a common-centroid row with dummies at both ends; gate nets leave to the left and pair drains to the right, so the Miller nodes do not run beside INP and INN; the swap gates in a mirrored row between the pairs, with a well on each pair gate |
| bauxite_summing | `layout/bauxite_summing.py` | 72.20 x 138.23 | 9,980 | the top mirror and the fold sinks common-centroid with end dummies, each cascode in a row of its own, the floating source and its level shift beside the left branch, the off leakage copies at the free ends of the left cascode rows, NDP, PDP, GP and GN on short narrow lines on the right; the fold switches in two sets of four, each mirrored about its middle so that both phases share a centroid |
| bauxite_output | `layout/bauxite_output.py` | 39.65 x 66.37 | 2,632 | the class-AB control between the output pair's rows, each fast-mode segment beside its gate switches, XMABP in its own well on GP; OUT, drains and rails sized for 0.83 mA (below) |
| bauxite_miller | `layout/bauxite_miller.py` | 83.90 x 62.12 | 5,212 | each 2.0 pF half as two 1.0 pF units in a row of its own, the 0.25 pF sections at the outer edges with their switches between them; CASP and CASN on TopMetal1 straps at the top and bottom edges, OUT on the right |
| bauxite_bias | `layout/bauxite_bias.py` | 114.44 x 232.83 | 26,645 | the reference diode and every nMOS master in one common-centroid array of 1 um / 4 um units with end dummies, on a source rail of their own; the divider as 22 and 18 interleaved rhigh segments of 27.25 um with dummies; the fold-switch copies XMQ9 and XMN8 beside XMQ4 and XMN2 |
| bauxite_mode | `layout/bauxite_mode.py` | 25.07 x 51.39 | 1,288 | the two complement inverters, and above them the swap logic in two rows of gate-sharing nMOS and pMOS columns with the long-channel delay line |

The sizes are those the scripts print when `make` draws the blocks. The six add up to 57,097 um2. The input core and the summing stage grew by 1,579 um2 together with the swap networks, against the 2,000 um2 that the plan allowed them. Each block has a configuration of its own in `signoff/` with DRC in the kit's deck, LVS, the extraction and a row on the block alone, met at the four locked corners (signoff run of each configuration on commit e089054, before the swap networks, and the mode block's own sign-off run with its non-overlap stage, extracted). DRC is clean and LVS matches for every block and for the assembly with the swap networks.

| Configuration | Row | Limit | Worst of the four corners |
|---|---|---|---|
| bauxite_input | headroom_p_core, headroom_n_core (the whole buffer around the extracted core) | at least 25 mV | see the results below |
| bauxite_summing | mirror_pole, top mirror pole from NDM to GP, fast mode, phase 0 | at least 12 MHz | 18.7 MHz at ff_hot (the block's sign-off run with the fold swap drawn) |
| bauxite_output | drive_near_rail, weaker of sinking and sourcing with OUT 0.1 V from its rail, fast mode | at least 0.75 mA | 0.79 mA at ss_hot |
| bauxite_miller | miller_casp, OUT to CASP capacitance at 1 MHz, fast mode | 1.7 to 2.3 pF | 1.82 pF at ff_hot, 2.22 pF at ss_cold |
| bauxite_bias | switch_gate_ratio, VSW over VDD | 0.4475 to 0.4525 | 0.450 at every corner |
| bauxite_mode | complement_delay, worst edge into 100 fF | at most 2 ns | 0.63 ns at ss_hot |
| bauxite_mode | swap_gap, time with every input swap gate off at a swap, into 350 fF | at least 0.1 ns | 3.94 ns at tt (both fold phases conduct for 4.43 to 6.87 ns) |

`make rules` on commit b1398cd, with the swap networks drawn, reads an LU.b distance of at most 11.33 um (bias block; at most 20 um, 8.65 um on the input core) and no space beside a wide line under its limit on any block, worst margin 0.01 um (a Metal2 space on the input core's swap row). On the assembled buffer it reads 177 N+ areas, at most 11.32 um from a tie, and no space under its limit.

The output stage's metal carries the largest output current found in a run, 0.83 mA sinking in a full-scale step at ff_hot in fast mode (a `signoff sim --schematic` run of a scratch copy of the step bench with probes on the output devices, outside CI); at 105 C the SG13G2 Process Specification (section 2.15, maximum current densities) allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA a via.

![input layout](doc/bauxite_input_layout.png)
![summing layout](doc/bauxite_summing_layout.png)
![output layout](doc/bauxite_output_layout.png)
![miller layout](doc/bauxite_miller_layout.png)
![bias layout](doc/bauxite_bias_layout.png)
![mode layout](doc/bauxite_mode_layout.png)

The output pair is class AB, with 10 uA of quiescent current in low mode and 134 uA in fast mode at tt. In low mode only a small part of each output transistor conducts, which keeps V_GS high enough at the hot corners for the two devices stacked above GP and below GN. Fast mode switches in the rest, at the transistors' gates, together with matching segments in the class-AB stacks.

Mode changes never put a switch in series with a current path. The bias masters, the cascode-bias self-cascodes, the output pair and the stacks switch segments at their gates, and the Miller capacitors switch a 0.25 pF section per side at the cascode end, with the free plate held at the rail beside it. The Miller capacitance is 4.5 pF in low mode and 4.0 pF in fast mode.

## Mode sequencer

The sequencer runs on the converter's 20 ns clock with an active-low reset, and synchronises the static FAST pin with two flops. It moves between modes through the state with fast tails and low-mode capacitors: going to fast mode it raises TAIL_FAST, waits 40 clocks and raises COMP_FAST; going to low mode it lowers COMP_FAST, waits 25 clocks and lowers TAIL_FAST. READY falls at any change and rises 25 clocks (fast) or 65 clocks (low) after the last control edge, and never before 2500 clocks (50 us) after reset release, also when the pin never changes. It takes the phase request SWAP_REQ through two flops of its own. READY falls with the synchronised request, SWAP and settled_swap move one clock later, and READY rises 126 clocks after SWAP moves. A swap and a mode change never overlap, and when both pins change in the same clock the mode change goes first. READY can still be high for two clocks after either pin changes, so a controller samples the output only when READY is high and the sequencer's settled_fast and settled_swap outputs, the mode and phase in force, equal the requested FAST and SWAP_REQ. The counts are twice the worst settling time at the four locked corners in the settling record of the mode change deck (`benches/mode_change.sp`), which runs the RTL in ngspice through d_cosim and Icarus with three transistor followers, and the swap count of 125 clocks is twice the worst settling time in the swap settling record, rounded up to 5 clocks (`doc/records/swap_settling.txt`, written by `tools/swap_record.py` from runs of the swap deck `benches/swap_settling.sp`). `tb/` holds the self-checking testbench, run around a behavioural stand-in of the buffer, and the reset test. `flow/run_flow.py` takes the RTL through the kit's stock OpenROAD flow at 20 ns with a 5% derate.

## Model and measurement code

`model/bauxite_span.va` is a Verilog-A model for OpenVAF with the top's ports, SWAP among them, whose equations follow the circuit: Gm over the common mode from the two pairs and the current switch, offset moving from its pMOS-end to its nMOS-end value in a part that keeps its sign and a part that changes sign with SWAP, each pair's path through the summing stage (a pole-zero doublet and a pole pair), a Miller integrator on the first stage's transimpedance, soft limits near each rail, and slew set by the tail over the Miller capacitance. TAIL_FAST and COMP_FAST act separately. The model bench (`model/fit.py`, bench `model`) fits it at each corner from block runs, never from the loop it is compared with, then runs the compiled model in the loop bench's conditions beside the whole buffer and prints the GBW error at three common modes. It also checks the offset's step from phase 0 to phase 1 against the transistors with a part's offset of 0.5 mV added to the model. Its decks are in `model/decks/`. `tools/bauxite_measure/` reads the gm and offset sweeps that the benches write and computes gm variation, the offset at mid-supply and the offset shift; the model bench uses it, and the gm and offset benches run it as their post scripts (figures named `*_post_*`, equal to the decks' own).

Compared with the plan, VBP stays inside the bias block, the summing stage takes VBN for its sinks, and the output block takes the two tail controls for its segments. The reasons are in the design failure notes.

## Using it

Two commands do everything on a fresh machine:

```
make main    # follower and loop benches at tt, both modes, with their figures
make test    # unit tests, the rule script on every drawn block, then signoff run, whole, on every configuration in signoff/
```

`bash .ci/run` is what CI runs. It installs the Debian packages it needs (make, python3, python3-venv, coreutils, patch, git), checks that the tools below are present, then runs `make` and `make test`. `make` builds a virtual environment in `build/venv` with the packages of `requirements.txt` from PyPI (KLayout's Python module, pytest and matplotlib) and draws every block into `build/gds/`. `make test` fails on a last line of SIGNOFF FAIL or SIGNOFF ERROR, prints `signoff/pending`, and keeps each configuration's log, `report.json`, spec table and bench times in `build/results/NAME/`.

More targets, outside CI:

```
make rules            # LU.b tie distance and wide-line spacing on every drawn block (also part of make test)
make layout-plot      # redraws each block's PNG in doc/ from its GDS, the assembled buffer's too
make lef              # LEF abstracts of every drawn block into build/lef/
make symbol           # netlists the symbol's test schematic with xschem and checks the port order
make crossings        # each block's bench once at every crossing of the ranges; writes doc/crossings.rst
make records          # gm, noise, rejection, swing, step and supply benches at the four corners, both modes; writes doc/records/
make plots            # the datasheet's PNGs in doc/ from signoff sim runs at tt
make model-records    # the model's linearity (1 mV steps) and full-scale spectrum at tt; writes doc/records/model_*.txt
make fault-record     # the model bench on a copy with the planted Miller fault, beside the clean run, at ss_hot
make settling-record  # the mode change deck at every corner with long counts; writes doc/records/mode_change_settling.txt
make sequencer        # the sequencer's testbench and reset test in Icarus
make flow             # the sequencer through the kit's OpenROAD flow into build/flow (about 2 minutes)
```

`make records` refuses a tree with uncommitted changes, and every record names the commit and the commands that made it. The datasheet is `doc/datasheet.rst`.

## Tools

| Tool | Where | Note |
|---|---|---|
| signoff | machine image, on PATH | judges every row of the specification |
| ngspice 45 | `/usr/local/bin` | one thread a run |
| IHP SG13G2 PDK | `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`) | sg13_lv devices, the kit's resistors and cap_cmim |
| ngspice's d_cosim with its Icarus shim (`ivlng.so`) | `/usr/local/lib/ngspice` | the mode change deck |
| OpenVAF | machine image, on PATH | compiles the Verilog-A model |
| Icarus Verilog 13 | `/usr/local/bin` | the sequencer's testbench, reset test and mode change deck |
| OpenROAD-flow-scripts, OpenROAD, Yosys | machine image, `$FLOW_HOME` (`/opt/orfs/flow`) | the sequencer's flow on the ihp-sg13g2 platform |
| xschem 3.4.7 | `/usr/local/bin` | netlists the symbol's test schematic (`make symbol`) |
| KLayout Python module 0.30.12, pytest 8.3.4, matplotlib 3.11.2 | PyPI, into `build/venv` | layout script, rule script, unit tests, datasheet plots |

signoff is a tool the project needs and does not come from Debian, so CI stops if it is missing; so do the other tools of the machine image above. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, so CI passes, but no release is cut while a row stands there.

## Results

Figures from the sign-off run of commit 7e050e1 (`signoff run signoff/bauxite_span.toml` in a checkout with a clean tree on this machine, 8 cores), in which every bench that instantiates the top simulates the assembled buffer's extracted layout, capacitance only, the wires between the blocks included. A fixture of the model bench failed at ss_cold in that run, so the model rows come from `signoff sim signoff/bauxite_span.toml model` at the four locked corners on commit c3a5e28, which fixed the fixture; the circuits and every other bench are the same in both commits. The last column is the worst of the four locked corners (tt, ss_cold, ss_hot, ff_hot). Every locked row is met at all four corners in phase 0 (SWAP low), and so is every phase-1 copy of a locked row (the rows marked phase 1). signoff's fault check caught all five planted faults: tail_segment by idd_fast (338.2 uA against 300 at tt), miller_half by gain_margin (2.73 dB against 10 at ss_cold in fast mode), swap_gate_lane by ugb_low_swap (0.16 MHz against 1 MHz at ss_cold in phase 1), low_mode_order by the sequencer bench (324 failures) and swap_early_ready by the sequencer bench (741 failures). miller_half ties one 1.0 pF unit of each fixed half to OUT, which leaves 2.0 pF of fast-mode Miller capacitance instead of 4.0 pF. swap_gate_lane puts the gate of a phase-1 input swap gate's nMOS on the wrong lane, so that in phase 1 INN reaches one pair gate through the pMOS alone. swap_early_ready lets READY rise on the clock after a swap, without the swap count. The layout fault trunk_pitch is caught by the rule script, which exits with 'wide-line spacing violated' (final CI run of commit 8406fb3). The datasheet (`doc/datasheet.rst`) gives minimum, typical and maximum, the margins, the chopped mode and the figures for integration, and the design review (`doc/design_review.rst`) sets every row's worst figure on the schematic, with the core extracted, with every block extracted and with the assembled buffer extracted side by side.

| Row | Specification | Low mode | Fast mode | Worst corner |
|---|---|---|---|---|
| gm_variation (low mode) | at most 20 % | 4.9 % | | 10.7 % at ff_hot |
| offset_sigma (fast mode, 40 seeds) | at most 1.5 mV | | 0.651 mV | tt only |
| offset_shift (fast mode, worst of 40) | at most 4 mV | | 2.26 mV | tt only |
| dc_gain | at least 70 dB | 79.7 dB | 79.3 dB | 71.4 dB at ff_hot, fast mode |
| ugb_low, ugb_fast | 1 MHz, 8 MHz | 1.88 MHz | 12.6 MHz | 1.33 and 8.67 MHz at ss_hot |
| phase_margin | at least 55 deg | 75.6 deg | 59.2 deg | 57.8 deg at ss_cold, fast mode |
| gain_margin | at least 10 dB | 13.7 dB | 11.2 dB | 10.3 dB at ss_cold, fast mode |
| idd_low, idd_fast | 40 uA, 300 uA | 26.9 uA | 277.3 uA | tt only |
| function_typical, function_corners | at most 5 mV | 0.14 mV | 0.11 mV | 0.65 mV at ff_hot, low mode |
| step_overshoot | at most 25 % | 0.1 % | 7.5 % | 8.9 % at ff_hot, fast mode |
| startup (VDD ramped from 0 in 10 us) | at most 50 us | 0 us | 0 us | 0 us at every corner |
| model_gbw_low, model_gbw_fast | at most 15 % | 3.2 % | 4.2 % | 4.9 % and 11.5 % at ff_hot (runs of c3a5e28) |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown | 0 | 0 | Icarus, no corner |
| sequencer_slack, sequencer_routing | at least 0 ns, 0 violations | 0.1325 ns | 0 | the flow's slow and fast corners, 5 % derate |
| mode_change_settling (project row) | at most 5 mV | 0.24 mV | | 0.758 mV at ff_hot |
| offset_systematic (project row, without mismatch) | -0.1 to 0.1 mV | -0.041 mV | -0.018 mV | -0.323 mV at ff_hot, low mode, out of reach |
| offset_sigma_low, offset_shift_low (project rows, 40 seeds) | 1.5 mV, 4 mV | 1.007 mV, 2.63 mV | | tt only |
| headroom_p, headroom_n (project rows) | at least 25 mV | 203, 265 mV | 134, 169 mV | 39.0 and 83.8 mV at ss_cold, fast mode |
| pair_rail_p, pair_rail_n (project rows) | at least 0 mV | 145, 52 mV | 195, 110 mV | 21.4 mV at ff_hot; nMOS -59.8 mV at ff_hot, low mode, out of reach |
| gm_variation_ff_low, dc_gain_ff_low (project rows, ff, 1.08 V, 105 C) | 20 %, 70 dB | 15.9 %, 70.22 dB | 70.02 dB | ff_hot at 1.08 V only |
| pair_rail_p_ff_low, pair_rail_n_ff_low (project rows) | at least 0 mV | -7.9, -75.7 mV | 50.3, -12.9 mV | ff_hot at 1.08 V only, out of reach |
| offset_residual_sigma (project row, mean of the two phases, 40 seeds) | at most 0.1 mV | 0.028 mV | 0.029 mV | tt only |
| offset_residual_worst (project row, every one of 40 seeds) | at most 0.25 mV | 0.093 mV | 0.095 mV | tt only |
| offset_residual_shift (project row, worst of 40) | at most 0.4 mV | 0.287 mV | 0.228 mV | tt only |
| offset_residual_systematic (project row, without mismatch) | -0.1 to 0.1 mV | -0.041 mV | -0.018 mV | -0.323 mV at ff_hot, low mode, out of reach |
| swap_settling (project row, 20 seeds, from READY on) | at most 0.05 mV | 0.0012 mV | 0.0021 mV | tt only |
| dc_gain_swap (phase 1) | at least 70 dB | 79.7 dB | 79.3 dB | 71.4 dB at ff_hot, fast mode |
| dc_gain_ff_low_swap (phase 1, ff, 1.08 V, 105 C) | at least 70 dB | 70.22 dB | 70.02 dB | ff_hot at 1.08 V only |
| ugb_low_swap, ugb_fast_swap (phase 1) | 1 MHz, 8 MHz | 1.88 MHz | 12.6 MHz | 1.33 and 8.67 MHz at ss_hot |
| phase_margin_swap (phase 1) | at least 55 deg | 75.6 deg | 59.2 deg | 57.8 deg at ss_cold, fast mode |
| gain_margin_swap (phase 1) | at least 10 dB | 13.7 dB | 11.2 dB | 10.3 dB at ss_cold, fast mode |
| idd_low_swap, idd_fast_swap (phase 1) | 40 uA, 300 uA | 26.9 uA | 277.3 uA | tt only |
| function_corners_swap (phase 1) | at most 5 mV | 0.14 mV | 0.11 mV | 0.65 mV at ff_hot, low mode |

The mode change row, the model rows and the sequencer's rows run with the sequencer's own timing or without a mode, so their figure stands in the low-mode column. A startup figure of 0 us means the output was already within 5 mV of its input when VDD, ramped from 0 in 10 us, reached 90%. With a faster ramp the output is still settling at that point. The bench powers up with the input at 0.15 VDD and 0.85 VDD. The stretch row for gm variation is missed (10.7 % against 8 %) and the one for offset sigma is met (0.651 mV against 0.8 mV). The thinnest margins are dc_gain_ff_low in fast mode (0.02 dB in both phases), the gain margin at ss_cold in fast mode (0.30 dB, 0.29 dB in phase 1), the sequencer's hold slack at the fast corner (0.1325 ns), the phase margin at ss_cold in fast mode (2.8 deg) and the tail's headroom at ss_cold in fast mode (14.0 mV over the project's 25 mV). In fast mode the swap networks took 0.16 dB of the DC gain's margin at ff, 1.08 V, 105 C, 1.14 dB of the gain margin and 3.0 deg of the phase margin (open items below). The assembled buffer's own configuration (`signoff/bauxite_span_assembled.toml`) holds the follower's row at the four corners on the same extraction, with DRC, LVS, the extraction and the LEF check; its last line is SIGNOFF OPEN only for the area goal below.

The crossings of the ranges (ff at 1.08 V and 105 C and at 1.32 V and 0 C; sf and fs at 1.08 V, at 0 C and 105 C; tt with the passives at bcs and at wcs), run with `make crossings` on commit 9bf80d6 (the assembled buffer extracted, committed as 8797840), show two locked rows short in fast mode, in both phases: the phase margin reads 53.8 deg at ff, 1.32 V, 0 C and the gain margin 9.90 dB at tt with the passives at bcs, where the crossings run of commit f26c046, before the swap networks, read 55.8 deg and 11.2 dB. The locked corners hold both rows; this is open with the networks' cost (below), and both misses stand on the pending list as crossings:phase_margin_fast and crossings:gain_margin_fast. Every other locked row that a crossing can judge is met: gm variation at most 15.9 %, DC gain at least 70.0 dB, ugb at least 1.52 and 9.70 MHz, tracking at most 0.69 mV, overshoot at most 12.9 % and start-up 0 us at every crossing, with VDD ramped from 0 in 10 us. The pairs lose drain voltage at their rail ends at the hot 1.08 V crossings (the out-of-reach rows above), and the fast-mode supply current, a row held at tt, reads 312.3 uA at ff, 1.32 V, 0 C, shown for information. The crossings table (`doc/crossings.rst`) has every figure.

The CI run of commit c1ebc0d (`.ci/run` in a fresh clone with an empty HOME on 8 cores) took 22 min 20 s and was green. Its sign-off of the buffer took 1117.4 s for the rows and 86.1 s for the faults, with these verdicts: the buffer OPEN on its pending rows alone, the input core OPEN on its two tool rows, the assembled buffer OPEN on its area goal and the other blocks PASS. Its worst figures equal those of the results table's last column to their printed digits, the model rows included (4.87 and 11.51 %), and its bench times for the buffer are below, 7441 s (124 min) summed. In that run one operating point of the loop bench (ss_cold, fast mode, phase 0) and the mode change deck's at ss_cold were found only by ngspice's transient fallback after source stepping failed, which signoff notes; the loop bench's fold window there reads 108.72 mV against 108.56 mV in phase 1, whose point source stepping found. A command bench counts as one run, however many simulations it makes. The minutes are those that `signoff/bauxite_span.toml` gives each bench.

| Bench | Runs | Summed s | Longest run s | Minutes |
|---|---|---|---|---|
| swap_settling | 40 | 2204.6 | 71.7 | 5 |
| mode_change | 4 | 1442.9 | 395.1 | 12 |
| offset | 88 | 912.6 | 19.0 | 2 |
| follower | 16 | 687.7 | 47.4 | 2 |
| gm | 10 | 659.6 | 96.8 | 6 |
| model | 4 | 604.6 | 168.7 | 10 |
| startup | 8 | 324.7 | 100.5 | 3 |
| loop | 20 | 216.6 | 32.6 | 2 |
| supply | 4 | 140.6 | 38.8 | 1 |
| sequencer_flow | 1 | 123.6 | 123.6 | 6 |
| headroom | 8 | 109.6 | 17.3 | 1 |
| sequencer | 1 | 14.0 | 14.0 | 1 |

## Open items

Every row that is not met has a line in `signoff/pending` with its reason, and signoff still runs and prints those items. Every part of the specification is built. What stands there, and the plan's budgets that the swap networks miss:

- pair_rail_n, pair_rail_n_ff_low and pair_rail_p_ff_low are out of reach in this architecture and may stand at a release, printed as unmet with their best figures. At VCM = VDD the nMOS pair's drain-source voltage is its V_GS less the top mirror's V_SD, and at ff the long-channel nMOS threshold is near 0.1 V, so a weak-inversion V_GS cannot cover 4 UT as well. In the sign-off run of commit 7e050e1 the nMOS pair is 24.8 mV short of 4 UT at ss_hot, 59.8 mV at ff_hot and 75.7 mV at ff, 1.08 V, 105 C in low mode (12.9 mV there in fast mode), and the pMOS pair 7.9 mV short at VCM = 0 at ff, 1.08 V, 105 C in low mode. The input stage then runs with a little drain conductance on the conducting pair at the rail end, and gm variation, which these rows protect, meets its row everywhere (10.7 % at the locked corners, 15.9 % at ff, 1.08 V, 105 C). The three attempts of each row are recorded in `doc/records/attempts/`.
- offset_systematic, the offset at mid-supply without mismatch, is out of reach and printed as unmet with its best figure, -0.323 mV at ff_hot in low mode against a limit of 0.1 mV either way (sign-off run of commit 7e050e1). The other three corners in low mode and all four in fast mode are within 0.084 mV. At ff_hot in low mode the top mirror's V_SG leaves the diode-side cascode only 3.4 U_T of V_SD, and each denser mirror that was tried cost the gain margin or phase margin row. The three attempts are recorded in `doc/records/attempts/offset_systematic_*.txt`.
- offset_residual_systematic, the mean of the two phases without mismatch, stands beside it with the same figure, -0.323 mV at ff_hot in low mode, and is out of reach for the same cause after the same three attempts. Without mismatch both phases have the same offset, so the average keeps it whole.
- The swap networks miss the plan's budget of 0.5 dB of gain margin and 2 deg of phase margin. At ss_cold in fast mode they cost 1.14 dB and 3.0 deg (10.29 dB against 11.43 dB and 57.8 deg against 60.9 deg, sign-off runs of commits 7e050e1 and 05b92a2), and dc_gain_ff_low in fast mode fell from 70.18 to 70.02 dB. The locked rows still hold. A lower resistance of the input swap gates near mid-supply needs a gate drive above the rails or an nMOS in an isolated p-well with its body on the pair-gate side, and neither was tried. It stands on the pending list as chopped_mode:swap_network_cost.
- The input capacitance rose with the swap networks by 0.33 to 0.39 pF at VCM = 0.1 V, VDD/2 and VDD - 0.1 V at every corner (0.51 pF at VDD - 0.1 V at ff_hot in low mode), past the plan's budget of 0.3 pF, and reads 4.2 pF at VCM = VDD at ff_hot in low mode, where the follower cannot follow its input to the rail (records of commit 9bf80d6 against those of the runs of commit 05b92a2). It stands on the pending list as chopped_mode:input_capacitance.
- tie_distance and wide_line_spacing on the drawn core: signoff refuses the rule script as a command bench, so `make rules` stands in for every drawn block and the assembled buffer, and it is met.
- The assembled buffer's area, 71,323 um2, is twice the plan's budget of 0.035 mm2 (a goal of the assembled buffer's configuration). The six blocks alone add up to 57,097 um2, and the bias block, 26,645 um2 of it, is where the layout has to gain. Redrawing the blocks smaller has not been tried.

The stretch row for gm variation is missed (10.7 % against 8 %). No RC extraction of the assembled buffer was run; the supply-line drops are bounded by the table in the design review instead.

## Repository layout

| Path | Contents |
|---|---|
| `analog/` | block subcircuits, the top and its xschem symbol (`bauxite_span.sym`) |
| `benches/` | ngspice testbenches, and `sequencer.py`, the command that runs the sequencer's testbench and reset test |
| `model/` | `bauxite_span.va`, the Verilog-A model; `fit.py`, the model bench; `decks/`, its block fixtures; `model_records.py`, the long records on the fitted model and the fault record |
| `rtl/` | `bauxite_sequencer.sv`, the mode sequencer |
| `tb/` | the sequencer's self-checking testbench with its behavioural stand-in of the buffer, and its reset test |
| `flow/` | `run_flow.py` with the flow's settings and SDC, for the kit's OpenROAD flow |
| `layout/` | one script a block (`bauxite_input.py`, `bauxite_summing.py`, `bauxite_output.py`, `bauxite_miller.py`, `bauxite_bias.py`, `bauxite_mode.py`) that draws it in KLayout, on the primitives of `drawing.py`; `bauxite_span.py`, which assembles them into the buffer; `write_lef.py`, which writes a LEF abstract from a GDS; `rules.py`, which measures LU.b and wide-line spacing; `plot_layout.py`, which draws the PNGs |
| `signoff/` | signoff configurations (the buffer's rows, the assembled buffer and each drawn block), the copy of the locked limits, the pending list; `crossings/` holds the crossings configuration |
| `tests/` | pytest tests of the rule script, the LEF writer, the measurement code and the flow script's log readers; `cases/` holds their inputs and the symbol's test schematic, written by us; `faults/` holds the planted faults |
| `doc/` | datasheet, design review, failure notes, the crossings table, the PNG plots; `records/` holds the generated records, and `records/attempts/` the attempt records of the out-of-reach rows, typed from the design failure notes |
| `tools/` | `bauxite_measure/`, the gm and offset measurement code; `bench_times.py`; `crossings.py`; `bench_records.py`, which runs the datasheet benches into `doc/records/`, and `plot_datasheet.py`; `settling_record.py` for the mode change record; `swap_record.py`, which writes the swap settling record from the swap deck's `signoff sim` runs that the record lists, run by hand; `worst_table.py`, which sets the worst figures of several sign-off runs side by side for the design review; `check_symbol.py`, the symbol check |
| `requirements.txt` | the Python packages of `build/venv` |
| `.ci/run` | the CI script |
