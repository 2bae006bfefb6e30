# Lervane

Lervane is a trimmed bridge-sensor front end for a pressure or strain sensor on IHP SG13G2. A Miller two-stage amplifier on sg13_hv devices sits in a four-resistor difference amplifier with a gain of 16 V/V, held within 1 % over corners, and drives 10 pF in parallel with 100 kOhm from a 3.0 to 3.6 V supply between -40 and 85 C. Its input offset is nulled to within 1.5 mV by an on-chip successive-approximation trim: an R-2R ladder moves the reference side of the difference amplifier, a StrongARM latch compares the output with mid-supply, and the search runs as SystemVerilog in ngspice through d_cosim with Verilator. Between reads a PD pin puts the analog side to sleep at a few nanoamperes, and the trim code is kept, so a woken front end needs no new search.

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

Every figure below comes from the whole `signoff run signoff/lervane.toml` that CI runs. All nine cells are simulated from their extracted layouts, with wiring capacitance. The wires between the blocks are still the estimated loads of cells/front_end.sp, because the blocks are drawn one by one and not yet assembled. The Python model (model/lervane.py) is fitted at each corner to runs of those same blocks. The worst value over the corners and mismatch samples of each row is given, with the corner where it occurred. The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C), with the passives at their matching extremes.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Closed-loop gain error against Vd | at most 1 % | 0.280 % | ff_cold | extracted |
| -3 dB bandwidth | at least 200 kHz | 500 kHz | ss_hot | extracted |
| Loop phase margin (Tian) | at least 55 deg | 69.7 deg | ff_cold | extracted |
| Incremental gain, OUT from 0.3 to 2.7 V | within 1 % | 0.119 % | ss_cold | extracted |
| Input common-mode window, low edge | at most 1.40 V | 1.02 V | ss_cold | extracted |
| Input common-mode window, high edge | at least 1.60 V | 1.89 V | ss_cold | extracted |
| Supply current, trim idle, bridge excluded | at most 300 uA | 124 uA | tt | extracted |
| Input-referred offset after trim, 12 samples | at most 1.5 mV | 0.513 mV | tt | extracted, with the trim logic |
| Amplifier offset before trim, 12 samples (stretch) | at most 16 mV | 0.877 mV | ss_hot | extracted |
| Latch input offset sigma, 30 samples | at most 4 mV | 1.73 mV | tt | extracted |
| Front-end DC CMRR, worst of 12 samples | at least 60 dB | 67.7 dB | ss_hot | extracted |
| Whole circuit after trim, error at +-40 mV, tt | at most 1.9 mV | 0.195 mV | tt | extracted, with the trim logic |
| Whole circuit after trim, error at +-40 mV | at most 1.9 mV | 0.290 mV | ff_cold | extracted, with the trim logic |
| Sleep current from VDD, PD high, IREF's source off (own row) | at most 100 nA | 2.60 nA | ss_hot | extracted |
| Wake-up time, PD falling to OUT within 0.1 % (own row) | at most 10 us | 2.98 us | ss_hot | extracted |
| Error after waking at Vd = -40 mV (own row) | at most 1.9 mV | 0.290 mV | ff_cold | extracted, with the trim logic |
| Input-referred noise at 10 kHz (stretch) | at most 55 nV/rtHz | 53.6 nV/rtHz | ss_hot | .noise on the extracted netlist |
| Model gain error against the transistors | at most 0.2 pp | 0.0003 pp | tt | model, fitted to the extracted blocks |
| Model trim yield, 1,000 samples (stretch) | at least 99 % | 100 % | every corner | model, fitted to the extracted blocks |
| Model DC loop gain against the loop_gain testbench (own row) | within 0.5 dB | 0.004 dB | ff_cold | model, devices' operating points |
| Model front-end CMRR against the cmrr testbench, no mismatch (own row) | -3 to +0.5 dB | -2.57 dB | ff_cold | model, devices' operating points |
| Trim logic route and DRC violations | 0 | 0 | | OpenROAD flow, flow/run.sh |
| Trim logic setup slack, 1 MHz, 5 % derate | at least 0 ns | 498.478 ns | slow | OpenROAD flow, routed |
| Trim logic hold slack, 1 MHz, 5 % derate | at least 0 ns | 0.116 ns | fast | OpenROAD flow, routed |
| N+ areas beyond 20 um of a substrate tie (LU.b) | 0 | 0 | | all nine layouts, tools/kit_rules.py |
| Spacing faults beside wide metal | 0 | 0 | | all nine layouts, tools/kit_rules.py |
| Trim logic testbench failures | 0 | 0 | | RTL in Icarus |
| Trim logic cases | at least 64 | 166 | | RTL in Icarus |
| Unknown output bits after reset | 0 | 0 | | RTL in Icarus |

Every trim and function run starts about 10 mV off, because the testbenches centre the ladder references 160 mV above VMID (trim) or below it (function). The search then has to move about 20 codes. The function run at tt ended on code 52, against 32 at the start. The offset before trim is the amplifier's own, with that known shift taken out. The power-down devices and their level shifter add devices to the netlist, so each seed draws its mismatch onto other devices, as extraction did before (doc/design_notes.rst). With the same seeds the worst trimmed offset moved from 0.424 to 0.513 mV and the worst CMRR from 72.6 to 67.7 dB.

The model bench copies each device of the amplifier at its operating point and reads gm and gds from it. From these it computes Ad1 = gm1 (ro2 || ro4), the second stage's gain, the loop gain and CMRR = 2 gm1 gm3 ro5 (ro2 || ro4), and runs the loop_gain and cmrr testbenches beside them. It also prints the wake-up time from power-down as the sum of three equations (bias charging, slew and settling) beside a short transistor deck, and reads 0.74 to 1.06 us above the transistors' 1.67 to 2.98 us over the corners (doc/datasheet.rst, Power-down). The rows marked "own row" are the project's own, and their limits and tolerances are argued in signoff/lervane.toml. The model's CMRR reads 1.9 to 2.6 dB low, because the formula puts the amplifier's common-mode gain about three times higher than the amplifier deck measures. The latch's centre is fitted at each corner from a nominal ramp, and the latch sigma is the tt figure above. Six planted faults are caught: a swapped decision polarity in the logic, a missing tie strip in the pair's layout, a long input leg, a sixteenth unit in the reference string, a power-down pull-up on the output in place of M6's gate, and a model that doubles gm1.

The datasheet, doc/datasheet.rst, gives every row with the run that made it, the pins, how to trim, the power-down mode and the main curves.

### Drawn blocks

![Layout of the nine blocks](doc/layout.png)

`make layout` draws every block from the kit's PCells with one short klayout.db script a block (layout/), and `make picture` renders the picture above, with the amplifier core in the upper row. Each block has its own configuration of kind analog, in which `signoff run` reads the kit's KLayout DRC deck, matches the extracted netlist against the schematic and holds one or two rows of the block alone at every corner, extracted.

| Block | Area | DRC | LVS | Own row | Worst |
|---|---|---|---|---|---|
| bias_mirrors | 3,291 um2 | 0 errors | match | IREF pin voltage at 5 uA, at most 1.8 V | 1.061 V at ss_cold |
| diff_pair | 5,746 um2 | 0 errors | match | pair gain Ad1, at least 40 dB | 52.5 dB at ss_cold |
| second_stage | 11,464 um2 | 0 errors | match | stage gain into its load, at least 35 dB | 37.4 dB at ss_hot |
| feedback_array | 7,483 um2 | 0 errors | match | capacitance of an R2 string, at most 0.25 pF | 0.226 pF |
| trim_ladder | 8,920 um2 | 0 errors | match | largest step error over 64 codes, at most 0.5 LSB | 0.044 LSB at ff_cold |
| strongarm_latch | 2,095 um2 | 0 errors | match | decision time with 1 mV at the input, at most 20 ns | 8.93 ns at ss_hot |
| input_short | 567 um2 | 0 errors | match | on-resistance, at most 40 Ohm | 26.2 Ohm at ss_hot |
| level_up | 344 um2 | 0 errors | match | delay at VDDL = 1.08 V, at most 20 ns; output levels within 10 mV | 3.17 ns at ss_hot; 5e-6 mV |
| level_down | 62 um2 | 0 errors | match | delay at VDDL = 1.08 V, at most 20 ns; output levels within 10 mV | 1.15 ns at ss_cold; 3e-5 mV |

The input pair is common-centroid (ABBA three times) and the mirror load is interdigitated, each row one diffusion with a tied-off dummy finger at each end, so every active finger of M1 to M4 extracts with the same source and drain areas. The tail and the second stage's sink are unit fingers of the bias mirror, whose diode sits between dummies of the same finger. The resistor array interleaves the R2a and R2b units about the centre, with R1a and R1b in the middle, and the ladder places the two units of each 2R leg symmetrically about its centre with the heaviest bit in the middle, both with a dummy at each end. The latch's input pair is ABBA and its cross-coupled pairs are interdigitated as mirror images, with the partner nets' wiring mirrored so that their extracted loads agree within 0.6 fF. input_short joins BRP and BRN with 4.4 um Metal2 buses, which add 0.74 Ohm at 27 C to the switch.

### Run time

The last `.ci/run`, on a clean clone with an empty HOME on 8 cores, took 22.5 minutes, against the aim of 30 minutes. The sign-off of signoff/lervane.toml took about 21 minutes of it (980 s of testbenches, among them the powerdown testbench and the model bench at four corners and the OpenROAD flow of the trim logic, and 271 s for the six planted faults), each drawn block's sign-off about 10 s, and the build and tests under a minute.

`make signoff` alone, on another clean clone with an empty HOME and before any `make test`, set up the Python environment, drew the blocks and ended in `SIGNOFF PASS` for signoff/lervane.toml.

A whole-circuit run (the function testbench, about 83 us of transient with the logic in d_cosim) took 43.4 s and 48.5 s of analysis time in two runs on one thread at tt with every block extracted and the power-down devices drawn, against its 45 s budget. Before the power-down devices it took 45.7 s, and 62.3 s with the sparse solver. The extracted trim ladder costs the most, and the whole-circuit testbenches now solve with KLU. doc/design_notes.rst has the details.

## Getting started

You need the tools of this machine: ngspice 45 with d_cosim, Verilator, Icarus Verilog, KLayout with the kit's PCells, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off.

Run the whole circuit at the typical corner (power-up, trim through the logic, then a bridge signal of -40 and +40 mV):

```
make function
```

It builds the trim logic into `build/trim_cosim.so`, draws every block into `build/layout/`, and prints the final code and the input-referred output error, for example `row function_typical, met: 0.195057 mV (at most 1.9) at tt`. signoff would say "on the schematic" if any cell of the run were simulated from its schematic, and name those cells in its last line.

Run the project's tests (the install step adds any missing Debian packages and a Python environment in `build/venv`):

```
make test
```

`make signoff` runs the whole sign-off, as CI does, and `.ci/run` builds everything, runs the tests and then the sign-off of every configuration in signoff/ (lervane.toml and the nine drawn blocks). `make signoff` and `make all` set up the Python environment first, because the model bench and the kit-rule measurement run in it. Items that are not met or not built yet are listed in `signoff/pending` with their reasons. `make ladder`, `make imbalance`, `make crossings`, `make forced-offset`, `make model-records` and `make sleep-with-iref` make the records of doc/records.rst. `make plots` draws the datasheet's curves from `signoff sim` runs (doc/plots.py), and `make flow` puts the trim logic through the stock OpenROAD flow on its own.

## Repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and `front_end.sp`, which joins them. Every cell is hand-written except `feedback_array.sp`, which `feedback_array.py` types out |
| benches/ | Plain ngspice testbenches, one a figure group, their shared fixtures, and the model bench with its fit decks (benches/model/) |
| rtl/ | The trim search and its d_cosim wrapper in SystemVerilog |
| model/ | The Python model of gain error, CMRR, offset, trim residue and noise, and the runs that fit it |
| flow/ | The script, configuration and constraints that put the trim logic through the stock OpenROAD flow |
| layout/ | The klayout.db script of each drawn block, a small module of the kit's layers and placement calls (kit.py), the two-row drawing shared by the latch and the level shifters (channel.py), and the script that renders doc/layout.png |
| signoff/ | The sign-off configurations, the locked limits and corners, and the pending list |
| records/ | The configurations of `make crossings` and `make forced-offset`, outside the sign-off |
| tools/ | The install step and the project's own measurement of two kit rules on the drawn GDS |
| tests/ | The project's own tests, with their inputs in tests/cases/ |
| doc/ | The datasheet with its plots and the script that draws them, the design review, the design notes, the records of runs outside CI and the picture of the drawn blocks (made by `make picture`) |
