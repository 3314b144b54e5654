# BAUXITE-SPAN

BAUXITE-SPAN is a rail-to-rail input and output unity-gain sense buffer for a processor's on-die analog test and telemetry bus. It carries any node from ground to its own supply into the SAR converter of the power-management block, and drives 10 pF in parallel with 100 kOhm to mid-supply. It is built in IHP SG13G2 on sg13_lv devices only, for a 1.08 to 1.32 V supply and 0 to 105 C.

The input stage is a constant-gm stage. Complementary nMOS and pMOS pairs run in weak inversion, where gm follows the current, and a current switch with a one-to-one mirror hands a fixed tail current from the pMOS pair to the nMOS pair as the common mode rises. The summed gm then stays flat across the rails. A static pin selects a low-power mode for slow telemetry or a fast mode for sampling, and there is no trim.

## Block diagram

```
   IREF (1 uA)                                  TAIL_FAST, COMP_FAST
        |                                               |
  +-----v-------------------------------------+  +------v--------+
  | bias: mirrors, cascode and class-AB bias  |<-| mode          |
  +----+-----------------+---------------+----+  | buffers and   |
       | VTAIL, VSW      | VBP VCP VCN   | VABP  | complements   |
       |                 | VABP VABN     | VABN  +------+--------+
       v                 v               v              |
  +----------+       +----------+     +----------+      |
  | input    | NDP   | summing  | GP  | output   |      |
  | n pair   | NDM   | folded   | GN  | class-AB |      |
  | p pair   |------>| cascodes |---->| control, |--+---|-------> OUT
  | switch,  | PDP   |          |     | CS pair  |  |   |
  | mirror   | PDM   +----^-----+     +----------+  |   |
  +--^----^--+            |                         |   |
     |    |               | CASP, CASN  +--------+  |   |
    INP  INN              +-------------| miller |<-+   |
                                        |        |<-----+
                                        +--------+  COMP_FAST, COMP_SLOW
```

Every block is one hand-written SPICE subcircuit in `analog/`, and the top only wires them together.

| Block | Function | Ports |
|---|---|---|
| bauxite_bias | 1 uA reference mirror, mode-switched master currents, bias for every current source and cascode, switch voltage VSW, class-AB diode stacks | VDD VSS IREF TAIL_FAST TAIL_SLOW VTAIL VSW VBP VCP VCN VABP VABN |
| bauxite_input | nMOS and pMOS pairs, tail source, current switch and 1:1 mirror | VDD VSS INP INN VTAIL VSW NDP NDM PDP PDM |
| bauxite_summing | folded cascode summing stage with its floating current source | VDD VSS NDP NDM PDP PDM VBP VCP VCN VABP VABN GP GN CASP CASN |
| bauxite_output | floating class-AB control and the common-source output pair | VDD VSS GP GN VABP VABN OUT |
| bauxite_miller | cap_cmim Miller capacitors from OUT to CASP and CASN, with a switched section | VDD VSS OUT CASP CASN COMP_FAST COMP_SLOW |
| bauxite_mode | buffers and complements for the two mode controls | VDD VSS TAIL_FAST COMP_FAST TAIL_SLOW COMP_SLOW |
| bauxite_span | top level | VDD VSS INP INN OUT IREF TAIL_FAST COMP_FAST |

TAIL_FAST and COMP_FAST are high (VDD) in fast mode. Until the mode sequencer exists, the benches drive both from one mode level.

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

This table is filled from the spec table of the CI run and names that run. Each figure says whether it comes from the schematic, the extracted layout or the model.

| Row | Specification | Low mode | Fast mode | Netlist | Run |
|---|---|---|---|---|---|
| not run yet | | | | | |

Bench times come from `report.json` of the same run (`tools/bench_times.py`).

| Bench | Runs | Summed s | Longest run s |
|---|---|---|---|
| not run yet | | | |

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
