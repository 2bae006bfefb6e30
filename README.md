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

Every figure below comes from the whole `signoff run signoff/lervane.toml` that CI runs, on the schematic (no block is drawn or extracted yet, and the Python model is not built yet). The worst value over the corners and mismatch samples of each row is given, with the corner where it occurred. The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C), with the passives at their matching extremes.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Closed-loop gain error against Vd | at most 1 % | 0.280 % | ff_cold | schematic |
| -3 dB bandwidth | at least 200 kHz | 498 kHz | ss_hot | schematic |
| Loop phase margin (Tian) | at least 55 deg | 69.9 deg | ff_cold | schematic |
| Incremental gain, OUT from 0.3 to 2.7 V | within 1 % | 0.119 % | ss_cold | schematic |
| Input common-mode window, low edge | at most 1.40 V | 1.02 V | ss_cold | schematic |
| Input common-mode window, high edge | at least 1.60 V | 1.89 V | ss_cold | schematic |
| Supply current, trim idle, bridge excluded | at most 300 uA | 124 uA | tt | schematic |
| Input-referred offset after trim, 12 samples | at most 1.5 mV | 0.421 mV | ff_cold | schematic with the trim logic |
| Input-referred offset before trim, 12 samples (stretch) | at most 16 mV | 1.39 mV | ss_hot | schematic |
| Latch input offset sigma, 30 samples | at most 4 mV | 1.53 mV | tt | schematic |
| Front-end DC CMRR, worst of 12 samples | at least 60 dB | 68.7 dB | ss_hot | schematic |
| Whole circuit after trim, error at +-40 mV, tt | at most 1.9 mV | 0.220 mV | tt | schematic with the trim logic |
| Whole circuit after trim, error at +-40 mV | at most 1.9 mV | 0.320 mV | ff_cold | schematic with the trim logic |
| Input-referred noise at 10 kHz (stretch) | at most 55 nV/rtHz | 53.6 nV/rtHz | ss_hot | schematic (the row asks for the extracted netlist) |
| Trim logic testbench failures | 0 | 0 | | RTL in Icarus |
| Trim logic cases | at least 64 | 132 | | RTL in Icarus |
| Unknown output bits after reset | 0 | 0 | | RTL in Icarus |

The model agreement and trim yield, the OpenROAD flow of the trim logic and the two kit rules measured on the drawn core are not built yet, and stand in `signoff/pending` with the layouts, the planted faults that still need them, and the records that are not made yet.

A whole-circuit run (trim or function testbench, about 85 us of transient with the logic in d_cosim) takes 32 to 41 s of CPU time on one thread at tt on this machine, measured as three runs of the same function deck with ngspice alone. The spread comes from the host, since every run took the same 9,444 time points. While CI runs eight of them side by side, the slowest took 49 s in the last CI run. That CI run took 8.8 minutes on 8 cores, of which the sign-off took 8.3 minutes.

## Getting started

You need the tools of this machine: ngspice 45 with d_cosim, Verilator, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off.

Run the whole circuit at the typical corner (power-up, trim through the logic, then a bridge signal of -40 and +40 mV):

```
make function
```

It builds the trim logic into `build/trim_cosim.so` and prints the input-referred output error, for example `row function_typical, met on the schematic: 0.2197 mV (at most 1.9) at tt`.

Run the project's tests (the install step adds any missing Debian packages and a Python environment in `build/venv`):

```
make test
```

`make signoff` runs the whole sign-off, as CI does, and `.ci/run` runs the tests and then the sign-off of every configuration in signoff/. Items that are not met or not built yet are listed in `signoff/pending` with their reasons. `make ladder` and `make imbalance` make the records of doc/records.rst.

## Repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and `front_end.sp`, which joins them. Every cell is hand-written except `feedback_array.sp`, which `feedback_array.py` types out |
| benches/ | Plain ngspice testbenches, one a figure group, and their shared fixtures |
| rtl/ | The trim search and its d_cosim wrapper in SystemVerilog |
| signoff/ | The sign-off configuration, the locked limits and corners, and the pending list |
| tests/ | The project's own tests, with their inputs in tests/cases/ |
| doc/ | The design review, the design notes and the records of runs outside CI |
