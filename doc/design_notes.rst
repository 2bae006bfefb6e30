Design notes
============

Each failure met while Lervane was built and drawn, with its cause and the fix that is now in the design. Figures are from runs of the named testbench, on the schematic unless a note says extracted.

Amplifier
---------

Noise over the stretch limit
   With M1 and M2 at 100u/1.5u the noise bench read 59.7 nV/rtHz at ss_hot, and the amplifier alone 32 nV/rtHz. Flicker noise of the input pair was about two thirds of the amplifier's noise power. M1 and M2 are now 300u/3u (900 um2 each), which brings the amplifier to 20.9 nV/rtHz and the bench to 53.6 nV/rtHz.

Phase margin lost to the larger input pair
   The larger pair puts 1.44 pF against the 48 kOhm at VN, and the loop_gain margin at ff_cold fell to 59.7 deg. Rz was raised from 2.5 kOhm to 20.7 kOhm, which places a left-half-plane zero near 2 MHz. The margin is now 69.9 deg at ff_cold with 16.7 dB of gain margin.

False operating point in the bias
   With NBIAS fed only through an rppd filter after the diode, one cm_window operating point settled with NBIAS at an absurd voltage, because NBIAS had no DC path of its own in the solver. The diode now sits on NBIAS and the rppd is in series from the IREF pin. That resistor did nothing for the circuit and cost 0.26 V of the pin's compliance, so it was later deleted and the reference current fed straight into the diode. With the gate line driven directly, closed_loop, cm_window, supply, powerdown and bias_compliance found their operating points at tt and ss_cold on the schematic with the pin at 0.69 to 0.78 V, and no testbench needs a nodeset.

cm_window lost its operating point
   A fixed common-mode grid down to 0.5 V failed to converge at the low points. The bench now walks out from VDD/2 in both directions and stops at the first point that is 1 dB off.

Trim logic
----------

vlnggen named the library ``.so``
   vlnggen names its library after the first source that ends in ``.v``, and the sources are ``.sv``. The Makefile passes the wrapper through a link ``build/trim_cosim.v``, which Verilator still reads as SystemVerilog.

Icarus 12 crashed on ``disable fork``
   The older ``vvp`` in /usr/bin stopped on an assertion with ``fork``/``join_any`` and ``disable fork``. The testbench waits for DONE in a bounded loop instead.

Automatic variables in ``always`` blocks
   Icarus rejects them, so the testbench keeps them at module level.

``>`` in an ngspice ``let``
   Inside ``.control``, ``>`` redirects output to a file. The check deck compares with ``gt``.

Latch and switches
------------------

Latch hysteresis over 10 mV
   At -10 mV of input the first latch still decided that INP was above INN. The NAND gates sat directly on the StrongARM outputs, so the load of each output depended on the last decision. Each output now drives two inverters before the NAND latch.

Latch offset sigma near the limit
   The first latch had a 24u/1.2u input pair, an 8u/0.45u tail and cross-coupled pairs at L = 1u, and gave 4.03 mV over 8 samples. The kit's length mismatch on short devices at high overdrive dominated (a 3 nm change on M1 alone moved the offset by 1.2 mV). A weak 2u/2u tail and L = 2u on every pair bring the sigma to 1.2 mV with 64 um2 inputs.

Kickback onto VMID
   With 64 um2 inputs the latch kicked 26 mV onto the 10 pF at INN at ff_cold. The input pair is now 16u/2u (32 um2 each), which halves the kickback and leaves a sigma of 1.53 mV over 30 samples.

Timestep too small at a strobe edge
   Three of about fifty latch runs stopped with 'timestep too small' at node INN at the start of a strobe edge, with either solver, after steps of 50 ns. No circuit cause was found. The latch testbench limits the step to 10 ns, and every run since has finished. The whole-circuit testbenches already step at most 20 ns.

Latch budget
   The latch testbench ramps up and back down. Over 30 samples at tt the rising and falling flips are one ramp step (0.2 mV) apart in every sample, so any hysteresis is below the testbench's resolution. The centre of the two flips has a signed mean of -0.24 mV over the samples. The trim budget carries the mean plus half the hysteresis, 0.34 mV at OUT, as 0.02 mV input-referred, because the latch offset is divided by the gain of 16.
   On the extracted latch the same 30 samples give a sigma of 1.73 mV, a hysteresis of 0.2 to 0.4 mV (mean 0.29 mV) and a signed mean centre of -0.13 mV, so the budget's term is 0.28 mV at OUT, 0.02 mV input-referred. The model now fits the latch's centre at each corner from a nominal ramp (benches/model/latch.sp) and keeps the 1.73 mV sigma, the tt figure, at every corner.

Layout
------

Rz failed LVS when bent
   Rz was given as one straight rppd of l = 160u, and the drawn resistor is bent into six stripes. Magic measured the bent body's centre line (169.18 um) against 160 um. The schematic now gives the PCell's own l = 24.03u, b = 5 and ps = 1u, which the model sums to the same 160.02 um.

rppd PCell crashed with some bends
   The kit's rppd PCell stopped with a NameError or UnboundLocalError for b = 2 and b = 4 with ps of 0.39 um or more, b = 3 with ps of 0.39 to 0.4 um, and b = 5 with ps = 0.5 um. Rz uses b = 5 with ps = 1 um, which draws correctly.

pSD spacing between tie pieces
   A 0.3 um gap in Activ between ptap columns and strips in second_stage left 0.24 um between their pSD shapes (pSD.b asks 0.31 um). The gaps are now 0.4 um.

Metal1 gap at the ring corners
   In diff_pair the Metal1 that joins the ring's corner ties began 0.23 um past the end of the horizontal tie's Metal1 (M1.b). The link now overlaps the tie's Metal1.

Stacked Via2 on the tail drains
   A Metal1 to Metal3 via stack sat on the riser's own Metal2 to Metal3 stack (V2.b). The drain now goes up to Metal2 only and the riser provides the Via2.

Uneven wire load on the input pair
   With the TAIL bus beside the VP bus, VP carried 17.1 fF to TAIL against 14.9 fF on VN. TAIL now runs on the row's centre line, which gives 15.3 fF against 14.9 fF.

Resistor pitch in the array
   The SalBlock rules allow rppd units either abutting or at least 0.82 um apart. The units sit 0.9 um apart (1.5 um pitch), clear of the exact abutment case.

Wiring figure of the array
   pex reports 550.6 fF of wiring for feedback_array, of which 519 fF sits on the 35 unconnected nets that Magic gives the resistor bodies. The signal nets carry 31.8 fF. Each R2 string carries 0.226 pF extracted against 0.207 pF unwired.

CMRR spread moved after extraction
   With the extracted array the worst of 12 CMRR samples at tt fell from 69.0 dB to 66.6 dB, while the circuit without mismatch reads 93.05 dB in both views. Extraction renumbers the devices, so each seed draws its mismatch onto other devices. The worst sample still meets 60 dB.

cm_window lost its device probes
   The hand-formula lines read @n.xpair.xm1 and @n.xpair.xm5, which the extracted pair does not have, and ngspice stopped. TAIL and MIRROR are labelled in the drawn pair, and the testbench prints node voltages only.

One-point AC sweep left a measure empty
   ``meas ac ... find ... at=10`` on ``ac lin 1 10 10`` found nothing, because a single point has no interval. The pair testbench sweeps ``ac dec 5 1 100`` and reads 10 Hz from it.

Pair and load rows ended on one device
   In diff_pair the pair row (ABBA three times) and the load row (ABBA) put both end fingers on M1 and M3, and the dummies were separate one-finger PCells on their own Activ, so only M1 and M3 saw the diffusion edge. Each row is now one diffusion with a dummy finger at each end, and each tail half has its own dummies. ``signoff extract signoff/diff_pair.toml diff_pair`` gives as = ad = 4.75 pm2 on every one of the 24 pair fingers and 8 load fingers, and LVS matches. The pair's dummies have their gates and outer strips on TAIL, because a gate on VSS would leave a device from TAIL to VSS that the schematic does not have.

Leftover junction area on a dummy
   Magic puts the area of a node that it cannot give to a finger on one device of that node. In the extracted pair one TAIL dummy carries 70.3 pm2 and one VDD dummy 75.7 pm2, which are not drawn. That is about 80 fF of junction on TAIL at zero bias. closed_loop, loop_gain and cm_window at tt gave the same figures as with the earlier drawing, so it is left.

Ladder ties landed in the transistor row
   The ladder script offset every device by the 6 um height of the transistor row. At the mirrored bottom end this moved the 1 um tie strip into the NMOS row, which gave contact-over-gate DRC errors and an LVS short of VREFH, VREFL and VSS to the substrate. Each device is now placed by its own height.

ThickGateOx gap at the ladder's termination gate (TGO.e)
   The two-finger termination PMOS left its ThickGateOx 0.47 um from the leg PMOS beside it, against 0.86 um. One ThickGateOx shape now covers each whole PMOS row.

Metal islands under minimum area (M1.d, M2.d)
   In the ladder an exact float comparison missed a strip that already sat under its vertical line, so a 0.09 um2 piece of Metal2 was drawn where a stacked via belonged. The comparison now has a 1 nm tolerance. In the latch, nets with a single pin (SA, SB) got a 0.4 um Metal2 track, and every track is now at least 0.6 um long. In level_up the pad on the 1.2 V gate was 0.089 um2, and gate pads now start 0.2 um below the contact centre.

No room for a contact on the 0.13 um gates
   level_up's sg13_lv input inverter has gates too short for a contact between its strips. The gate poly is taken 0.7 um to the side before its contact.

Latch offset from its own wiring
   The first drawn latch read -1.6 mV of offset with no mismatch, so its 1 mV decision testbench never saw Q rise. The channel gave OP 4.5 fF to CLK against 0.7 fF on ON, and the L = 2 um poly stubs made INN heavier. Lengthening the tracks made it -3.8 mV, because 1.1 fF on XN alone moves the offset by 2.2 mV. The gates are now contacted at the row edge with Metal1 to the track, the cross-coupled pairs are interdigitated as mirror images, and the tracks of each net pair are nested in reversed order in the two channels. The extracted pairs carry 27.9 and 27.3 fF (OP, ON), 15.4 and 15.7 fF (XP, XN) and 9.1 and 9.3 fF (SETB, RESETB), and the offset with no mismatch is within the 0.2 mV ramp step, as on the schematic.

The switch testbench found no figure
   ``meas ... find v(brp,brn)`` in the input_short testbench failed at every corner with 'no such vector', because meas takes a vector and not a differential expression. The difference is now made into a vector with ``let`` first.

Power-down pull-up spaced too close to its tap
   In the first drawing of the second stage's PMOS pull-up, the source bar stopped 0.12 um from the Metal1 of the well tap beside it, under the 0.18 um of M1.b, so DRC failed and the source was left off VDD. The bar now runs onto the tap's Metal1, and the block's own sign-off passes.

Simulation time
---------------

Whole-circuit run over its 45 s budget
   With the core extracted, the function testbench at tt took 44 to 54 s of CPU time on one thread (three runs of the same deck with ngspice alone), against 25 s for the same deck with the core from its schematic. Magic extracts every finger as its own device, so the pair, the load, the tail and the second stage grow from 7 devices to 90, and the time goes into evaluating them. The drawn matching needs the separate fingers, so the budget is exceeded rather than the layout changed. The CI time, which the budget served, is stated in the README.

Whole-circuit run over its 45 s budget with every block drawn
   With all nine cells extracted the function testbench at tt took 62.3 s of analysis time on one thread in ``signoff sim``, and 63.2 s as a copy of the same deck in ngspice alone. Runs with one cell put back to its schematic, four at a time on this machine, took 39.5 s without the extracted ladder, 42.2 s without input_short, 44.6 s without level_up and 45.8 s without the latch, all with the same figures. The ladder costs the most. Its rppd bodies become 24 floating nets with their own capacitance, worth about 8 s in a run with the sparse solver, and its gates grow from 42 instances to 81 fingers. The remedy tried was KLU in place of the sparse solver, in the whole-circuit fixture alone, because KLU breaks .noise. The copy of the deck then took 46.2 s and ``signoff sim`` 45.7 s, with the same error and code, which is still 0.7 s over the budget. The trim, function, supply and forced-offset testbenches keep KLU.

Whole-circuit run within its budget on the macro
   On the assembled macro, with the bias block's series rppd deleted, the function testbench at tt took 39.3 s and 39.1 s of analysis time in two runs of ``signoff sim`` on one thread, with the same error and code as before. The budget of 45 s is met.

Model
-----

Ad1 taken from the figure it was compared with
   The model fitted gm1 as the measured Ad1 over the pair's output resistance, so Ad1 = gm1 (ro2 || ro4) gave back the measured Ad1 and was never tested, and a model with Ad1 halved still agreed on gain error. The devices deck now copies each amplifier device at its node voltages from the amplifier deck and reads gm and gds from it. The model's DC loop gain agrees with the loop_gain testbench within 0.004 dB at every corner (model bench, the four corners, core extracted).

CMRR formula pessimistic
   CMRR = 2 gm1 gm3 ro5 (ro2 || ro4) gives 101 to 103 dB for the amplifier, and the amplifier deck's own common-mode step gives 113 to 118 dB at the four corners (transistor_amp_cmrr_db in the model bench). The formula assumes that OUT1 follows MIRROR, and OUT1 moves about a third as much. With no mismatch the front end's common-mode gain is mostly the array's ratio error, so the model's front-end CMRR reads 1.9 to 2.6 dB below the cmrr testbench. The model_cmrr row holds the model within 3 dB below and 0.5 dB above the transistors.

The amplifier's CMRR term escaped its row
   That term was a third of the array's, so a factor of 2 in gm3, ro5 or gm1 moved model_cmrr by only 1.2 dB, inside its band. With matched halves OUT1 does follow MIRROR, but in the transistors the small differences between the halves (OUT1 16 mV below MIRROR, and the offset that the deck's servo sets) outweigh the matched term and oppose it at every corner. The model now solves the currents at the tail, MIRROR and OUT1 with each device at its own operating point, and the devices deck computes the differences between the halves inside ngspice, because they lie below the six digits that echo prints. The new row model_amp_cmrr holds it within 1 dB of the amplifier deck, and read +0.02 to +0.19 dB over the four corners in model bench runs.

The loop-gain testbench read its DC gain above the pole
   loop_gain printed loop_dc_db at its first point, 100 Hz, but the open loop's dominant pole sits near 200 Hz at tt, so the figure was 0.8 dB below DC. The sweep now starts at 1 Hz.

Assembly
--------

The latch testbench took three minutes a sample on the macro
   Moved onto the extracted macro, the latch testbench's ramp of 400 strobes (0.2 mV a strobe) took about 110 s a sample on the schematic, and 40 strobes still took 192 s at tt extracted, about 5 s a strobe with the whole front end in the matrix. Its 30 samples would have added about 12 minutes to CI. The testbench now searches VMID by successive approximation, nine strobes with steps halving from 6.4 mV, and reads where the decision flips within 25 uV. A sample takes 42 s at tt extracted.

The common-mode window took three minutes on the macro
   The pair's inputs are inside the macro, so the window is now found from Tian's DC loop gain at a walk of bridge common modes, with the loop cut at OUT in the netlist. In 20 mV steps the walk took longer than four minutes at ss_cold extracted. It now walks in 40 mV steps and interpolates the 1 dB point, which took 2.9 minutes.

kit_rules missed two wide lines side by side
   The planted fault that runs OUT beside VMID, two 0.5 um Metal4 lines 0.22 um apart, read no wide-metal fault. The separation check between the metal and its wide part let each wide line's own edge shield its wide neighbour, so only a wide line beside a narrow one was ever found. Shielding is now off, each pair of facing edges is counted once, and a test of two wide lines side by side is added. Every block and the macro still read no fault.

Rows before and after the assembly
   The table gives each row's worst figure over its corners and samples in the clean-clone CI run on commit 6473adf, with the nine blocks extracted one by one and the wires between them as estimated loads, and in the whole sign-off run of the assembled macro, on its flat extraction. The bias block lost its series rppd between the two runs. The mismatch rows draw their samples onto other devices in the flat netlist, so their figures move with the draw as well as with the wiring.

   .. list-table::
      :header-rows: 1

      * - Row
        - Blocks one by one
        - Assembled macro
      * - gain_error
        - 0.280 % (ff_cold)
        - 0.280 % (ff_cold)
      * - bandwidth
        - 500 kHz (ss_hot)
        - 500 kHz (ss_hot)
      * - phase_margin
        - 69.7 deg (ff_cold)
        - 70.3 deg (ff_cold)
      * - incremental_gain
        - 0.119 % (ss_cold)
        - 0.119 % (ss_cold)
      * - cm_window_low, cm_window_high
        - 1.02 V, 1.89 V (ss_cold, amplifier alone with a servo)
        - 0.761 V, 1.99 V (ss_cold, loop gain in the macro)
      * - supply_current
        - 124 uA (tt)
        - 124 uA (tt)
      * - trimmed_offset
        - 0.513 mV (tt)
        - 0.314 mV (tt)
      * - offset_before_trim
        - 0.877 mV (ss_hot)
        - 1.36 mV (ff_cold)
      * - latch_offset_sigma
        - 1.73 mV (tt, ramp of 400 strobes)
        - 1.82 mV (tt, search of nine strobes)
      * - cmrr
        - 67.7 dB (ss_hot)
        - 68.9 dB (ss_hot)
      * - function_typical, function
        - 0.195 mV (tt), 0.290 mV (ff_cold)
        - 0.195 mV (tt), 0.290 mV (ff_cold)
      * - noise
        - 53.6 nV/rtHz (ss_hot)
        - 53.6 nV/rtHz (ss_hot)
      * - sleep_current, wake_time, error_after_wake
        - 2.60 nA, 2.98 us (ss_hot), 0.290 mV (ff_cold)
        - 2.60 nA, 2.98 us (ss_hot), 0.290 mV (ff_cold)
      * - model_agreement, model_loop_gain
        - 0.0003 pp, 0.004 dB
        - 0.0003 pp, 0.004 dB
      * - model_cmrr
        - -2.57 dB (ff_cold, the earlier equation)
        - -0.55 to -0.16 dB (the equation of model_amp_cmrr)

   The rows that read the same to the digits given are set by the resistor ratio, the bias currents and the second stage, which the wiring's 3.19 pF hardly touches. In the macro's extraction (``signoff extract signoff/front_end.toml front_end``) the wiring capacitance on VN and VP is 132 fF and 134 fF, the blocks' own wiring included, against the 1.44 pF of the pair's gates, and 177 fF on OUT against its 10 pF load.

Characterisation
----------------

The open-loop gain read 14 dB high from one injection
   The loop_gain testbench first took the amplifier's open-loop gain as OUTA over VP - VN in the voltage run of Tian's method, and read 105.6 dB at tt against 66.9 dB of loop gain and a feedback factor of 0.0588 (-24.6 dB). That run's return ratio counts the second stage's output resistance against the load and the array, which made OUTA over OUT 5.1 times the loop gain. The testbench now divides the loop gain of both runs by the feedback factor, VN - VP over OUT, and reads 91.5 dB at tt.

Chopped mode
------------

The clock's phases were 2.4 to 4.8 ns apart
   The first cut of chop_clock delayed each phase's release of the other with long-channel inverters, which gave 2.4 to 4.8 ns between the phases against at least 10 ns (chop_clock testbench). Each phase now releases the other through 73 kOhm of rppd into 0.28 pF of thick-oxide gate, which gives 20.6 to 24.4 ns over the corners on the extracted cell. The kit's MIM capacitor needs Metal5 and TopMetal1, which the cell leaves free for the macro's wiring.

The clock drew 0.98 uA at ff_cold
   With 0.45 um inverters after the RC, both devices conducted while the slow edge passed the threshold. Inverters of 2 um channels take the clock's supply current at 62.5 kHz to 0.42 uA at ff_cold (clock_supply row).

The rppd PCell stopped for some bend settings
   The kit's rppd PCell stopped with an undefined name for b=8 with ps=0.4u and for b=7 with ps=0.4u. Every spacing from 0.36 to 0.67 um with more than two stripes failed. The clock's resistors use ps=0.18u with an odd number of bends, which extracts with the PCell's own parameters.

G2 saw twice G1's coupling to P1
   Magic couples wires up to 8 um apart, so the lower of the two crossing tracks in chopper_in saw the phase tracks across the empty middle of the cell, 0.308 fF from P1 to G2 against 0.145 fF to G1. Two VSS tracks on Metal2 now shield the crossing, and the extraction gives 0.152 and 0.145 fF.

The trim logic outgrew the flow's die
   With the second code, the mean and the chopping clock the logic grew from 26 to 48 flip-flops and 5,361 um2 after synthesis, and placement stopped at 101 % utilisation of the 120 x 120 um die. The die is now 160 x 160 um on the same track grid, at 40 % utilisation.

The chopper's residue was over 30 uV at three corners
   On the extracted macro the chopper_residue testbench read 27.5 to 40 uV over the corners, growing with OUT (17, 29 and 40 uV at ss_hot for Vd of -40, 0 and +40 mV). It followed M6's current above eight times M4's, 1.9 uV for each uA, because at each swap the drains of M1 and M2 move by Vsg6 - Vsg3. M7 sank 80 uA and the load 16.5 uA more with OUT at VMID. M7 now sinks 13 bias units in sixteen fingers of 16.25 um, so M6 runs at eight times M4's current with OUT at VMID, and the residue is 16.1 to 19.4 uV. The phase margin at ff_cold moved from 70.3 to 69.1 deg and the step's overshoot from 0.62 to 1.09 %.

Operating points of the macro at the cold corners
   With the choppers and their clock in the macro, ngspice's Newton solve of the operating point fails at ss_cold and ff_cold, and the run continues from its transient operating point (the closed_loop testbench's log). The schematic and the clock alone converge directly. The figures agree with the schematic's, and the chopped-mode decks start with ``option noopiter``, which reaches the same point faster. The cause was not traced further.

The residue testbench stopped at a CHOPCLK edge
   With a 50 ns step limit the residue deck stopped with a time step too small at tt and ff_cold on the clock's edges. It now runs with a 20 ns limit.

ngspice lost the drift testbench's results between operating points
   A vector made with ``let`` belongs to the plot of the last analysis, so each ``op`` of the search dropped the results before it. The drift deck keeps them in control-language variables, clears the code sources before each search, and prints its figure only when every read ran.

Planted faults
--------------

A 16-unit reference string slipped past the gain row
   The planted fault that adds a sixteenth unit to the reference string was first aimed at the gain_error row, and left the gain error between 0.11 % and 0.32 % over the four corners, inside the 1 % limit. The same slip takes CMRR to 49 dB at tt, so the fault is aimed at the cmrr row.

The reference-string fault no longer applied once the array's wire loads left the netlist
   The patch now adds the sixteenth unit in the netlist writer, its netlist and the layout script together, and the fault's build redraws the array, so the extracted array still matches its schematic and the cmrr row fails (48.4 to 49.9 dB over the samples at tt).

Two fault builds redrew the core at once and one lost its PCells
   In a clean-clone CI run the reference-string fault was not caught. Its ``make layout`` ran beside the tie-strip fault's, and the kit's PCell library writes its preprocessed modules into the temporary folder under fixed names, so one KLayout run deleted the other's file and stopped. The stale array GDS that the copy already held was then simulated, and the cmrr row passed. Each block is now drawn with its own TMPDIR, and the old GDS is removed before the script runs, so a failed drawing fails the build.

A pull-down on the wrong side of NBIAS slipped past the sleep row
   The first power-down fault tried put the drain of bias_mirrors' NBIAS pull-down on VSS, so that NBIAS floats in power-down. With IREF's source off nothing charges NBIAS, so the diode discharges it by itself, and the powerdown testbench read 17 nA asleep at tt, inside the 100 nA limit. The fault is now the second stage's pull-up with its drain on OUT in place of OUT1, which holds OUT at VDD against the load and the array and took the sleep current to 33.9 uA at tt.

A strobe line beside the amplifier's inputs slipped past the whole-circuit rows
   The macro's planted fault was first to be a switching line run along a high-impedance net. On the schematic at tt, a 20 fF capacitor from STROBEH to VN left the function row at 0.195 mV and code 52, as without it, because the 1.44 pF of the pair's gates takes the kick. A capacitor from STROBEH to OUT1 gave 0.195 mV with 20 fF and 0.342 mV (one code lower) with 60 fF, against the 1.9 mV limit. So the fault is OUT's line run 0.22 um beside VMID's on Metal4, which the DRC deck and LVS pass and the wide-metal rule row catches.

The reference-string fault broke the macro's wiring
   The first sign-off of the assembled macro caught the sixteenth-unit fault with a CMRR of 7.6 dB, not 49 dB. The extra unit in the middle of the array moved every pin of the array by 0.75 um and the string's end to the array's top, so the macro's wires missed the pins, and the macro no longer matched its schematic. The patch now draws the unit in place of the right-hand dummy, so the array keeps its size and pins, and moves the macro's REF wire to the top end. The patched macro matches its schematic, and the cmrr testbench read 49.1 dB at tt with no mismatch.

A widened input switch needed a drawing to match
   The planted chopper fault widens the switch that joins VP to G2 in phase 1 to three times the others. In the schematic that is one wider device, and the drawing adds four fingers of each type beside the chopper's right arm in parallel with it, so the extracted cell still matches its patched schematic and the residue row sees the slip on the macro.

A shorted nulling resistor slipped past the phase-margin and settling rows
   With Rz shorted in the second stage's schematic and drawing, the zero moves into the right half-plane, but the phase margin stayed at 56.4 deg at ff_cold (limit 55) and the 0.96 V step settled within 1.82 to 2.03 us over the corners (limit 5 us). The step's overshoot rose from 0.62 % at most to 1.7 to 10.7 %, so the step_overshoot row holds the loop's damping at 2 %, and the fault (tests/faults/rz_shorted.patch) is aimed at it.

Records and plots
-----------------

The trim testbench ran twice when it wrote its waveforms
   Adding a ``.control`` block with ``run`` and ``wrdata`` to benches/trim.sp for the trim plot made ngspice run the .tran line again after the block, which doubled the testbench's time. The block now ends with ``quit``.
