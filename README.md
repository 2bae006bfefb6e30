# Lervane

Lervane is a trimmed bridge-sensor front end for a pressure or strain sensor on IHP SG13G2. A Miller two-stage amplifier on sg13_hv devices sits in a four-resistor difference amplifier with a gain of 16 V/V, held within 1 % over corners, and drives 10 pF in parallel with 100 kOhm from a 3.0 to 3.6 V supply between -40 and 85 C. Its input offset is nulled to within 1.5 mV by an on-chip successive-approximation trim: an R-2R ladder moves the reference side of the difference amplifier, a StrongARM latch compares the output with mid-supply, and the search runs as SystemVerilog in ngspice through d_cosim with Verilator. Between reads a PD pin puts the analog side to sleep at a few nanoamperes, and the trim code is kept, so a woken front end needs no new search. With the CHOP pin high the first stage is chopped at 62.5 kHz, which moves the input pair's and the mirror's flicker noise and offset drift out of the band of a slowly read bridge.

Lervane moves a classic discrete matched-pair amplifier on chip ("Lab 4: Operational Amplifier", Preparation 1 to 3). Its single stage of 36 dB driving 1 nF at 1 mA ("Lab 4: Operational Amplifier", TA notes, Preparation 2) becomes a two-stage amplifier driving 10 pF at about 100 uA, and the potentiometer null of that lab (Lab 2 to 5) becomes the trim.

## Macro

![The assembled front end with its blocks named](doc/layout.png)

Lervane is one drawn macro, front_end, 292 um wide and 356 um high (103,952 um2), with a LEF abstract for placing it. `make layout` draws the twelve blocks and then the macro, and `make lef` writes build/layout/front_end.lef (CLASS BLOCK, every pin on its own metal with its direction and use, the rest an obstruction). layout/front_end.py places the blocks at written coordinates and draws every wire between them as an explicit segment. The amplifier (bias_mirrors, diff_pair, second_stage and feedback_array) sits beside the trim ladder, so VP, VN, REF and OUT1 are short and no switching line runs beside them. The input chopper sits between the array's VP and VN straps and the pair's gate buses, so both legs are straight and equally long, and the load chopper sits beside the mirror with the chopping clock above it. The chopping phases come down the gap between the ladder and the pair and cross no amplifier net. The level shifters stand in a row along the top edge on their own VDDL rail, and their outputs reach the ladder, the switch and the latch down channels at the sides. CHOPCLK's shifter stands at the right end of the row, and its two levels cross to the clock on Metal5. BRP and BRN come up from the bottom edge as mirror-image legs of equal length through input_short into the array. Every pin is on the top or the bottom edge.

| Pin | Edge | Metal | x (um) | Direction | Use |
|---|---|---|---|---|---|
| TRIM | top | Metal4 | 13.03 | input | signal |
| D5 | top | Metal4 | 31.53 | input | signal |
| D3 | top | Metal4 | 50.03 | input | signal |
| D1 | top | Metal4 | 68.53 | input | signal |
| HALF | top | Metal4 | 87.03 | input | signal |
| D4 | top | Metal4 | 97.50 | input | signal |
| D2 | top | Metal4 | 116.00 | input | signal |
| D0 | top | Metal4 | 134.50 | input | signal |
| IREF | top | Metal4 | 147.40 | input | analog |
| PD | top | Metal4 | 161.03 | input | signal |
| STROBE | top | Metal4 | 171.50 | input | signal |
| DECISION | top | Metal4 | 189.80 | output | signal |
| VDDL | top | Metal4 | 195.00 | inout | power |
| VDD | top | Metal4 | 200.00 | inout | power |
| VSS | top | Metal4 | 210.00 | inout | ground |
| CHOPCLK | top | Metal4 | 217.00 | input | signal |
| VREFH | bottom | Metal4 | 74.75 | input | analog |
| VREFL | bottom | Metal4 | 75.75 | input | analog |
| BRN | bottom | Metal2 | 127.40 | input | analog |
| BRP | bottom | Metal2 | 132.60 | input | analog |
| OUT | bottom | Metal4 | 161.00 | output | analog |
| VMID | bottom | Metal4 | 204.70 | input | analog |

layout/front_end_lef.tcl gives Magic each pin's direction and use from the same table before it writes the LEF, and stops on a pin that the table does not name. tests/test_lef.py reads the LEF and fails on any pin whose direction or use differs from the table above.

signoff/front_end.toml signs off the macro alone: the kit's DRC deck, LVS of the flat extraction against cells/front_end.sp, the LEF against the layout, and the closed-loop gain error on the whole extracted macro at every corner.

| Macro | Area | DRC | LVS | LEF | Own row | Worst |
|---|---|---|---|---|---|---|
| front_end | 103,952 um2 | 0 errors | 284 devices and 22 ports match | 22 pins, 292 x 356 um | closed-loop gain error, at most 1 % | 0.280 % at ff_cold |

## Block diagram

```
  VBR ─┬─ 2k ─┬─ 2k ─┐                  R2a 816k (16 units)
       │     BRN     │     R1a 50k    ┌────/\/\/──────────────────────────────────┐
       │      ├──────┼────/\/\/──── VN┴─┐         ┌─ G1 ─ diff_pair ─ A ─┐          │
       │ input_short │                chopper_in          (M1..M4)   chopper_load ─ OUT1 ─ second_stage ─┴── OUT ──> 10 pF || 100k
       │      ├──────┼────/\/\/──── VP┬─┘         └─ G2 ─         ─ B ─┘ MG        │
       │     BRP     │     R1b 50k    │                  │                          strongarm_latch (OUT against VMID)
       └─ 2k ─┴─ 2k ─┘                │       P1 P1B P2 P2B <── chop_clock <── level_up <── CHOPCLK        │
                                      └─/\/\/── REF      NBIAS <── bias_mirrors <── IREF 5 uA        level_down
                                  R2b 765k (15 units)   │                                                 v
                                         trim_ladder ───┘                             trim logic (d_cosim) <── CHOP
                                   (VREFL..VREFH, 51k out) <── level_up x9 <── D[5:0] HALF TRIM STROBE
```

With CHOPCLK low the choppers are held in their first phase: G1 on VN, G2 on VP, branch A (M1 and M3) the mirror's diode and branch B driving OUT1, which is the normal-mode amplifier. With CHOP high the logic runs CHOPCLK at 62.5 kHz and both choppers swap together, so the loop keeps its sign.

The gain is taken against the bridge's open-circuit differential voltage Vd, so OUT = REF + 16 (Vd + Vos). Each input leg is one 51 kOhm rppd unit with the bridge's 1 kOhm, and the trim ladder's output resistance is the sixteenth unit of the reference side.

## Results

Every figure below comes from the whole `signoff run signoff/lervane.toml` that CI runs. Every testbench of a row is simulated on the flat extraction of the assembled macro, with the wires between the blocks as drawn. The loop_gain and cm_window testbenches cut the loop at OUT in that netlist (benches/open_loop.py moves the drains of M6 and M7 and the plate of Cc to a port of their own), because OUT is one net inside the macro. The Python model (model/amplifier.py for the amplifier's equations, model/trim.py for the trim and mismatch, model/lervane.py for the fit and the records) is fitted at each corner to runs of the extracted blocks, and compared with runs of the extracted macro. The worst value over the corners and mismatch samples of each row is given, with the corner where it occurred. The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C), with the passives at their matching extremes.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Closed-loop gain error against Vd | at most 1 % | 0.282 % | ff_cold | extracted |
| -3 dB bandwidth | at least 200 kHz | 512 kHz | ss_hot | extracted |
| Loop phase margin (Tian, loop cut at OUT in the macro's netlist) | at least 55 deg | 69.1 deg | ff_cold | extracted |
| Incremental gain, OUT from 0.3 to 2.7 V | within 1 % | 0.117 % | ss_cold | extracted |
| Input common-mode window, low edge | at most 1.40 V | 0.759 V | ss_cold | extracted |
| Input common-mode window, high edge | at least 1.60 V | 1.99 V | ss_cold | extracted |
| Supply current, trim idle, bridge excluded | at most 300 uA | 109 uA | tt | extracted |
| Input-referred offset after trim, 12 samples | at most 1.5 mV | 0.331 mV | ff_cold | extracted, with the trim logic |
| Amplifier offset before trim, 12 samples (stretch) | at most 16 mV | 1.01 mV | ff_cold | extracted |
| Latch input offset sigma, 30 samples | at most 4 mV | 1.83 mV | tt | extracted |
| Front-end DC CMRR, worst of 12 samples | at least 60 dB | 66.6 dB | ss_hot | extracted |
| Whole circuit after trim, error at +-40 mV, tt | at most 1.9 mV | 0.230 mV | tt | extracted, with the trim logic |
| Whole circuit after trim, error at +-40 mV | at most 1.9 mV | 0.319 mV | ff_cold | extracted, with the trim logic |
| Sleep current from VDD, PD high, IREF's source off (own row) | at most 100 nA | 2.70 nA | ss_hot | extracted |
| Wake-up time, PD falling to OUT within 0.1 % (own row) | at most 10 us | 2.84 us | ss_hot | extracted |
| Error after waking at Vd = -40 mV (own row) | at most 1.9 mV | 0.319 mV | ff_cold | extracted, with the trim logic |
| Input-referred noise at 10 kHz (stretch) | at most 55 nV/rtHz | 53.9 nV/rtHz | ss_hot | .noise on the extracted netlist |
| Model gain error against the transistors | at most 0.2 pp | 0.0001 pp | ff_cold | model, fitted to the extracted blocks, against the extracted macro |
| Model trim yield, 1,000 samples (stretch) | at least 99 % | 100 % | every corner | model, fitted to the extracted blocks |
| Model DC loop gain against the loop_gain testbench (own row) | within 0.5 dB | 0.004 dB | ss_hot | model, devices' operating points |
| Model front-end CMRR against the cmrr testbench, no mismatch (own row) | -3 to +0.5 dB | +0.59 to +0.96 dB, missed (signoff/pending) | every corner | model, devices' operating points |
| Model amplifier CMRR against the amplifier deck, no mismatch (own row) | within 1 dB | -0.07 dB | ff_cold | model, devices' operating points |
| Model gain-bandwidth gm1 / (2 pi Cc) against the amplifier's (own row) | -10 to +20 % | -5.6 to +15.3 % | every corner | model, devices' operating points |
| Model slew rate against the slower transistor edge (own row) | 0 to +35 % | +4.6 to +25.0 % | every corner | model, devices' operating points |
| Supply rejection from VDD at 10 Hz, input-referred (own row) | at least 70 dB | 81.9 dB | ss_cold | extracted |
| Supply rejection from VDD at 100 kHz, input-referred (own row) | at least 30 dB | 36.1 dB | ss_hot | extracted |
| CMRR at 100 kHz, bridge return driven, worst of 12 samples (own row) | at least 60 dB | 65.0 dB | ss_hot | extracted |
| Slew rate of a 0.96 V step, 20 to 80 %, rising and falling (own rows) | at least 1 V/us | 1.29 V/us | ss_hot, falling | extracted |
| Settling of that step to 0.1 %, rising and falling (own rows) | at most 5 us | 2.18 us | ss_hot, falling | extracted |
| Overshoot of that step (own row) | at most 2 % | 1.09 % | ff_cold | extracted |
| Output swing within 1 % of the ideal line, low (own row) | at most 0.1 V | 2.1 mV | ff_cold | extracted |
| Output swing within 1 % of the ideal line, below VDD (own row) | at most 0.1 V | 17.5 mV | ss_hot | extracted |
| Overload recovery from +-150 mV to 1 mV at OUT (own row) | at most 10 us | 3.53 us | ss_hot | extracted |
| Chopped mode: error after a chopped trim at +-40 mV, chopped, after a change to normal and back (own row) | at most 1.9 mV | 0.382 mV | ff_cold | extracted, with the trim logic |
| Chopped mode: the same, 6 samples (own row) | at most 1.9 mV | 0.425 mV | tt | extracted, with the trim logic |
| Chopped mode: offset after a chopped trim, period-averaged, every corner and 6 samples at tt (own rows) | at most 1.5 mV | 0.263 mV | tt | extracted, with the trim logic |
| Chopped mode: ripple at OUT, 6 samples (0 without mismatch) (own rows) | at most 100 mV | 32.1 mV | tt | extracted, with the trim logic |
| Chopped mode: ripple less (c1 - c2) 8 mV, 6 samples (0 without mismatch) (own rows) | within 8 mV | 7.93 mV | tt | extracted, with the trim logic |
| Chopper residue at Vd of -40, 0 and +40 mV (own row) | at most 30 uV | 19.4 uV | ss_hot | extracted |
| Drift of the chopped offset from 27 C to -40 and 85 C, 12 samples (own row) | at most 20 uV | 0.87 uV | tt | extracted |
| Chopped input noise from 0.1 to 10 Hz, an estimate from .noise (own row) | at most 1 uV rms | 0.166 uV rms | ss_hot | .noise on the extracted netlist, flicker of M1 to M4 folded |
| Trim logic route and DRC violations | 0 | 0 | | OpenROAD flow, flow/run.sh |
| Trim logic setup slack, 1 MHz, 5 % derate | at least 0 ns | 496.876 ns | slow | OpenROAD flow, routed |
| Trim logic hold slack, 1 MHz, 5 % derate | at least 0 ns | 0.116 ns | fast | OpenROAD flow, routed |
| N+ areas beyond 20 um of a substrate tie (LU.b) | 0 | 0 | | the twelve blocks and the macro, tools/kit_rules.py |
| Spacing faults beside wide metal | 0 | 0 | | the twelve blocks and the macro, tools/kit_rules.py |
| Trim logic testbench failures | 0 | 0 | | RTL in Icarus |
| Trim logic cases | at least 64 | 214 | | RTL in Icarus |
| Unknown output bits after reset | 0 | 0 | | RTL in Icarus |

The input common-mode window is found from the DC loop gain inside the macro, with the loop cut at OUT, over a walk of the bridge's common mode, and the edges are read as the pair's input common mode. With the amplifier alone and OUT held by a DC servo, the last run before the assembly read 1.02 to 1.89 V.

Every trim and function run starts about 10 mV off, because the testbenches centre the ladder references 160 mV above VMID (trim) or below it (function). The search then has to move about 20 codes. The function run at tt ended on code 52, against 32 at the start. The offset before trim is the amplifier's own, with that known shift taken out. The macro is extracted as one flat netlist, so each seed draws its mismatch onto other devices than it did with the blocks extracted one by one, as extraction and the power-down devices did before (doc/design_notes.rst). The choppers and the clock add devices to the flat netlist, and M7 now sinks 65 uA in place of 80 uA, so the same seeds draw their mismatch differently again. Against the last run before the chopped mode, the worst trimmed offset moved from 0.314 to 0.331 mV, the worst offset before trim from 1.36 to 1.01 mV, and the worst CMRR from 68.9 to 66.6 dB.

The model bench copies each device of the amplifier at its operating point and reads gm and gds from it. From these it computes Ad1 = gm1 (ro2 || ro4), the second stage's gain and the loop gain, solves the amplifier's common-mode gain from the currents at the tail, MIRROR and OUT1 with each device at its own operating point, and runs the loop_gain and cmrr testbenches and the amplifier deck's common-mode step beside them. It also prints the wake-up time from power-down as the sum of three equations (bias charging, slew and settling) beside a short transistor deck, and reads 0.72 to 1.06 us above the transistors' 1.67 to 2.99 us over the corners in the run before the chopped mode (doc/datasheet.rst, Power-down). It also puts the gain-bandwidth gm1 / (2 pi Cc) and the slew rate min(I_tail / Cc, I_stage / C_out) beside short transistor decks (benches/model/gbw.sp and slew.sp), within -5.6 to +15.3 % and +4.6 to +25.0 % over the corners. The model's front-end CMRR now reads 0.59 to 0.96 dB above the transistors, outside its band, because balancing M6 against M4 for the chopper made the amplifier's own common-mode term larger and of the array's sign, and the model adds it without its sign (signoff/pending). The rows marked "own row" are the project's own, and their limits and tolerances are argued in signoff/lervane.toml. The latch's centre is fitted at each corner from a nominal ramp, and the latch sigma is the tt figure above. Ten planted faults are caught: one input switch of chopper_in drawn three times as wide as the others (caught by the chopper residue, 22.6 to 50.2 uV over the corners against 30 uV), a swapped decision polarity in the logic, a missing tie strip in the pair's layout, a long input leg, a sixteenth unit in the reference string, a power-down pull-up on the output in place of M6's gate, OUT's line in the macro run 0.22 um beside VMID's, the second stage's nulling resistor shorted (caught by the step's overshoot, 2.4 to 11.6 % over the corners, while the phase margin still meets its 55 deg), and models that double gm1 or gm3.

The datasheet, doc/datasheet.rst, gives every row with the run that made it, the pins, how to trim, the power-down mode and the main curves.

### Drawn blocks

`make layout` draws every block from the kit's PCells with one short klayout.db script a block (layout/), and `make picture` renders the macro's picture above. Each block has its own configuration of kind analog, in which `signoff run` reads the kit's KLayout DRC deck, matches the extracted netlist against the schematic and holds one or two rows of the block alone at every corner, extracted.

| Block | Area | DRC | LVS | Own row | Worst |
|---|---|---|---|---|---|
| bias_mirrors | 542 um2 | 0 errors | match | NBIAS pin voltage at 5 uA, at most 1.8 V | 0.783 V at ss_cold |
| diff_pair | 6,078 um2 | 0 errors | match | pair gain Ad1, at least 40 dB | 52.5 dB at ss_cold |
| second_stage | 11,464 um2 | 0 errors | match | stage gain into its load, at least 35 dB | 36.7 dB at ss_hot |
| feedback_array | 7,483 um2 | 0 errors | match | capacitance of an R2 string, at most 0.25 pF | 0.226 pF |
| trim_ladder | 8,920 um2 | 0 errors | match | largest step error over 64 codes, at most 0.5 LSB, 30 mismatch samples | 0.161 LSB at ss_cold |
| strongarm_latch | 2,095 um2 | 0 errors | match | decision time with 1 mV at the input, at most 20 ns | 8.93 ns at ss_hot |
| input_short | 567 um2 | 0 errors | match | on-resistance, at most 40 Ohm | 26.2 Ohm at ss_hot |
| level_up | 344 um2 | 0 errors | match | delay at VDDL = 1.08 V, at most 20 ns; output levels within 10 mV | 3.17 ns at ss_hot; 5e-6 mV |
| level_down | 62 um2 | 0 errors | match | delay at VDDL = 1.08 V, at most 20 ns; output levels within 10 mV | 1.15 ns at ss_cold; 3e-5 mV |
| chopper_in | 793 um2 | 0 errors | match | on-resistance of the worst gate at VDD/2, at most 1 kOhm; over 0.76 to 2.0 V, at most 2 kOhm | 791 Ohm at ss_hot; 1,143 Ohm at ss_hot |
| chopper_load | 124 um2 | 0 errors | match | on-resistance of the worst switch near VDD - 0.9 V, at most 2 kOhm | 1,135 Ohm at ss_hot |
| chop_clock | 1,004 um2 | 0 errors | match | gap between the phases, 10 to 50 ns; supply current at 62.5 kHz, at most 1 uA | 20.6 ns at ff_cold to 24.4 ns at ss_hot; 0.42 uA at ff_cold |

The input pair is common-centroid (ABBA three times) and the mirror load is interdigitated, each row one diffusion with a tied-off dummy finger at each end, so every active finger of M1 to M4 extracts with the same source and drain areas. The tail and the second stage's sink are unit fingers of the bias mirror, whose diode sits between dummies of the same finger. The resistor array interleaves the R2a and R2b units about the centre, with R1a and R1b in the middle, and the ladder places the two units of each 2R leg symmetrically about its centre with the heaviest bit in the middle, both with a dummy at each end. The latch's input pair is ABBA and its cross-coupled pairs are interdigitated as mirror images, with the partner nets' wiring mirrored so that their extracted loads agree within 0.6 fF. input_short joins BRP and BRN with 4.4 um Metal2 buses, which add 0.74 Ohm at 27 C to the switch. chopper_in is mirror-symmetric about its centre line, each switch two fingers about its own output strip so that all eight extract alike, and two VSS tracks shield the G1 and G2 crossing from the phases (0.152 against 0.145 fF to P1). chop_clock delays each phase's release of the other through 73 kOhm of rppd into 0.28 pF of thick-oxide gate, which tracks the corners better than a transistor delay.

### Run time

The last `.ci/run`, on a clean clone of commit 56e6860 with an empty HOME on 8 cores, exited 0 in 32.6 minutes of wall time and 221.5 minutes of CPU time (user 220.4 and sys 1.1), against the aim of 30 minutes. A second clean-clone run, on commit 3ace9d8, which changed only a test's runner, exited 0 with the same figures in 35.2 minutes and 240.8 CPU minutes (user 239.1 and sys 1.1). A third, on commit 59595fe, which changed only the datasheet and the design review, also on 8 cores, exited 0 with 367 tests passed, every block and the macro signed off, signoff/lervane.toml open on model_cmrr alone (0.963 dB, 50 of 51 rows) and 10 of 10 faults caught, in 50.9 minutes and 343.0 CPU minutes (user 340.5 and sys 2.6). Its lervane.toml rows took 1,994 s of testbenches and the faults 692 s. The circuits, testbenches and tests were those of the second run, so the difference lies in the machine or its load, which was not measured. The run before the chopped mode took 27.1 minutes and 166 CPU minutes. The sign-off of signoff/lervane.toml took 28.1 minutes of the first (1,261 s of testbenches on the extracted macro and 425 s for the ten planted faults), trim_ladder's sign-off 2.3 minutes, and the build, the tests and the other blocks' sign-offs the rest. The chopped mode's own runs (the chopped whole-circuit testbench at four corners and on six samples, the residue, drift and noise testbenches and the chopper fault) come to about 39 CPU minutes, an estimate from each testbench's run time on the schematic (92, 31, 10 and 6 s) times the 1.8 by which the function testbench is slower on the macro than on the schematic. The rest of the growth is the existing whole-circuit runs on the larger macro (signoff/pending).

`make signoff` alone, on another clean clone with an empty HOME and before any `make test`, set up the Python environment, drew the blocks and ended in `SIGNOFF PASS` for signoff/lervane.toml.

A whole-circuit run (the function testbench, about 83 us of transient with the logic in d_cosim) took 59.2 s of analysis time on one thread at tt on the assembled macro with the choppers, on an otherwise idle machine, against its 45 s budget (signoff/pending). Before the chopped mode it took 39.3 s and 39.1 s. The choppers, their clock and its level shifter add 42 devices to the macro's 242, and the device evaluation takes most of the time. The whole-circuit testbenches solve with KLU. doc/design_notes.rst has the details.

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

`make signoff` runs the whole sign-off, as CI does, and `.ci/run` builds everything, runs the tests and then the sign-off of every configuration in signoff/ (lervane.toml, the macro and the twelve drawn blocks). `make all` also writes the macro's LEF (`make lef`). `make signoff` and `make all` set up the Python environment first, because the model bench and the kit-rule measurement run in it. Items that are not met or not built yet are listed in `signoff/pending` with their reasons. `make ladder`, `make imbalance`, `make crossings`, `make forced-offset`, `make model-records` and `make sleep-with-iref` make the records of doc/records.rst. `make plots` draws the datasheet's curves from `signoff sim` runs (doc/plots.py), and `make flow` puts the trim logic through the stock OpenROAD flow on its own.

## Repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and `front_end.sp`, which joins them. Every cell is hand-written except `feedback_array.sp`, which `feedback_array.py` types out |
| benches/ | Plain ngspice testbenches, one a figure group, their shared fixtures, the script that cuts the macro's loop at OUT for the loop_gain and cm_window testbenches (open_loop.py), and the model bench with its fit decks (benches/model/) |
| rtl/ | The trim search and its d_cosim wrapper in SystemVerilog |
| model/ | The Python model: the amplifier's equations (gains, CMRR, gain-bandwidth, slew, noise, wake-up) in amplifier.py, the ladder, search and mismatch in trim.py, the fit, the comparison with the transistors and the record commands in lervane.py, and the runs that fit it in spice.py |
| flow/ | The script, configuration and constraints that put the trim logic through the stock OpenROAD flow |
| layout/ | The klayout.db script of each drawn block, the script that assembles them into the macro (front_end.py), a small module of the kit's layers and placement calls (kit.py), the two-row drawing shared by the latch and the level shifters (channel.py), and the script that renders doc/layout.png |
| signoff/ | The sign-off configurations (lervane.toml for every row, front_end.toml for the macro, one for each drawn block), the locked limits and corners, and the pending list |
| records/ | The configurations of `make crossings` and `make forced-offset`, outside the sign-off |
| tools/ | The install step and the project's own measurement of two kit rules on the drawn GDS files |
| tests/ | The project's own tests, with their inputs in tests/cases/ |
| doc/ | The datasheet with its plots and the script that draws them, the design review, the design notes, the records of runs outside CI and the picture of the macro (made by `make picture`) |
