Recorded runs
=============

Runs that are too long or too many for CI are make targets. Their results are kept here, failures too, with the command that made them.

Trim ladder transfer
--------------------

``make ladder`` steps the trim ladder through all 128 settings (six bits and the half-step leg) at each corner, with every bit driven through its level_up cell and REF loaded by the 15-unit reference string. The figures are from the schematic. An LSB is 4 mV at REF. code32_mv is REF at code 32 with the half-step leg off, against VMID.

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

``make imbalance`` runs the trim testbench at each corner with a balanced bridge and with a 10 mV bridge zero offset through the whole run (vd_zero), with no mismatch. The amplifier core is simulated from its extracted layout and the other cells from their schematics. As in every trim run, the ladder references sit 160 mV above VMID, so the search starts 10 mV off. The residual (residual_mv) is the input-referred error left after TRIM is released, signed, with the bridge's own zero offset taken out.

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

The imbalance moves the search by one code (0.5 mV) at every corner. input_short leaks Ron/(Ron + 2 kOhm) of the imbalance into the search, about 0.14 mV at its 28.7 Ohm at ss_hot. With no mismatch the amplifier sits near a code boundary, so that leak is enough to move the search by one code. The residual stays within half a code of the ideal either way.

Crossing corners
----------------

``make crossings`` runs each block's shortest testbenches once at the crossings of the specification's ranges that the four sign-off corners leave out. The corners are in records/crossings.toml, which includes the sign-off configuration, so diff_pair, second_stage and feedback_array are simulated from their extracted layouts and the other blocks from their schematics, with no mismatch. Slow and cold at 3.0 V is the sign-off corner ss_cold, so slow and cold is run here at 3.6 V.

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

Every testbench ran and every row that it carries was met at every crossing. The figures below were typed from the logs that ``make crossings`` leaves in build/crossings/.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_fast_passives
     - ff_slow_passives
     - sf_hot_lv
     - fs_cold_hv
   * - Gain error (%)
     - 0.119
     - 0.247
     - 0.248
     - 0.120
     - 0.145
     - 0.281
   * - -3 dB bandwidth (kHz)
     - 753
     - 702
     - 663
     - 804
     - 507
     - 1044
   * - Phase margin (deg)
     - 75.5
     - 74.7
     - 75.5
     - 74.3
     - 79.2
     - 70.0
   * - Incremental gain deviation (%)
     - 0.120
     - 0.276
     - 0.277
     - 0.121
     - 0.147
     - 0.307
   * - Common-mode window, low (V)
     - 0.664
     - 0.611
     - 0.794
     - 0.488
     - 0.650
     - 0.596
   * - Common-mode window, high (V)
     - 2.291
     - 1.992
     - 1.971
     - 2.305
     - 1.998
     - 2.282
   * - Supply current (uA)
     - 126.2
     - 122.6
     - 122.0
     - 127.0
     - 122.2
     - 126.8
   * - CMRR, no mismatch (dB)
     - 95.4
     - 90.8
     - 88.0
     - 97.3
     - 91.1
     - 94.9
   * - Latch rising flip (mV)
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 0.2
   * - Latch falling flip (mV)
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
   * - Ladder smallest step (LSB)
     - 0.944
     - 0.934
     - 0.930
     - 0.946
     - 0.944
     - 0.933
   * - Whole circuit error at +-40 mV (mV)
     - 0.228
     - 0.270
     - 0.261
     - 0.232
     - 0.233
     - 0.288
   * - Whole circuit final code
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

The latch flips are one ramp step (0.2 mV) either side of zero with no mismatch, which is the testbench's resolution. The noise figure at sf_hot_lv (53.5 nV/rtHz) is close to ss_hot's 53.6 nV/rtHz, so the stretch row's margin is set by the hot corners, whichever MOS is slow.
