# Lervane

Lervane is a trimmed bridge-sensor front end for a pressure or strain sensor on IHP SG13G2. A Miller two-stage amplifier on sg13_hv devices sits in a four-resistor difference amplifier with a gain of 16 V/V, held within 1 % over corners, and drives 10 pF in parallel with 100 kOhm from a 3.0 to 3.6 V supply between -40 and 85 C. Its input offset is nulled to within 1.5 mV by an on-chip successive-approximation trim: an R-2R ladder moves the reference side of the difference amplifier, a StrongARM latch compares the output with mid-supply, and the search runs as SystemVerilog in ngspice through d_cosim with Verilator.

Lervane moves a classic discrete matched-pair amplifier on chip ("Lab 4: Operational Amplifier", Preparation 1 to 3). Its single stage of 36 dB driving 1 nF at 1 mA ("Lab 4: Operational Amplifier", TA notes, Preparation 2) becomes a two-stage amplifier driving 10 pF at about 100 uA, and the potentiometer null of that lab (Lab 2 to 5) becomes the trim.

## Block diagram

```
  VBR ─┬─ 2k ─┬─ 2k ─┐                  R2a 816k (16 units)
       │     BRN     │     R1a 50k    ┌────/\/\/─────────────┐
       │      ├──────┼────/\/\/──── VN┴─(-) diff_pair         │
       │ input_short │                      second_stage ─────┴── OUT ──> 10 pF || 100k
       │      ├──────┼────/\/\/──── VP┬─(+)       │            │
       │     BRP     │     R1b 50k    │           │ NBIAS  strongarm_latch (OUT against VMID)
       └─ 2k ─┴─ 2k ─┘                │     bias_mirrors <── IREF 5 uA    │
                                      └─/\/\/── REF            level_down │
                                  R2b 765k (15 units)   │                 v
                                         trim_ladder ───┘          trim logic (d_cosim)
                                   (VREFL..VREFH, 51k out) <── level_up x9 <── D[5:0] HALF TRIM STROBE
```

The gain is taken against the bridge's open-circuit differential voltage Vd, so OUT = REF + 16 (Vd + Vos). Each input leg is one 51 kOhm rppd unit with the bridge's 1 kOhm, and the trim ladder's output resistance is the sixteenth unit of the reference side.

## Results

Every figure below comes from the whole `signoff run signoff/lervane.toml` that CI runs. The amplifier core (diff_pair, second_stage and feedback_array) is simulated from its extracted layout, with wiring capacitance, and the other six cells from their schematics, with junction areas and estimated wire loads. The Python model (model/lervane.py) is fitted at each corner to runs of those same blocks. The worst value over the corners and mismatch samples of each row is given, with the corner where it occurred. The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C), with the passives at their matching extremes.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Closed-loop gain error against Vd | at most 1 % | 0.280 % | ff_cold | extracted core |
| -3 dB bandwidth | at least 200 kHz | 500 kHz | ss_hot | extracted core |
| Loop phase margin (Tian) | at least 55 deg | 69.7 deg | ff_cold | extracted core |
| Incremental gain, OUT from 0.3 to 2.7 V | within 1 % | 0.119 % | ss_cold | extracted core |
| Input common-mode window, low edge | at most 1.40 V | 1.02 V | ss_cold | extracted core |
| Input common-mode window, high edge | at least 1.60 V | 1.89 V | ss_cold | extracted core |
| Supply current, trim idle, bridge excluded | at most 300 uA | 124 uA | tt | extracted core |
| Input-referred offset after trim, 12 samples | at most 1.5 mV | 0.427 mV | ss_hot | extracted core with the trim logic |
| Amplifier offset before trim, 12 samples (stretch) | at most 16 mV | 0.852 mV | ff_cold | extracted core |
| Latch input offset sigma, 30 samples | at most 4 mV | 1.53 mV | tt | schematic |
| Front-end DC CMRR, worst of 12 samples | at least 60 dB | 66.6 dB | ff_cold | extracted core |
| Whole circuit after trim, error at +-40 mV, tt | at most 1.9 mV | 0.195 mV | tt | extracted core with the trim logic |
| Whole circuit after trim, error at +-40 mV | at most 1.9 mV | 0.290 mV | ff_cold | extracted core with the trim logic |
| Input-referred noise at 10 kHz (stretch) | at most 55 nV/rtHz | 53.6 nV/rtHz | ss_hot | .noise on the extracted core |
| Model gain error against the transistors | at most 0.2 pp | 0.0003 pp | tt | model, fitted to the extracted core |
| Model trim yield, 1,000 samples (stretch) | at least 99 % | 100 % | every corner | model, fitted to the extracted core |
| Trim logic route and DRC violations | 0 | 0 | | OpenROAD flow, flow/run.sh |
| Trim logic setup slack, 1 MHz, 5 % derate | at least 0 ns | 498.632 ns | slow | OpenROAD flow, routed |
| Trim logic hold slack, 1 MHz, 5 % derate | at least 0 ns | 0.124 ns | fast | OpenROAD flow, routed |
| N+ areas beyond 20 um of a substrate tie (LU.b) | 0 | 0 | | drawn core, tools/kit_rules.py |
| Spacing faults beside wide metal | 0 | 0 | | drawn core, tools/kit_rules.py |
| Trim logic testbench failures | 0 | 0 | | RTL in Icarus |
| Trim logic cases | at least 64 | 132 | | RTL in Icarus |
| Unknown output bits after reset | 0 | 0 | | RTL in Icarus |

Every trim and function run starts about 10 mV off, because the testbenches centre the ladder references 160 mV above VMID (trim) or below it (function). The search then has to move about 20 codes. The trim runs ended on codes 9 to 13 and every function run on code 52, against 32 at the start. The offset before trim is the amplifier's own, with that known shift taken out.

The model bench fits the model to operating-point and small-signal runs of the pair with its mirror, the second stage, the array and the ladder at each corner, and runs the transistor closed loop in the same command. Its gain error agrees with the transistors' within 0.0003 percentage points at every corner. The kit-rule rows come from tools/kit_rules.py on the drawn core, and the flow rows from the kit's stock OpenROAD flow, with each corner timed on its own after routing.

The datasheet, doc/datasheet.rst, gives every row with the run that made it, the pins, how to trim, and the main curves.

### Drawn core

![Layout of diff_pair, second_stage and feedback_array](doc/layout.png)

`make layout` draws the three blocks from the kit's PCells with one short klayout.db script a block (layout/), and `make picture` renders the picture above. Each block has its own configuration of kind analog, in which `signoff run` reads the kit's KLayout DRC deck, matches the extracted netlist against the schematic and holds one row of the block at every corner, extracted.

| Block | Area | DRC | LVS | Own row | Worst |
|---|---|---|---|---|---|
| diff_pair | 5,808 um2 | 0 errors | match | pair gain Ad1, at least 40 dB | 52.5 dB at ss_cold |
| second_stage | 11,180 um2 | 0 errors | match | stage gain into its load, at least 35 dB | 37.4 dB at ss_hot |
| feedback_array | 7,483 um2 | 0 errors | match | capacitance of an R2 string, at most 0.25 pF | 0.226 pF |

The input pair is common-centroid (ABBA three times) between dummy fingers, the mirror load is interdigitated in its own well, and the tail and the second stage's sink are unit fingers of the bias mirror. The resistor array interleaves the R2a and R2b units about the centre, with R1a and R1b in the middle, a dummy at each end and a substrate ring.

### Run time

The last `.ci/run`, on a clean clone with an empty HOME on 8 cores, took 14.0 minutes, against the aim of 30 minutes. The sign-off of signoff/lervane.toml took 13 minutes of it (742 s of testbenches, among them the model bench at four corners and the OpenROAD flow of the trim logic, and 35 s for the four planted faults), each drawn block's sign-off (DRC, LVS, extraction and its own row) about 10 s, and the build and tests under a minute.

A whole-circuit run (the function testbench, about 83 us of transient with the logic in d_cosim) takes 44 to 54 s of CPU time on one thread at tt, over three runs of the same deck on this machine. With the core taken from its schematic the same deck takes 25 s. Magic extracts every drawn finger as its own device, so the core grows from 7 devices to 90, and the run is over its 45 s budget. doc/design_notes.rst has the details.

## Getting started

You need the tools of this machine: ngspice 45 with d_cosim, Verilator, Icarus Verilog, KLayout with the kit's PCells, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off.

Run the whole circuit at the typical corner (power-up, trim through the logic, then a bridge signal of -40 and +40 mV):

```
make function
```

It builds the trim logic into `build/trim_cosim.so`, draws the core into `build/layout/`, and prints the final code and the input-referred output error, for example `row function_typical, met on the schematic: 0.195056 mV (at most 1.9) at tt`. signoff says "on the schematic" while any cell of the run is still simulated from its schematic, and names those cells in its last line.

Run the project's tests (the install step adds any missing Debian packages and a Python environment in `build/venv`):

```
make test
```

`make signoff` runs the whole sign-off, as CI does, and `.ci/run` builds everything, runs the tests and then the sign-off of every configuration in signoff/ (lervane.toml and the three drawn blocks). Items that are not met or not built yet are listed in `signoff/pending` with their reasons. `make ladder`, `make imbalance`, `make crossings`, `make forced-offset` and `make model-records` make the records of doc/records.rst. `make plots` draws the datasheet's curves from `signoff sim` runs (doc/plots.py), and `make flow` puts the trim logic through the stock OpenROAD flow on its own.

## Repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and `front_end.sp`, which joins them. Every cell is hand-written except `feedback_array.sp`, which `feedback_array.py` types out |
| benches/ | Plain ngspice testbenches, one a figure group, their shared fixtures, and the model bench with its fit decks (benches/model/) |
| rtl/ | The trim search and its d_cosim wrapper in SystemVerilog |
| model/ | The Python model of gain error, CMRR, offset, trim residue and noise, and the runs that fit it |
| flow/ | The script, configuration and constraints that put the trim logic through the stock OpenROAD flow |
| layout/ | The klayout.db script of each drawn block and a small module of the kit's layers, and the script that renders doc/layout.png |
| signoff/ | The sign-off configurations, the locked limits and corners, and the pending list |
| records/ | The configurations of `make crossings` and `make forced-offset`, outside the sign-off |
| tools/ | The install step and the project's own measurement of two kit rules on the drawn GDS |
| tests/ | The project's own tests, with their inputs in tests/cases/ |
| doc/ | The datasheet with its plots and the script that draws them, the design review, the design notes, the records of runs outside CI and the picture of the drawn core (made by `make picture`) |
