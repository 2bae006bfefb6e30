Design review
=============

The design review of the architecture worked concrete failing cases through it before any circuit was designed. Each finding is listed below in the terms of this project, with its severity, the fix that is in the design, and the run that covers it. A finding whose covering run does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bench that divides OUT by the loaded pin difference V(BRP) - V(BRN) reads R2/R1 = 16.32, a 2.0 % gain error at every corner, because the pins sit behind the bridge's 1 kOhm.
     - Blocks gain_error
     - Vd is the bridge's open-circuit differential voltage. Every bench injects Vd/2 in series between each arm junction and its pin, and takes every gain against Vd.
     - closed_loop (gain_error, bandwidth), linearity, noise and function benches. The model bench takes its gain error against Vd with the bridge's 1 kOhm a side, beside the transistor closed loop at every corner (model_agreement).
   * - 2
     - The search keeps a bit while OUT <= VMID, so it ends on the highest such code and leaves -1 to 0 of a code. With OUT = VMID + 1 mV at code 32 the trim ends worse than it started.
     - Costs margin on trimmed_offset
     - trim_ladder has a half-step leg (4 mV at REF) that is held off during the search and switched on with DONE, which centres the residue at +-0.5 of a code.
     - trim row at every corner over 12 samples. The Icarus testbench in tests/test_logic.py checks the final code, HALF and DONE for one offset in every code. The model bench trims 1,000 model samples at every corner (model_trim_yield), with the same search and the half-step leg.
   * - 3
     - While input_short is closed the offset sees a noise gain of 17.30 instead of 17.00, so 1.8 % of the trimmed offset returns when TRIM is released (-0.29 mV at Vos = 15 mV).
     - Costs margin on trimmed_offset
     - Budgeted as 1.8 % of Vos. The input pair is sized for an amplifier offset sigma well under 2 mV (0.45 mV over 30 samples at tt).
     - trim row, and ``make forced-offset`` (+-14 and +-15 mV at every corner, beside the model's residue, recorded in doc/records.rst). The model bench prints the returned share at each corner (1.6 to 2.1 %).
   * - 4
     - A bridge that is not balanced during trim leaks Ron/(Ron + 2 kOhm) of its imbalance into the trim (0.47 mV for 100 Ohm and 9.9 mV).
     - Costs margin (product)
     - input_short is sized for at most 40 Ohm at ss_hot (28.7 Ohm in the schematic). The datasheet must state the leak.
     - ``make imbalance``, recorded in doc/records.rst at every corner. The datasheet states the leak (1.3 % at ss_hot, with Ron fitted at 26 Ohm by the model bench).
   * - 5
     - At ff_cold a 2 pF Miller capacitor gives 23 MHz of GBW, and the R2 string (0.44 pF at w = 1 um) lags 26 deg as a distributed RC, leaving 49 to 56 deg of phase margin.
     - Blocks phase_margin
     - Cc is 4 pF (GBW 8.7 MHz at tt, 11.6 MHz at ff_cold). Units are 0.6 um wide, so a string carries about 0.2 pF. The string is simulated as 16 distributed units with their wire loads, and Rz places a zero near 2 MHz.
     - loop_gain row at every corner, simulated on the extracted second_stage, diff_pair and feedback_array. The array's own configuration holds each string's extracted capacitance to 0.25 pF at every corner.
   * - 6
     - Every ladder leg is 2R + Ron but every series arm is R, so the ratio is 2 + Ron/R, which gives 0.61 LSB of DNL as Ron rises from ss_cold to ss_hot.
     - Costs margin on trimmed_offset
     - Each series arm has an always-on transmission gate of twice the leg gate's width, and the termination has one of the leg gate's width.
     - trim row, and ``make ladder`` (all 128 settings at every corner, recorded in doc/records.rst).
   * - 7
     - At ss_hot the passives alone give 48.8 nV/rtHz and an amplifier of 30 nV/rtHz brings the total to 60 against the 55 nV/rtHz stretch limit.
     - Minor (stretch row)
     - M1 and M2 are 300u/3u and M3 and M4 100u/2u, for about 21 nV/rtHz from the amplifier at 85 C.
     - noise row at every corner, from .noise on the extracted core.
   * - 8
     - At 120 s a whole-circuit run, the 48 trim runs and a circuit fault aimed at the trim row would push CI past its 30 minute aim.
     - Costs the CI aim
     - A whole-circuit run is budgeted at 45 s on one thread, the trim testbench ends 11.5 us after DONE, and the planted circuit faults aim at short testbenches. With the core extracted a whole-circuit run takes 44 to 54 s at tt, over the budget, because every drawn finger is its own device (doc/design_notes.rst).
     - The run time of the trim and function testbenches and of CI, stated in the README.
   * - 9
     - A latch input pair of 12 um2 gives 2.9 mV of offset sigma from Vth alone, close to the 4 mV row over only 30 samples.
     - Minor
     - The latch input pair is 16u/2u (32 um2 each).
     - latch_offset_sigma row, 30 samples at tt.
   * - 10
     - Units 0.5 to 0.7 um wide match to 0.14 to 0.21 % each, so the array's ratio sigma is 0.2 to 0.3 %, and the worst of 12 seeds can miss a 0.5 % budget.
     - Minor
     - The array mismatch is budgeted at 0.8 % (66 dB), about 64 dB together with the amplifier's 75 dB.
     - cmrr row, worst of 12 samples at every corner.

The first circuit was then reviewed by reading its netlists, testbenches and waveforms, with a few short runs. The circuit, the loop and search polarities, the budgets and the ladder weights held. The faults below are in what the testbenches could see, and each fix is in place.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Over 48 samples the offset before trim was at most 1.39 mV, under the 1.5 mV limit, so a search that never moves REF (a dead level shifter, swapped VREFH and VREFL, a short ladder) would still pass the trimmed-offset row. The function testbench started 0.2 mV off.
     - Blocks the meaning of trimmed_offset
     - The trim and function testbenches centre VREFH and VREFL 160 mV away from VMID (ref_shift, +160 mV in trim and -160 mV in function), which is 10 mV input-referred, so the search must move about 20 codes. Both print the final code. offset_before_mv is the amplifier's own offset, with the known shift taken out.
     - trim row (48 runs) and function row at every corner, each with its final code printed.
   * - 12
     - The latch testbench ramped only upward and its row is a sigma, so a systematic offset or hysteresis common to every sample dropped out. A 10 mV shift at OUT is 0.63 mV input-referred.
     - Costs margin on trimmed_offset
     - The latch testbench ramps back down over another 200 strobes and prints the falling flip point, hysteresis_mv and the centre of the two flips. The mean and the hysteresis are carried in the trim budget of the design notes.
     - latch testbench, 30 samples at tt, recorded in doc/design_notes.rst.
   * - 13
     - cm_window's edges are where the open-loop gain moves 1 dB, which is gain flatness, not headroom, and its formula lines read device probes that do not survive extraction.
     - Minor
     - The 1 dB edges stay as the row's figures. TAIL and MIRROR are labelled in the drawn pair, and cm_window prints Vgs1, V(TAIL), Vsg3 and NBIAS from node voltages on the extracted pair. The hand formula adds the thresholds of M1 and M5, which come from the Python model.
     - cm_window at ss_cold on the extracted pair. The model bench prints the hand formula at every corner (0.97 to 2.98 V at ss_cold), and the datasheet gives both windows.
   * - 14
     - benches/loop_gain.sp repeats the instance list of cells/front_end.sp by hand, so a change to front_end could leave the stability row on another circuit.
     - Costs the meaning of phase_margin
     - A test compares the two instance by instance, with only the second stage's output renamed where the loop is broken.
     - tests/test_cells.py (test_loop_gain_is_front_end, with two planted decks that it must refuse).
   * - 15
     - During trim the offset sees a gain of about 17.3, so codes 0 to 63 null about +-14.8 mV of amplifier offset, not +-16 mV. A bridge signal of more than about 35 mV during trim at ss_hot uses up the 0.5 mV margin through the test switch alone.
     - Minor (product statement)
     - The datasheet states the trim range and the leak.
     - The datasheet states the range and the leak. ``make forced-offset`` ends on code 0 at +15 mV and on code 63 at -15 mV, and ``make imbalance`` records the leak of a 10 mV imbalance, both in doc/records.rst.

The drawn core, the model, the flow, the records and the datasheet were then reviewed from a clean CI run, the extracted netlists, the layout scripts and the model code recomputed on the CI fits, with a few runs outside CI. The circuit held. The faults below are in what the model row could see, in one layout's edges and in a few claims, and each fix is in place.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The model took gm1 as the measured Ad1 over the pair's output resistance, so Ad1 = gm1 (ro2 || ro4) returned the measured Ad1 and was never tested. The compared gain error is almost all resistor ratio, so a model with Ad1 halved still agreed within 0.045 pp at tt. The CMRR equation was never compared with a transistor run.
     - Blocks the meaning of model_agreement
     - The devices deck (benches/model/devices.sp) copies M1 to M7 at the amplifier's node voltages and gives gm1, gm3, gm6 and the gds of M2, M4, M5, M6 and M7. The model computes Ad1, the second stage's gain, the loop gain with the array's feedback factor and load, and CMRR from them. The model bench runs the loop_gain and cmrr testbenches beside it.
     - model_loop_gain and model_cmrr rows of signoff/lervane.toml at every corner, and the planted model fault tests/faults/model_gm1_doubled.patch, which must fail model_loop_gain in the faults check.
   * - 17
     - In diff_pair the pair and load rows each put both end fingers on one device, and the dummies were separate PCells, so only M1 and M3 saw the diffusion edge. On silicon that is a systematic offset with a drift that a trim at power-up nulls at one temperature only.
     - Costs margin on silicon
     - Each row is one diffusion with a tied-off dummy finger at each end, and the tail halves have dummies too.
     - ``signoff extract signoff/diff_pair.toml diff_pair``: every active finger of M1 to M4 has as = ad = 4.75 pm2. LVS matches and pair_gain holds in ``signoff run signoff/diff_pair.toml``.
   * - 18
     - The model's latch centre and sigma were typed in from a 30-sample tt run on the schematic and used at every corner.
     - Costs the meaning of model_trim_yield
     - The model bench fits the latch's centre at each corner from a nominal ramp of the latch (benches/model/latch.sp, 0.1 mV steps). The sigma stays the tt figure, now 1.73 mV from the extracted latch's 30 samples, and the model says so.
     - model bench at every corner (latch_centre_mv).
   * - 19
     - The datasheet named ss_hot as the narrowest input headroom, though ss_cold is narrower. It gave Ad1 at three common-mode levels from no recorded run. The records gave Ron as 28.7 Ohm where the model fits 26.2 Ohm, and a drift below 0.01 mV where the table moves 0.015 mV. The README's CI times were from an earlier run.
     - Minor (claims)
     - Each claim is corrected from a named run. ``make model-records`` now records the pair's gain at the edges of the common-mode window at ss_cold (``python -m model.lervane common-mode``).
     - doc/datasheet.rst and doc/records.rst, read against the model bench of the CI run and the records of ``make model-records``.
   * - 20
     - ``make signoff`` and ``make all`` did not build the Python environment that the model bench and kit_rules run in, so on a clean clone ``make signoff`` before ``make test`` ended the model bench with exit 127.
     - Costs a newcomer's first run
     - Both targets depend on the install step.
     - ``make signoff`` on a clean clone with an empty HOME, before ``make test`` (recorded in the README).

The six blocks drawn last, their configurations, testbenches and the model's new equations were then reviewed from a clean CI run, the layout scripts and the model code. The circuit held, and so did a few runs outside CI. The faults below are in what two rows could see and in one cell that carried a device for the simulator's sake. Each fix is in place.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - trim_ladder's step-error row ran no mismatch samples, and the extraction carries capacitance only, so its 0.044 LSB was the pass gates' on-resistance alone. A missing dummy or a 2R unit moved to the array's edge could not move it.
     - Costs the meaning of the ladder row
     - The row runs 30 samples with the kit's rppd mismatch at every corner, and every sample must hold. The testbench prints the code below the worst step beside the figure.
     - ladder_step_error in ``signoff run signoff/trim_ladder.toml``: worst sample 0.161 LSB at ss_cold (limit 0.5), at the step from code 31 to 32 in the same sample at every corner.
   * - 22
     - model_cmrr could not catch an error in the amplifier's CMRR equation. The amplifier's term was about a third of the array's, so doubling gm3, ro5 or gm1 moved the figure by only 1.2 dB, inside its band, and the row's reason claimed otherwise.
     - Costs the meaning of the model's CMRR
     - The model solves the currents at the tail, the mirror node and OUT1 with every device at its own operating point (body effect, gds of M1, M3 and M5, and the small differences between the halves). A new row, model_amp_cmrr, compares it with the amplifier deck's common-mode step with no mismatch, within 1 dB. The reason of model_cmrr now says what that row can and cannot see.
     - model_amp_cmrr at every corner (+0.02 to +0.19 dB in model bench runs), and the planted fault tests/faults/model_gm3_doubled.patch, which must fail it in the faults check (-7.96 dB at tt).
   * - 23
     - bias_mirrors put a 200-square rppd in series with the diode only so that the solver left a false operating point. It cost 0.26 V of IREF compliance (1.061 V at ss_cold) and set the block's 120 um height.
     - Costs margin and area
     - The resistor is deleted and the block redrawn compact, 542 um2. Without it the operating point was found in every testbench that was run at tt and ss_cold, with the gate line at 0.69 to 0.78 V, so no nodeset was needed.
     - bias_compliance in ``signoff run signoff/bias_mirrors.toml``: 0.783 V at ss_cold. Every testbench's operating point at every corner in the sign-off.
   * - 24
     - layout/channel.py placed two nets on one track without a word when their spans overlapped, so the short showed only in LVS.
     - Minor
     - channel.py refuses two nets on one track whose Metal2 bars would touch, and names both nets and the track. The assembled macro's wires are drawn as explicit segments in layout/front_end.py, without channel.py.
     - tests/test_channel.py, and ``make layout`` with LVS of the latch and both level shifters, whose GDS files did not change.

The assembled macro and its characterisation were then reviewed from a clean CI run, the report's figures, the macro's picture and LEF, the new testbenches and the datasheet, with held-out runs of the trim, a 10 mV step, IREF 30 % off and power-down in the middle of a search. They all held. The fault below is in what the LEF tells a placing flow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The macro's LEF gave no pin a DIRECTION, and VDDL no USE POWER, because Magic takes VDD and VSS for supplies by their names alone. A placing flow would take VDDL for a signal and never reach it with its power grid, and OUT, DECISION and the control pins carried no direction for an integrator's checks.
     - Costs integration
     - layout/front_end_lef.tcl gives Magic every port's class and use from one table before it writes the LEF, and stops on a port that the table does not name or a name that the layout lacks. VDD and VDDL are POWER, VSS is GROUND, and the README's pins table gives every pin's direction and use.
     - tests/test_lef.py, which reads build/layout/front_end.lef and fails on any pin whose DIRECTION or USE differs from the README's pins table, with cases for a pin that lacks both, a supply marked as a signal and a garbled file. The lef check of ``signoff run signoff/front_end.toml`` still passes with the new fields.

The chopped mode was reviewed before design work from its plan, the cells, the logic and the measured figures, by hand calculation. The loop's sign in both phases, the switches' conduction at ss_cold and ff_cold, the mirror's poles with a switch in the diode path, settling within a half period, the mean-code arithmetic (sums 0, 1, 125 and 126), the trim range in each phase, the trim time, the non-overlap, charge sharing on MG, the ripple, the supply current, the 0.1 to 10 Hz estimate, power-down, overload and normal-mode CMRR held. The faults below were found, and each fix is in place.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - No row could fail when the chopper did not chop. With CHOPCLK held in phase 1 through both searches, c2 equals c1 and the chopped mean sits at -Vos_amp, about 1 to 1.2 mV at the worst of 12 samples, under the 1.5 mV row. A CHOPCLK that never toggles gives the same error with no ripple, which an upper bound on the ripple passes.
     - Blocks the mode
     - The logic holds CHOPCLK in phase 2 through the whole second search, settling included. A row holds the signed ripple, phase 2's settled level less phase 1's, against (c1 - c2) times 8 mV on every run, within 8 mV.
     - chopped_ripple_codes and chopped_ripple_codes_mismatch (6 samples at tt) in the chopped testbench. The logic testbench checks CHOPCLK at every clock of a trim (low in the first search, high through the second, low in a normal trim).
   * - 28
     - The chopper leaves a residual offset that neither search can see, because both run with the chopper held. At each swap the drain that joins OUT1 falls by Vsg6 - Vsg3 and the other rises, and both pull charge through Cgd of M1 and M2 in the same sense, 4 fchop Cgd (Vsg6 - Vsg3) (R1 || R2). With M7 at 80 uA and the load's 16.5 uA on top, M6 ran 20 % above eight times M4's current.
     - Costs margin
     - M7 now sinks 13 bias units (65 uA, sixteen fingers of 16.25 um), so M6 carries eight times M4's current with OUT at VMID and the two source-gate voltages agree. On the extracted macro the residue fell from 27.5 to 40 uV over the corners (three over the 30 uV row) to 16.1 to 19.4 uV.
     - chopper_residue, a short clocked testbench without mismatch at every corner, Vd of -40, 0 and +40 mV. The planted fault tests/faults/chopper_arm_wide.patch, which widens one switch of the input chopper, must fail it.
   * - 29
     - A trim with two searches in every run would add about 36 core-minutes to the locked trim row alone, and a chopper fault aimed at a whole-circuit row would rerun it at every corner, against CI's 30 minute aim and a later machine of 2 cores.
     - Costs the CI aim
     - The second search runs only in a trim started with CHOP high. The trim, function and powerdown testbenches keep their single search and length. The chopped whole-circuit testbench runs at every corner without mismatch and on 6 samples at tt, and the planted chopper slip is aimed at the short residue testbench.
     - The README's CI wall time and CPU time on a clean clone, and the fault's row.
   * - 30
     - Both searches stop at the latch's trip point, so the mean code carries the latch's offset over 16 as well as the rounding, 0.48 mV at two sigma of the macro's 1.82 mV, over the 0.3 mV first aimed.
     - Minor
     - The chopped offset's budget carries the latch's offset over 16 and aims at 0.6 mV within the 1.5 mV row.
     - chopped_offset at every corner and chopped_offset_mismatch on 6 samples at tt.
   * - 31
     - A transmission gate at VDD/2 is at its weakest, with about 0.6 V of overdrive on each device at ss_hot, so gates sized to 2 kOhm over the window sit near 2 kOhm at the operating point. Two of them add 8.9 nV/rtHz at 85 C and take the normal-mode noise from 53.6 to 54.4 nV/rtHz against 55.
     - Minor (stretch row)
     - chopper_in is sized for at most 1 kOhm at ss_hot at VDD/2 (6u NMOS beside 12u PMOS, 791 Ohm extracted), and the switches' noise is in the normal-mode noise row, which runs with them in place.
     - gate_resistance_mid and gate_resistance_window in ``signoff run signoff/chopper_in.toml``, and the noise row at ss_hot.

The fault below was found after that review, in a trim run outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - A trim of the extracted macro with VMID through 100 kOhm, no capacitor, ended on code 0, -15.8 mV, at tt and ff_cold, from latch kickback.
     - Costs integration
     - The datasheet states VMID's drive.
     - No run in CI.
