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

``make imbalance`` runs the trim testbench at each corner with a balanced bridge and with a 10 mV bridge zero offset through the whole run (vd_zero), on the schematic with no mismatch. The residual (residual_mv) is the input-referred error left after TRIM is released, signed, with the bridge's own zero offset taken out.

.. list-table::
   :header-rows: 1

   * - Residual (mV)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Balanced bridge
     - +0.20
     - +0.19
     - +0.19
     - +0.21
   * - 10 mV imbalance
     - -0.30
     - -0.30
     - -0.30
     - -0.32

The imbalance moves the residual by one code (0.5 mV) at every corner. input_short leaks Ron/(Ron + 2 kOhm) of the imbalance into the search, about 0.14 mV at its 28.7 Ohm at ss_hot. With no mismatch the amplifier sits 0.05 mV from a code boundary, so that leak is enough to move the search by one code. The residual stays within half a code of the ideal either way.
