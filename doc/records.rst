Recorded runs
=============

Runs that are too long or too many for CI are make targets. Their results are kept here, failures too, with the command that made them. Every table below was made before the nine blocks were assembled into the macro, with each block extracted on its own and the wires between them as estimated loads in cells/front_end.sp. A target whose testbench instantiates front_end now simulates the macro, and no table has been made again since.

Trim ladder transfer
--------------------

``make ladder`` steps the trim ladder through all 128 settings (six bits and the half-step leg) at each corner, with every bit driven through its level_up cell and REF loaded by the 15-unit reference string. The table was first made from the schematic, and the run with every block from its extracted layout gave the same figures to the digits shown. An LSB is 4 mV at REF. code32_mv is REF at code 32 with the half-step leg off, against VMID.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Largest step error (LSB)
     - 0.080
     - 0.070
     - 0.072
     - 0.091
   * - Largest INL (LSB)
     - 0.142
     - 0.115
     - 0.113
     - 0.165
   * - Smallest step (LSB)
     - 0.939
     - 0.942
     - 0.939
     - 0.934
   * - code32_mv (mV)
     - -0.15
     - -0.31
     - -0.41
     - -0.08

Every step is positive at every corner, so the search sees a monotonic ladder.

Trim with an unbalanced bridge
------------------------------

``make imbalance`` runs the trim testbench at each corner with a balanced bridge and with a 10 mV bridge zero offset through the whole run (vd_zero), with no mismatch. The table was first made with only the amplifier core drawn, and the run with every block from its extracted layout gave the same figures to the digits shown. As in every trim run, the ladder references sit 160 mV above VMID, so the search starts 10 mV off. The residual (residual_mv) is the input-referred error left after TRIM is released, signed, with the bridge's own zero offset taken out.

.. list-table::
   :header-rows: 1

   * - Residual (mV), final code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Balanced bridge
     - +0.23, 12
     - +0.22, 12
     - +0.22, 12
     - +0.24, 12
   * - 10 mV imbalance
     - -0.27, 11
     - -0.26, 11
     - -0.26, 11
     - -0.28, 11

The imbalance moves the search by one code (0.5 mV) at every corner. input_short leaks Ron/(Ron + 2 kOhm) of the imbalance into the search, about 0.13 mV at the 26.2 Ohm that the model bench fits at ss_hot (switch_ron_ohm, and the same figure from input_short's own testbench in ``signoff run signoff/input_short.toml``). With no mismatch the amplifier sits near a code boundary, so that leak is enough to move the search by one code. The residual stays within half a code of the ideal either way.

Crossing corners
----------------

``make crossings`` runs each block's shortest testbenches once at the crossings of the specification's ranges that the four sign-off corners leave out. The corners are in records/crossings.toml, which includes the sign-off configuration, so every block is simulated from its extracted layout, with no mismatch. The table below is from the run with all nine blocks drawn. Slow and cold at 3.0 V is the sign-off corner ss_cold, so slow and cold is run here at 3.6 V. Fast and hot at 3.6 V (ff_hot_hv) is where leakage is highest, so it was added with the power-down mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - ss_cold_hv
     - ss
     - 3.6
     - -40
     - wcs
   * - ff_hot_lv
     - ff
     - 3.0
     - 85
     - bcs
   * - ss_fast_passives
     - ss
     - 3.0
     - 85
     - bcs
   * - ff_slow_passives
     - ff
     - 3.6
     - -40
     - wcs
   * - sf_hot_lv
     - sf
     - 3.0
     - 85
     - wcs
   * - fs_cold_hv
     - fs
     - 3.6
     - -40
     - bcs
   * - ff_hot_hv
     - ff
     - 3.6
     - 85
     - bcs

Every testbench ran and every row that it carries was met at every crossing. The figures below were copied by a short script from the logs that ``make crossings`` leaves in build/crossings/. The six older columns are from the run with all nine blocks drawn before the power-down devices were added. The ff_hot_hv column and the power-down rows of every column are from runs with the power-down devices drawn in bias_mirrors and second_stage. The cmrr and latch testbenches carry their rows with mismatch samples, which the crossings leave out, so their figures here have no row to meet.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_fast_passives
     - ff_slow_passives
     - sf_hot_lv
     - fs_cold_hv
     - ff_hot_hv
   * - Gain error (%)
     - 0.119
     - 0.247
     - 0.248
     - 0.120
     - 0.145
     - 0.281
     - 0.246
   * - -3 dB bandwidth (kHz)
     - 753
     - 702
     - 663
     - 804
     - 507
     - 1044
     - 717
   * - Phase margin (deg)
     - 75.5
     - 74.7
     - 75.5
     - 74.3
     - 79.2
     - 70.0
     - 74.7
   * - Incremental gain deviation (%)
     - 0.120
     - 0.276
     - 0.277
     - 0.121
     - 0.147
     - 0.307
     - 0.277
   * - Common-mode window, low (V)
     - 0.664
     - 0.611
     - 0.794
     - 0.488
     - 0.650
     - 0.596
     - 0.677
   * - Common-mode window, high (V)
     - 2.291
     - 1.992
     - 1.971
     - 2.305
     - 1.998
     - 2.282
     - 2.414
   * - Supply current (uA)
     - 126.2
     - 122.6
     - 122.0
     - 127.0
     - 122.2
     - 126.8
     - 126.4
   * - CMRR, no mismatch (dB)
     - 95.4
     - 90.8
     - 88.0
     - 97.3
     - 91.1
     - 94.9
     - 92.9
   * - Latch rising flip (mV)
     - 0.2
     - 0.2
     - 0.0
     - 0.2
     - 0.0
     - 0.2
     - 0.2
   * - Latch falling flip (mV)
     - -0.2
     - -0.2
     - -0.2
     - -0.2
     - -0.2
     - -0.2
     - -0.2
   * - Ladder largest step error (LSB)
     - 0.074
     - 0.088
     - 0.086
     - 0.074
     - 0.071
     - 0.091
     - 0.089
   * - Ladder smallest step (LSB)
     - 0.944
     - 0.934
     - 0.930
     - 0.946
     - 0.944
     - 0.933
     - 0.935
   * - Whole circuit error at +-40 mV (mV)
     - 0.228
     - 0.270
     - 0.261
     - 0.232
     - 0.233
     - 0.288
     - 0.266
   * - Whole circuit final code
     - 52
     - 52
     - 52
     - 52
     - 52
     - 52
     - 52
   * - Noise at 10 kHz (nV/rtHz)
     - 42.2
     - 49.0
     - 49.5
     - 41.9
     - 53.5
     - 38.6
     - 48.9
   * - Sleep current from VDD (nA)
     - 1.55
     - 6.13
     - 2.37
     - 1.82
     - 3.54
     - 1.23
     - 8.22
   * - Logic current from VDDL asleep (nA)
     - 0.02
     - 47.8
     - 0.72
     - 0.61
     - 13.2
     - 0.09
     - 47.8
   * - Wake-up time (us)
     - 1.96
     - 1.98
     - 2.24
     - 1.66
     - 2.86
     - 1.70
     - 1.86
   * - Error after waking (mV)
     - 0.133
     - 0.270
     - 0.261
     - 0.136
     - 0.117
     - 0.288
     - 0.266
   * - Error change over the sleep (mV)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

With no mismatch the latch flips within one ramp step (0.2 mV) of zero, which is the testbench's resolution. The noise figure at sf_hot_lv (53.5 nV/rtHz) is close to ss_hot's 53.6 nV/rtHz, so the stretch row's margin is set by the hot corners, whichever MOS is slow.

Asleep, VDD draws at most 8.2 nA, at ff_hot_hv, where leakage is highest. The level shifters' low side draws up to 48 nA from VDDL at the fast and hot corners, which the sleep row leaves out because VDDL is the logic's own supply.

Sleep with IREF's source on
---------------------------

``make sleep-with-iref`` runs the powerdown testbench at the four corners with IREF's source left at 5 uA through the sleep (iref_asleep), every block extracted and no mismatch. The source hangs from VDD in the testbench, so the sleep figure counts it, and the sleep row is missed on purpose. The target passes when that miss is the run's only one.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - VDD current asleep, IREF's source on (uA)
     - 5.0017
     - 5.0026
     - 5.0014
     - 5.0015
   * - Current from VREFH asleep (uA)
     - 7.60
     - 6.82
     - 6.97
     - 8.53
   * - Wake-up time (us)
     - 2.04
     - 2.96
     - 2.08
     - 1.66
   * - Error after waking (mV)
     - 0.195
     - 0.113
     - 0.130
     - 0.290

With the source on, the pull-down still holds NBIAS within a few millivolts of VSS, so the wake-up times are within 20 ns of those with the source off in the sign-off run.

Trim with a forced offset
-------------------------

``make forced-offset`` trims the whole circuit with an offset source in series with the gate of the pair's VP input (benches/forced_offset.sp, vos) at each corner, with no mismatch and with the ladder references centred on VMID. Every cell is simulated from its extracted layout and the logic runs through d_cosim. The same target then runs the model bench at that corner and the model's residue record (``python -m model.lervane residue``) for the same forced offsets, with the latch offset at the centre that the model bench fits at that corner (0 or -0.1 mV). The table was first made with only the amplifier core drawn and the latch centre fixed at -0.24 mV. The run with every cell extracted and the fitted centre gave the same figures to the digits shown. Each cell gives the residual in mV after TRIM is released, input-referred, and the final code, transistors first and model second.

.. list-table::
   :header-rows: 1

   * - Forced offset
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - +15 mV
     - +0.173, 0 / +0.153, 0
     - +0.199, 0 / +0.182, 0
     - +0.200, 0 / +0.183, 0
     - +0.142, 0 / +0.119, 0
   * - +14 mV
     - -0.381, 1 / -0.410, 1
     - -0.358, 1 / -0.383, 1
     - -0.357, 1 / -0.382, 1
     - -0.408, 1 / -0.442, 1
   * - -14 mV
     - +0.298, 62 / +0.310, 62
     - +0.267, 62 / +0.278, 62
     - +0.280, 62 / +0.292, 62
     - +0.333, 62 / +0.346, 62
   * - -15 mV
     - -0.254, 63 / -0.253, 63
     - -0.288, 63 / -0.287, 63
     - -0.274, 63 / -0.273, 63
     - -0.216, 63 / -0.215, 63

The model finds the transistors' code in all 16 runs, and its residual is within 0.034 mV of theirs. Offsets of +-15 mV are at the ends of the trim range. The search ends on code 0 or 63, and the residual is what the end code leaves, well within 1.5 mV. The trim range is about +-14.8 mV of amplifier offset, because the offset sees a noise gain of 17.3 during the search (model bench, trim_noise_gain at every corner). The 1.8 % of the nulled offset that returns when TRIM is released (returned_pct, 1.6 to 2.1 % over the corners in the model) is in every residual above.

Planted fault in the input legs
-------------------------------

tests/faults/input_leg_unit.patch draws R1a and R1b a whole unit long (l = 119.77 um) in the netlist writer, the netlist and the layout script, so the extracted array still matches its schematic. It forgets that the bridge's own 1 kOhm completes each input leg to 51 kOhm. The sign-off's faults check applies it to a copy and requires the gain_error row to fail. The figures below come from ``signoff sim signoff/lervane.toml model --corner tt`` in a copy with the patch applied and the three blocks drawn again, and from the same command on the product.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Product
     - With the fault
   * - Model gain error (model_gain_error_pct)
     - -0.047 %
     - -1.966 %
   * - Transistor gain error (transistor_gain_error_pct)
     - -0.048 %
     - -1.966 %
   * - Model agreement (gain_error_delta_pp)
     - 0.0003 pp
     - 0.0003 pp
   * - Noise gain after trim
     - 17.00
     - 16.69

The fault moves the model's gain error by 1.92 percentage points, past the 1 % limit, and the model follows the transistors. The closed_loop testbench on the same copy read a gain of 15.685 (1.966 % error) at tt.

Trimmed offset over temperature
-------------------------------

``make model-records`` fits the model at tt, trims 1,000 mismatch samples of the model at 27 C (seed 1), holds each sample's code and refits the blocks at each temperature through the model decks (``python -m model.lervane drift``). The samples ended on codes 28 to 35, and the nominal amplifier on code 32. The figures are from the model, with every block from its extracted layout in the fit decks and the latch's centre fitted at 27 C (0 mV). The mismatch of each device is held fixed in volts over temperature, so only the fitted gains, the array and the ladder move.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Amplifier's own offset (mV)
     - Nominal residual (mV)
     - Mean (mV)
     - Sigma (mV)
     - Worst (mV)
   * - -40
     - -0.033
     - +0.204
     - -0.010
     - 0.181
     - 0.578
   * - 0
     - -0.036
     - +0.201
     - -0.013
     - 0.181
     - 0.578
   * - 27
     - -0.037
     - +0.200
     - -0.015
     - 0.181
     - 0.579
   * - 85
     - -0.042
     - +0.195
     - -0.019
     - 0.181
     - 0.581

After a trim at 27 C the nominal residual and the mean move by 0.009 mV from -40 to 85 C, and the worst sample by 0.002 mV. The nominal amplifier sits 0.03 mV above the boundary between codes 31 and 32, so its residual is near the top of its half-code window. Note that the model has no temperature term of the mismatch itself, so a drift of the pair's threshold mismatch is not in these figures.

Pair gain across the common-mode window
---------------------------------------

``make model-records`` also fits the model at ss_cold and reruns its amplifier deck with the input common mode at the two edges of the cm_window row at ss_cold (1.02 and 1.89 V, from the sign-off) and at 1.5 V (``python -m model.lervane common-mode``). OUT is held at VDD/2 by the deck's servo, and every block is from its extracted layout.

.. list-table::
   :header-rows: 1

   * - Common mode (V)
     - Ad1 (V/V)
     - Ad1 (dB)
     - Output resistance at OUT1 (MOhm)
     - V(TAIL) (V)
     - Open-loop gain (dB)
   * - 1.02
     - 470.8
     - 53.46
     - 1.870
     - 0.270
     - 93.8
   * - 1.50
     - 419.5
     - 52.45
     - 1.603
     - 0.649
     - 92.8
   * - 1.89
     - 373.4
     - 51.44
     - 1.398
     - 0.962
     - 91.7

The pair's gain falls by 2 dB across the window, and the output resistance at OUT1 falls with it, because the drain-source voltage of the input devices shrinks as the common mode rises. The 1 dB edges of the cm_window row are where the open-loop gain has moved 1 dB from its value at VDD/2.

Noise spectrum
--------------

``make model-records`` also runs the model's spectrum record (``python -m model.lervane spectrum``) at tt and ss_hot. It takes the amplifier's input noise from .noise on the amplifier, adds 4kTR of each resistor with the bridge's 1 kOhm a side, and refers the sum to Vd. Beside it, .noise on the transistor closed loop at code 32 is divided by the closed-loop gain at each frequency. Both are estimates with the trim idle, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Frequency
     - tt amplifier at VP
     - tt model
     - tt transistors
     - ss_hot amplifier at VP
     - ss_hot model
     - ss_hot transistors
   * - 10 Hz
     - 482.9
     - 514.8
     - 514.8
     - 557.7
     - 594.5
     - 594.5
   * - 100 Hz
     - 138.9
     - 153.6
     - 153.6
     - 160.5
     - 177.3
     - 177.3
   * - 1 kHz
     - 42.3
     - 61.8
     - 61.8
     - 49.0
     - 71.4
     - 71.4
   * - 10 kHz
     - 17.7
     - 46.4
     - 46.4
     - 20.9
     - 53.6
     - 53.6
   * - 100 kHz
     - 13.6
     - 44.8
     - 44.8
     - 16.3
     - 51.8
     - 51.8
   * - 1 MHz
     - 13.5
     - 44.8
     - 45.5
     - 16.4
     - 51.8
     - 52.8

All densities are in nV/rtHz. The model agrees with the transistors within 0.03 % up to 100 kHz. At 1 MHz the loop gain has run out and the transistors read 1.6 % (tt) and 2.0 % (ss_hot) higher. The amplifier's flicker noise is the larger part below about 1 kHz. At 10 kHz the resistors are 83 % of the noise power at ss_hot (48.8 of 53.6 nV/rtHz), so the stretch row's margin rests on the passives.
