# Lervane

Lervane is a trimmed bridge-sensor front end for a pressure or strain sensor on IHP SG13G2. A Miller two-stage amplifier on sg13_hv devices sits in a four-resistor difference amplifier with a gain of 16 V/V, held within 1 % over corners, and drives 10 pF in parallel with 100 kOhm from a 3.0 to 3.6 V supply between -40 and 85 C. Its input offset is nulled to within 1.5 mV by an on-chip successive-approximation trim: an R-2R ladder moves the reference side of the difference amplifier, a StrongARM latch compares the output with mid-supply, and the search runs as SystemVerilog in ngspice through d_cosim with Verilator.

Lervane moves a classic discrete matched-pair amplifier on chip ("Lab 4: Operational Amplifier", Preparation 1 to 3). Its single stage of 36 dB driving 1 nF at 1 mA becomes a two-stage amplifier driving 10 pF at about 100 uA, and the potentiometer null of that lab (Lab 2 to 5) becomes the trim.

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

RESULTS_TABLE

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

`make signoff` runs the whole sign-off, as CI does. Items that are not met or not built yet are listed in `signoff/pending` with their reasons.

## Repository

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit a block, and `front_end.sp`, which joins them |
| benches/ | Plain ngspice testbenches, one a figure group, and their shared fixtures |
| rtl/ | The trim search and its d_cosim wrapper in SystemVerilog |
| signoff/ | The sign-off configuration, the locked limits and corners, and the pending list |
| tests/ | The project's own tests, with their inputs in tests/cases/ |
| doc/ | The design review and the design notes |
