Design notes
============

Each failure met while the first cut of Lervane was built, with its cause and the fix that is now in the design. Figures are from schematic runs of the named bench.

Amplifier
---------

Noise over the stretch limit
   With M1 and M2 at 100u/1.5u the noise bench read 59.7 nV/rtHz at ss_hot, and the amplifier alone 32 nV/rtHz. Flicker noise of the input pair was about two thirds of the amplifier's noise power. M1 and M2 are now 300u/3u (900 um2 each), which brings the amplifier to 20.9 nV/rtHz and the bench to 53.6 nV/rtHz.

Phase margin lost to the larger input pair
   The larger pair puts 1.44 pF against the 48 kOhm at VN, and the loop_gain margin at ff_cold fell to 59.7 deg. Rz was raised from 2.5 kOhm to 20.7 kOhm, which places a left-half-plane zero near 2 MHz. The margin is now 69.9 deg at ff_cold with 16.7 dB of gain margin.

False operating point in the bias
   With NBIAS fed only through an rppd filter after the diode, one cm_window operating point settled with NBIAS at an absurd voltage, because NBIAS had no DC path of its own in the solver. The diode now sits on NBIAS and the rppd is in series from the IREF pin.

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

Planted faults
--------------

A 16-unit reference string slipped past the gain row
   The planted fault that adds a sixteenth unit to the reference string was first aimed at the gain_error row, and left the gain error between 0.11 % and 0.32 % over the four corners, inside the 1 % limit. The same slip takes CMRR to 49 dB at tt, so the fault is aimed at the cmrr row.
