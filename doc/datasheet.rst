Lervane bridge-sensor front end
===============================

Lervane amplifies the differential output of a resistive sensor bridge by 16 and nulls its own input offset with an on-chip successive-approximation trim. A Miller two-stage amplifier on sg13_hv devices sits in a four-resistor difference amplifier of rppd units, so the gain is set by a ratio of matched resistors and holds within 1 % over process, a 3.0 to 3.6 V supply and -40 to 85 C. The output drives 10 pF in parallel with 100 kOhm. At power-up a 6-bit R-2R ladder on the reference side of the difference amplifier is searched by a StrongARM latch and a small SystemVerilog state machine until the output sits at mid-supply with the bridge pins shorted, which leaves at most 1.5 mV of input-referred offset. Between reads the analog side can be put to sleep on the PD pin, where it draws nanoamperes from VDD and keeps its trim code. With the CHOP pin high the first stage is chopped at 62.5 kHz, which moves its flicker noise and its offset drift out of the band of a slowly read bridge.

The figures in this datasheet come from simulation on the IHP SG13G2 PDK. Every testbench of the sign-off is simulated on the flat extraction of the assembled macro, with the wires between the blocks as drawn, and each figure names the run that made it. The records of doc/records.rst were made before the assembly, with the blocks extracted one by one and the wires between them as estimated loads, and say so.

Block diagram
-------------

.. code-block:: text

    bridge ──BRP──┬── R1b ── VP ─(+)                 ┌── OUT ──> 10 pF || 100 kOhm
                  │                    amplifier ────┤
           input_short                               │
                  │                                  │
    bridge ──BRN──┴── R1a ── VN ─(-)── R2a (16 units)┘
                         VP ── R2b (15 units) ── REF <── trim_ladder <── trim logic
                                                                             ^
                         OUT ── strongarm_latch (against VMID) ──────────────┘

The output is OUT = REF + 16 (Vd + Vos), where Vd is the bridge's open-circuit differential voltage (the figure that a sensor datasheet gives in mV/V) and Vos is the amplifier's input offset. Each input leg is R1 (50 kOhm) plus the bridge's own 1 kOhm Thevenin resistance, and R2 is 816 kOhm on both sides. On the reference side the ladder's output resistance (51 kOhm) is the sixteenth unit of R2b.

Pins
----

Lervane is the front end (cells/front_end.sp) together with the trim logic (rtl/trim_sar.sv). The pins between the two, D5 to D0, HALF, TRIM, STROBE, DECISION and CHOPCLK, are internal.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Function
   * - BRP, BRN
     - input
     - Bridge terminals. The gain is specified against the bridge's open-circuit differential voltage for a bridge of 2 kOhm arms (1 kOhm Thevenin resistance a side).
   * - OUT
     - output
     - Amplifier output, REF + 16 (Vd + Vos). Rated for 10 pF in parallel with 100 kOhm to VSS.
   * - VMID
     - input
     - Mid-supply reference, VDD/2. The latch compares OUT with it during trim. Drive VMID from 1 kOhm or less with 10 pF to VSS, as the testbenches do. The latch kicks back onto it at every strobe, and through 100 kOhm with no capacitor the trim fails.
   * - VREFH, VREFL
     - input
     - Ladder references, VMID + 256 mV and VMID - 256 mV. They set the trim range and the output's zero.
   * - IREF
     - input
     - Bias current, 5 uA into the pin from VDD.
   * - CLK
     - input
     - Trim clock, 1 MHz, on VDDL.
   * - RSTN
     - input
     - Reset of the trim logic, active low, on VDDL. Reset loads code 32.
   * - START
     - input
     - Starts a trim on its rising edge, on VDDL.
   * - PD
     - input
     - Power-down, active high, on VDDL. It switches off the bias and the second stage, and the trim code and DONE are kept.
   * - CHOP
     - input
     - Chopped mode, active high, on VDDL. A trim started with CHOP high searches in both phases of the choppers (see Chopped mode).
   * - DONE
     - output
     - Asserted when the trim has ended and the code is held, on VDDL.
   * - VDD
     - supply
     - Analog supply, 3.0 to 3.6 V.
   * - VDDL
     - supply
     - Logic supply for the trim logic and the low side of the level shifters, 1.2 V +-10 %.
   * - VSS
     - supply
     - Ground and substrate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDD
     - 3.0 to 3.6 V
   * - VDDL
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Load on OUT
     - 10 pF in parallel with 100 kOhm
   * - Bridge
     - 2 kOhm arms, balanced within 10 mV during trim
   * - Input common mode
     - VDD/2, from the bridge's own supply

The simulated corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C), with the resistors and capacitors at their matching extremes (slow with the highest values, fast with the lowest). The crossings of these ranges are recorded in doc/records.rst.

Electrical characteristics
--------------------------

The table gives each figure as its lowest (min), its tt value (typ) and its highest (max) over the four corners, from the whole sign-off run of the last CI run recorded in the README, on the macro's flat extraction with no mismatch unless a row says otherwise. The rows with a limit are the project's own and hold at every corner (signoff/lervane.toml gives each one's reason). The Testbench column names the run. A step of 0.96 V at OUT is 60 mV of Vd. At this size the output does not slew, so the slew rows follow the closed-loop bandwidth, and the model bench compares the slew rate of Cc and of the load on a larger step (see the model rows below). The supply rows ripple the macro's VDD pin alone, with the bridge, VMID and the ladder references on quiet supplies. If your system takes the references or the bridge's excitation from VDD, that ripple reaches REF or the inputs as well.

.. list-table::
   :header-rows: 1
   :widths: 36 11 9 9 9 10 16

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Testbench
   * - Supply rejection from VDD at 10 Hz, input-referred
     - at least 70
     - 81.9
     - 91.5
     - 96.8
     - dB
     - psrr
   * - Supply rejection from VDD at 100 kHz, input-referred
     - at least 30
     - 36.1
     - 38.3
     - 40.9
     - dB
     - psrr
   * - CMRR at 100 kHz, bridge return driven, worst of 12 samples
     - at least 60
     - 65.0
     - 65.5
     - 65.9
     - dB
     - cmrr_ac
   * - Slew rate of a 0.96 V step, 20 to 80 %, rising
     - at least 1
     - 1.32
     - 1.82
     - 2.60
     - V/us
     - step
   * - Slew rate of a 0.96 V step, 20 to 80 %, falling
     - at least 1
     - 1.29
     - 1.77
     - 2.51
     - V/us
     - step
   * - Settling of that step to 0.1 %, rising
     - at most 5
     - 1.17
     - 1.36
     - 2.17
     - us
     - step
   * - Settling of that step to 0.1 %, falling
     - at most 5
     - 1.18
     - 1.35
     - 2.18
     - us
     - step
   * - Overshoot of that step, worse edge
     - at most 2
     - 0.00
     - 0.00
     - 1.09
     - %
     - step
   * - Output swing within 1 % of the ideal line, above VSS
     - at most 100
     - 1.4
     - 1.9
     - 2.1
     - mV
     - swing
   * - Output swing within 1 % of the ideal line, below VDD
     - at most 100
     - 10.3
     - 12.7
     - 17.5
     - mV
     - swing
   * - Overload recovery from +-150 mV to within 1 mV at OUT, worse polarity
     - at most 10
     - 2.27
     - 2.66
     - 3.53
     - us
     - overload
   * - Open-loop DC gain, loaded as in the front end
     - none
     - 89.5
     - 90.8
     - 92.1
     - dB
     - loop_gain
   * - Gain-bandwidth, open-loop gain times frequency at 10 kHz
     - none
     - 6.77
     - 8.79
     - 11.9
     - MHz
     - loop_gain
   * - Input-referred noise density at 1 Hz
     - none
     - 1,519
     - 1,816
     - 2,098
     - nV/rtHz
     - noise
   * - Input-referred noise density at 10 Hz
     - none
     - 430
     - 515
     - 594
     - nV/rtHz
     - noise
   * - Input-referred noise density at 1 kHz
     - none
     - 51.5
     - 61.9
     - 71.6
     - nV/rtHz
     - noise
   * - Input-referred noise density at 10 kHz (stretch row)
     - at most 55
     - 38.6
     - 46.6
     - 53.9
     - nV/rtHz
     - noise
   * - Input-referred noise, 0.1 to 10 Hz, rms
     - none
     - 3.29
     - 3.93
     - 4.54
     - uV
     - noise
   * - Input-referred noise, 0.1 to 10 Hz, peak-to-peak (6.6 times the rms)
     - none
     - 21.7
     - 26.0
     - 30.0
     - uV
     - noise

Sign-off rows
-------------

Every row of the specification is listed below with its limit, the worst figure over the corners (and mismatch samples, where a row has them) and the corner where it occurred. Unless stated otherwise, a figure comes from the whole sign-off run, ``signoff run signoff/lervane.toml``, of the last CI run recorded in the README, and the Source column says what was simulated: the assembled macro from its flat extraction, the Python model (model/), the RTL, or the drawn layouts.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 10 18 12

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Source
     - Testbench
   * - Closed-loop gain error against Vd, \|G/16 - 1\|
     - at most 1 %
     - 0.282 %
     - ff_cold
     - extracted
     - closed_loop
   * - -3 dB bandwidth, 10 pF || 100 kOhm
     - at least 200 kHz
     - 512 kHz
     - ss_hot
     - extracted
     - closed_loop
   * - Phase margin of the loop, array and load in place
     - at least 55 deg
     - 69.1 deg
     - ff_cold
     - extracted
     - loop_gain
   * - Incremental gain, OUT from 0.3 to 2.7 V
     - within 1 %
     - 0.117 %
     - ss_cold
     - extracted
     - linearity
   * - Input common-mode window, low edge (1 dB flatness)
     - at most 1.40 V
     - 0.759 V
     - ss_cold
     - extracted
     - cm_window
   * - Input common-mode window, high edge (1 dB flatness)
     - at least 1.60 V
     - 1.99 V
     - ss_cold
     - extracted
     - cm_window
   * - Supply current from VDD, trim idle, bridge excluded
     - at most 300 uA
     - 109 uA
     - tt
     - extracted
     - supply
   * - Input-referred offset after trim, 12 samples a corner
     - at most 1.5 mV
     - 0.331 mV
     - ff_cold
     - extracted, logic in d_cosim
     - trim
   * - Amplifier offset before trim, 12 samples a corner (stretch)
     - at most 16 mV
     - 1.01 mV
     - ff_cold
     - extracted
     - trim
   * - Latch input offset sigma, 30 samples
     - at most 4 mV
     - 1.83 mV
     - tt
     - extracted
     - latch
   * - Front-end DC CMRR against Vd, worst of 12 samples
     - at least 60 dB
     - 66.6 dB
     - ss_hot
     - extracted
     - cmrr
   * - Whole circuit after trim, error at +-40 mV, typical
     - at most 1.9 mV
     - 0.230 mV
     - tt
     - extracted, logic in d_cosim
     - function
   * - Whole circuit after trim, error at +-40 mV
     - at most 1.9 mV
     - 0.319 mV
     - ff_cold
     - extracted, logic in d_cosim
     - function
   * - Model gain error against the transistors
     - at most 0.2 pp
     - 0.0001 pp
     - ff_cold
     - model fitted to the extracted blocks, against the extracted macro
     - model
   * - Model DC loop gain against the loop_gain testbench (own row)
     - within 0.5 dB
     - 0.004 dB
     - ss_hot
     - model, devices' operating points
     - model
   * - Model front-end CMRR against the cmrr testbench, no mismatch (own row)
     - -3 to +0.5 dB
     - +0.59 to +0.96 dB, missed (signoff/pending)
     - every corner
     - model, devices' operating points
     - model
   * - Model amplifier CMRR against the amplifier deck, no mismatch (own row)
     - within 1 dB
     - -0.07 dB
     - ff_cold
     - model, devices' operating points
     - model
   * - Model amplifier gain-bandwidth gm1 / (2 pi Cc) against the gbw deck (own row)
     - -10 to +20 %
     - -5.6 to +15.3 %
     - every corner
     - model, devices' operating points
     - model
   * - Model slew rate min(I_tail / Cc, I_stage / C_out) against the slew deck's slower edge (own row)
     - 0 to +35 %
     - +4.6 to +25.0 %
     - every corner
     - model, devices' operating points
     - model
   * - Model trim yield, 1,000 samples within 1.5 mV (stretch)
     - at least 99 %
     - 100 %
     - every corner
     - model
     - model
   * - Input-referred noise at 10 kHz (stretch)
     - at most 55 nV/rtHz
     - 53.9 nV/rtHz
     - ss_hot
     - .noise on the extracted netlist
     - noise
   * - Trim logic testbench failures
     - 0
     - 0
     - none
     - RTL in Icarus
     - logic
   * - Trim logic offsets tried
     - at least 64
     - 214
     - none
     - RTL in Icarus
     - logic
   * - Unknown output bits after reset
     - 0
     - 0
     - none
     - RTL in Icarus
     - logic
   * - Route and DRC violations of the trim logic
     - 0
     - 0
     - none
     - OpenROAD flow
     - flow
   * - Worst setup slack, 1 MHz, 5 % derate
     - at least 0 ns
     - 496.876 ns
     - slow
     - OpenROAD flow, routed
     - flow
   * - Worst hold slack, 1 MHz, 5 % derate
     - at least 0 ns
     - 0.116 ns
     - fast
     - OpenROAD flow, routed
     - flow
   * - N+ areas beyond 20 um of a substrate tie (LU.b)
     - 0
     - 0
     - none
     - all twelve blocks and the macro
     - kit_rules
   * - Spacing faults beside wide metal
     - 0
     - 0
     - none
     - all twelve blocks and the macro
     - kit_rules

The model agreement row holds at every corner when the model's gain error is within 0.2 percentage points of the transistors' at the same corner. The two rows marked own row are the project's, not the specification's, as are the power-down rows (see Power-down). The model takes gm and gds of each amplifier device from its operating point, so Ad1 = gm1 (ro2 || ro4), the loop gain and the amplifier's CMRR are computed and never fitted to the figure that they are compared with. The textbook CMRR = 2 gm1 gm3 ro5 (ro2 || ro4) assumes matched halves and reads 102.8 dB at tt, where the amplifier deck's common-mode step gives 114.5 dB. The small differences between the two halves of the pair and its mirror outweigh the matched term, so the model solves the currents at the tail, MIRROR and OUT1 with each device at its own operating point, and the model_amp_cmrr row holds that within 1 dB of the amplifier deck. Stretch rows are printed and do not gate the sign-off.

Typical curves
--------------

The curves are made by ``make plots`` (doc/plots.py), which runs the named testbench with ``signoff sim`` at the named corner, with no mismatch, on the macro's flat extraction. They were last made before the chopped mode was added and M7 was resized to 65 uA, so their figures are those of that macro. The tables above are from the present one.

.. figure:: closed_loop_gain.png
   :alt: Closed-loop gain against frequency at the four corners

   Closed-loop gain against Vd. The gain at 100 Hz is 15.955 to 16.023 V/V and the -3 dB bandwidth 500 kHz (ss_hot) to 1,058 kHz (ff_cold). Testbench closed_loop at every corner.

.. figure:: loop_gain.png
   :alt: Loop gain and phase at tt and ff_cold

   Loop gain and phase, with the loop cut at OUT in the macro's netlist and the array and the load in place. At tt the loop gain is 66.9 dB at 1 Hz, below the open loop's dominant pole, and crosses 0 dB at 511 kHz with 76.1 deg of margin. At ff_cold it crosses at 673 kHz with 70.3 deg. Testbench loop_gain at tt and ff_cold.

.. figure:: linearity.png
   :alt: Incremental gain over the output range at ss_cold

   Incremental gain as OUT is swept from 0.3 to 2.7 V at 3.0 V and -40 C. It stays between 16.015 and 16.019 V/V. Testbench linearity at ss_cold.

.. figure:: trim_search.png
   :alt: OUT and the code during a trim at tt

   A trim at tt. The testbench centres the ladder references 160 mV above VMID, so the search starts with OUT 159 mV above VMID, ends on code 12 and asserts DONE at 69.5 us. Testbench trim at tt.

.. figure:: noise.png
   :alt: Input-referred noise against frequency at tt and ss_hot

   Input-referred noise density against Vd from 0.1 Hz to 1 MHz, from .noise at code 32 referred by the closed-loop gain at each frequency. It is 46.4 nV/rtHz at 10 kHz at tt and 53.6 nV/rtHz at ss_hot, and from 0.1 to 10 Hz (shaded) it integrates to 3.93 uV rms (26 uV peak-to-peak) at tt and 4.54 uV rms (30 uV) at ss_hot. Testbench noise at tt and ss_hot.

.. figure:: rejection.png
   :alt: Supply and common-mode rejection against frequency at tt and ss_hot

   Input-referred rejection of ripple on VDD, and common-mode rejection with the bridge's return driven, with no mismatch. Supply rejection is 90.3 dB at 10 Hz and 38.3 dB at 100 kHz at tt, and falls with the loop gain above a few hundred hertz. With no mismatch the common-mode rejection is 92.4 dB at 100 kHz at tt; with mismatch the worst of 12 samples is 67.9 dB (ss_hot), because the array's ratio error sets it. Testbenches psrr and cmrr_ac at tt and ss_hot.

.. figure:: step.png
   :alt: A 0.96 V output step, rising and falling, at the four corners

   OUT for a Vd step from -30 to +30 mV and back, into 10 pF || 100 kOhm. Both edges settle to 0.1 % within 2.27 us (ss_hot) and overshoot by 0.62 % at most (ff_cold). Testbench step at every corner.

The plots run without mismatch, so the trim plot shows the search, not a spread.

Trimming
--------

You trim Lervane once after power-up, with the bridge at rest:

#. Hold RSTN low while VDD, VDDL, IREF and the references settle, then release it. Reset loads code 32, which puts REF at VMID.
#. Pulse START high for at least two clock periods.
#. Wait for DONE. The logic asserts TRIM, which closes input_short across BRP and BRN, then decides one bit a step from bit 5 down to bit 0, eight clocks a bit. It then releases TRIM, switches on the half-step leg and holds the code. DONE rises 58 us after START at 1 MHz (69.5 us after power-up in the testbenches).

The code stays until the next reset, through power-down too. Note that each decision is made with the bridge pins shorted through input_short, so what the bridge does during the search reaches the trim only through that switch.

Trim range
   The ladder moves REF by 8 mV a code, from -256 mV (code 0) to +248 mV (code 63) about VMID, and REF reaches OUT with a gain of 1. During the search the offset sees a noise gain of 17.3, because input_short puts its own resistance (Ron, at most 40 Ohm) between the inputs in place of the bridge's 2 kOhm. The codes therefore null amplifier offsets of about +-14.8 mV (256 mV / 17.3), not +-16 mV. An offset beyond that ends the search on code 0 or 63. ``make forced-offset`` forces offsets of +-14 mV and +-15 mV at every corner (doc/records.rst, "Trim with a forced offset"). With +15 mV the search ended on code 0 and with -15 mV on code 63 at every corner, and the residual was at most 0.29 mV. The model found the same codes, with residuals within 0.034 mV of the transistors'.

Offset returned when the switch opens
   After TRIM is released the noise gain falls from 17.3 to 17.0, so about 1.8 % of the offset that the trim nulled returns at the output (-0.27 mV input-referred for +15 mV).

Bridge imbalance and signal during trim
   A bridge that is not balanced during trim leaks Ron/(Ron + 2 kOhm) of its imbalance into the trim, 1.3 % at ss_hot, where the model bench fits Ron at 26 Ohm. ``make imbalance`` ran the trim with a 10 mV bridge zero offset at every corner. The search ended one code lower than with a balanced bridge (code 11 against 12), and the residual moved from +0.22 to +0.24 mV to -0.26 to -0.28 mV, which is within half a code of the ideal either way. A bridge signal above about 38 mV during trim takes up the 0.5 mV that the trimmed-offset budget leaves for it at ss_hot, so keep the bridge at rest while DONE is low.

What the residue is made of
   The search ends on the highest code with OUT at or below VMID, and the half-step leg (4 mV at REF) that turns on with DONE centres the residue at +-0.5 of a code (+-0.23 mV input-referred). The latch offset at OUT is divided by the gain of about 17, and the trim release adds 1.8 % of the nulled offset. The trim testbench, which starts every run about 10 mV off, ended within 0.314 mV (at tt) over 12 mismatch samples at each corner. The model trims 1,000 mismatch samples at each corner to a sigma of 0.180 to 0.181 mV and a worst of 0.581 mV (ff_cold), and all of them within 1.5 mV. The model fits the latch's centre at each corner (0 to -0.1 mV) and takes its sigma, 1.73 mV, from the 30 samples at tt of the latch testbench before the assembly (1.82 mV on the macro).

Input common-mode range
-----------------------

The specification's rows judge the input common-mode window as gain flatness. The pair's inputs are inside the macro, so the cm_window testbench drives both bridge pins from one common mode, cuts the loop at OUT in the macro's netlist (benches/open_loop.py) and reads Tian's loop gain at 10 Hz. The loop holds OUT at REF, and the array carries about 16/17 of the bridge's common mode to VP and VN. The testbench walks the common mode from VDD/2 in 40 mV steps, stops where the loop gain has moved by 1 dB, and reads the edge as the pair's own common mode, (VP + VN)/2. At ss_cold the window is 0.761 to 1.99 V, against the specification's 1.40 and 1.60 V. The last run before the assembly drove the amplifier alone with OUT held at VDD/2 by a DC servo and read 1.02 to 1.89 V. The difference between the two drives was not traced further.

The headroom of the input pair is wider. By hand it runs from Vgs(M1) + Vov(M5), where the tail transistor leaves saturation, up to VDD - Vsg(M3) + Vth(M1), where the input transistors leave saturation. With the model's figures at ss_cold (Vgs(M1) 0.851 V, Vth(M1) 0.835 V, Vgs(M5) 0.782 V, Vth(M5) 0.662 V and Vsg(M3) 0.855 V) the headroom runs from 0.97 to 2.98 V. The high edge of flatness is much lower because the output resistance of the sg13_hv input devices falls as their drain-source voltage shrinks. The model's amplifier deck, run at ss_cold with the common mode at 1.02, 1.5 and 1.89 V (the earlier window's edges) by ``make model-records``, gave Ad1 of 471, 419 and 373 V/V, with the pair's output resistance at 1.87, 1.60 and 1.40 MOhm (doc/records.rst, "Pair gain across the common-mode window"). With 66 dB of loop gain a 1 dB change of the open-loop gain moves the closed-loop gain by less than 0.01 %. In the application the input common mode is VDD/2 from the bridge, which is inside both windows at ss_cold and inside the headroom that the model bench prints at every corner (0.97 to 2.98 V at ss_cold, the narrowest, and 0.88 to 3.05 V at ss_hot).

Noise
-----

The noise row is an estimate from ngspice's .noise analysis on the operating point at code 32, with the trim idle and the latch and logic not clocking. ngspice has no periodic noise analysis and its devices are silent in transient, so what the clocked trim circuit adds is not in the figure. In normal operation the latch and the logic are idle after DONE. The input-referred density at 10 kHz is 46.4 nV/rtHz at tt and 53.6 nV/rtHz at ss_hot, against the stretch limit of 55 nV/rtHz. The passives (the bridge's 1 kOhm a side and R1 and R2 referred to the input) are 83 % of the noise power at ss_hot (48.8 nV/rtHz), and the amplifier is the rest. The amplifier's flicker noise is the larger part below about 1 kHz. From 0.1 to 10 Hz, the band of a slowly read bridge, the input noise integrates to 3.29 to 4.54 uV rms over the corners, 22 to 30 uV peak-to-peak as 6.6 times the rms. The figure comes from .noise, integrated over 20 points a decade, because ngspice's transient noise cannot be seeded. doc/records.rst has the spectrum from 10 Hz to 1 MHz from the model and from .noise on the transistors, made before the assembly.

Power-down
----------

A bridge read a few times a second leaves the front end idle for nearly all of the time, so you can put the analog side to sleep between reads with PD. PD is on VDDL and reaches the analog side through one more level_up, which gives PDH and its complement PDL on VDD. While PD is high, a 2u/0.45u NMOS in bias_mirrors holds NBIAS at VSS, so the tail and the second stage's sink are off, and a 2u/0.45u PMOS in second_stage holds the gate of M6 (OUT1) at VDD, so M6 is off. The latch and the level shifters are static CMOS and draw only leakage. OUT is not driven. It is held by the 100 kOhm load against the feedback array, which still joins it to the bridge and to REF, and sits near 0.17 V at tt. The trim logic stays on VDDL and keeps its code, so the ladder holds REF where the trim left it.

.. list-table::
   :header-rows: 1
   :widths: 12 8 18 10 8 26 18

   * - Mode
     - PD
     - START
     - IREF
     - DONE
     - OUT
     - VDD current (tt)
   * - Trim
     - low
     - rising edge starts it
     - 5 uA
     - low
     - follows the search, with TRIM shorting BRP and BRN
     - 109 uA and the latch's switching
   * - Normal
     - low
     - no effect
     - 5 uA
     - high
     - REF + 16 (Vd + Vos)
     - 109 uA
   * - Power-down
     - high
     - ignored
     - source off
     - kept
     - not driven, near 0.17 V in the rated load
     - 1.66 nA

RSTN is high in every mode. A low RSTN resets the logic to code 32 whatever PD is.

To sleep and wake:

#. Raise PD and turn IREF's source off at the same time. The bias and the second stage go off through the level shifter alone, without the clock.
#. To wake, lower PD and turn IREF's source on at the same time. OUT is back within 0.1 % of its settled value 2.04 us later at tt, without a new trim.

The logic samples PD through two flip-flops on CLK. A PD after DONE leaves the code and DONE as they are. A PD during a search ends it within two clock periods, and the logic returns to code 32 with the half-step leg off and TRIM, STROBE and DONE low. The next rising edge of START after PD has fallen then runs a whole search. A START that rises while PD is high is ignored, even if it is still high when PD falls, so a new rising edge is needed.

.. list-table::
   :header-rows: 1
   :widths: 46 14 12 10 18

   * - Parameter (own rows)
     - Limit
     - Worst
     - Corner
     - Source
   * - Supply current from VDD asleep, IREF's source off, bridge excluded
     - at most 100 nA
     - 2.60 nA
     - ss_hot
     - extracted
   * - Wake-up time, PD falling to OUT within 0.1 %
     - at most 10 us
     - 2.98 us
     - ss_hot
     - extracted
   * - Error after waking at Vd = -40 mV, input-referred
     - at most 1.9 mV
     - 0.290 mV
     - ff_cold
     - extracted, logic in d_cosim

The figures come from the powerdown testbench at the four corners in the whole sign-off run. It powers up, trims, applies Vd = -40 mV, sleeps from 80 to 100 us and wakes. The sleep current is averaged from 10 us into the sleep, once OUT has decayed into its load. The error after waking equals the error before the sleep to the six digits printed at every corner, because the code is kept. The level shifters draw 0.67 nA from VDDL asleep at tt, which the sleep row leaves out because VDDL is the logic's supply. At the seven crossings of the ranges in doc/records.rst ("Crossing corners") the sleep current is at most 8.2 nA (ff_hot_hv) and the wake-up time at most 2.86 us (sf_hot_lv).

If IREF's source stays on through the sleep, its 5 uA flows into IREF and through the NBIAS pull-down to VSS. VDD then gives 5.001 to 5.003 uA asleep over the four corners, which is IREF's current and the leakage above (``make sleep-with-iref``, every block extracted), so switching the source off saves a factor of about 2,000. The ladder also keeps drawing 6.8 to 8.5 uA from VREFH asleep over the four corners (ladder_reference_ua in the powerdown testbench), because it holds the code. That current is the references' own, and a system that takes the references from VDD through a divider must count it in its sleep current.

The model bench puts an estimate of the wake-up time from the model's equations beside the transistors' figure, which it takes from a short deck (benches/model/wake.sp) that sleeps for 10 us at code 32 with no trim. The estimate adds three terms:

* NBIAS charged by IREF across the gate capacitance on it, t_bias = C_nbias V_nbias / I_ref (0.81 us at tt),
* the compensation capacitor slewed by the tail current over the output's step from asleep to settled, t_slew = Cc dV_out / I_tail (0.17 us),
* the loop's settling to 0.1 % as one pole at beta GBW, t_settle = ln(1000) / (2 pi beta GBW) (2.13 us).

Their sum, 3.10 us at tt, is above the transistors' 2.04 us, and over the four corners the model reads 0.72 to 1.06 us high (model bench at each corner, its transistor deck on the extracted macro). The gate capacitance is taken as the whole Cox W L, but the channels are not inverted while NBIAS is below threshold, so NBIAS settles sooner. With 76 deg of phase margin at tt the loop settles as a pair of poles about 1.65 times faster than one pole at beta GBW. The slew term misses the start of the wake, where the second stage's sink turns on while OUT1 is still at VDD, so OUT first falls to VSS for about half a microsecond (see the figure) and OUT1 slews about 0.75 V before M6 conducts. These three effects were read off the node voltages of one run of the wake deck at tt. The estimate is printed beside the transistors' figure and is not held as a row.

.. figure:: wake_up.png
   :alt: OUT and PD during a wake-up at tt

   A wake-up at tt. PD falls at 100 us, OUT first dips towards VSS as the sink turns on ahead of M6, and it is within 0.1 % of its settled 1.01 V 2.04 us later. Testbench powerdown at tt.

Chopped mode
------------

Below about 8 kHz the amplifier's input noise is the flicker noise of the input pair and the mirror, 3.3 to 4.6 uV rms from 0.1 to 10 Hz over the corners, and its offset can drift after the trim. With CHOP high the first stage is chopped at 62.5 kHz (CLK/16): chopper_in swaps the pair's gates between VP and VN, and chopper_load swaps the mirror's diode between the pair's two drains and takes OUT1 from the other. The pair's and the mirror's offset, their drift and their flicker noise then sit at 62.5 kHz and its odd harmonics, where a converter that averages whole chopping periods removes them. Rz and Cc stay on OUT1 after the load chopper, so the Miller loop is not switched. With CHOP low the choppers are held in their first phase, which is the circuit of normal mode with the switches' resistance in series (at most 791 Ohm at the pair's gates and 1,135 Ohm in the mirror, ss_hot, extracted).

The logic drives the macro's CHOPCLK pin, which reaches chop_clock through one more level_up. chop_clock makes two non-overlapping phases with a gap of 20.6 to 24.4 ns over the corners, so no switch of one phase is on while one of the other is. CHOPCLK runs only while CHOP is high, PD is low and no search runs, and it is held in the first phase at every other time.

Trimming for chopped mode
   A trim started with CHOP high searches twice, first with the choppers held in their first phase (code c1) and then held in their second (code c2), and DONE rises 114 to 115 us after START at 1 MHz. Each search nulls OUT in its own phase, so c1 and c2 differ by the amplifier's own offset, which changes sign with the phase, and agree on everything outside the chopper (the array, the ladder and the latch). Chopped mode applies their mean, (c1 + c2)/2 with the half-step leg on when c1 + c2 is even and (c1 + c2 + 1)/2 with it off when odd. Normal mode applies c1 with the half-step leg, as after a normal trim, so a chopped trim serves both modes and a change of mode needs no new search. A trim started with CHOP low searches once and sets c2 = c1. Its mean is then c1, which leaves the amplifier's own offset in the chopped output, because chopping averages that offset out of OUT while the code still cancels it. If your system chops, trim with CHOP high.

Output ripple
   In chopped mode the amplifier's own offset appears at OUT as a square wave of 62.5 kHz about the period average, with a peak-to-peak of about (c1 - c2) times 8 mV, since each search nulled OUT in its own phase. Read OUT as an average over whole chopping periods of 16 us, or sample it late in each half period and average the two samples of each period. Each half period of 8 us is more than three times the loop's 0.1 % settling time at ss_hot (2.2 us).

Residual offset
   At each swap the drain of M1 or M2 that joins OUT1 moves by Vsg6 - Vsg3, and the charge drawn through the pair's Cgd leaves a small offset that neither search can see, because both run with the choppers held. It is about 4 fchop Cgd1 (Vsg6 - Vsg3) (R1 || R2). The second stage's sink carries 65 uA, so M6 runs at eight times M4's current with OUT at VMID and the term is smallest there.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 14 14 10 34

   * - Mode
     - PD
     - CHOP
     - START
     - CHOPCLK
     - DONE
     - OUT
   * - Trim
     - low
     - low
     - rising edge starts one search
     - low
     - low
     - follows the search, with TRIM shorting BRP and BRN
   * - Chopped trim
     - low
     - high
     - rising edge starts two searches
     - low, then high for the second search
     - low
     - follows the searches, with TRIM shorting BRP and BRN
   * - Normal
     - low
     - low
     - no effect
     - low
     - high
     - REF + 16 (Vd + Vos), code c1 with the half-step leg
   * - Chopped
     - low
     - high
     - no effect
     - 62.5 kHz
     - high
     - REF + 16 Vd and the chopper's residue on average, code (c1 + c2)/2, with the ripple above
   * - Power-down
     - high
     - either
     - ignored
     - low
     - kept
     - not driven, near 0.17 V in the rated load

Both codes and DONE are kept through power-down and through a change of CHOP. The logic samples CHOP through two flip-flops on CLK, and the applied code follows it one clock later. A change of CHOP during a search does not change that search, and the number of searches is fixed when it starts. Read OUT one chopping period after a change of mode or of the bridge signal.

The chopped mode's rows are the project's own, on the macro's flat extraction with the trim logic in d_cosim, and signoff/lervane.toml gives each one's reason. The whole-circuit rows run at every corner without mismatch and again on 6 mismatch samples at tt, because the amplifier's offset that the chopper must cancel comes from mismatch.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 14 22

   * - Parameter (own rows)
     - Limit
     - Worst
     - Corner
     - Testbench
   * - Error after a chopped trim at Vd = -40 and +40 mV in chopped mode, after a change to normal and after the change back, period-averaged, input-referred
     - at most 1.9 mV
     - 0.382 mV
     - ff_cold
     - chopped
   * - The same on 6 mismatch samples
     - at most 1.9 mV
     - 0.425 mV
     - tt, sample 1
     - chopped
   * - Chopped offset after the chopped trim, period-averaged, input-referred
     - at most 1.5 mV
     - 0.261 mV
     - ff_cold
     - chopped
   * - The same on 6 mismatch samples
     - at most 1.5 mV
     - 0.263 mV
     - tt, sample 3
     - chopped
   * - Ripple at OUT, phase 2's settled level less phase 1's, on 6 mismatch samples (0 at every corner without mismatch)
     - at most 100 mV
     - 32.1 mV
     - tt, sample 2
     - chopped
   * - Ripple less (c1 - c2) times 8 mV, on 6 mismatch samples (0 at every corner without mismatch)
     - within 8 mV
     - 7.93 mV
     - tt, sample 2
     - chopped
   * - Chopper residue, period-averaged chopped offset less the mean of the two held phases, Vd of -40, 0 and +40 mV, input-referred
     - at most 30 uV
     - 19.4 uV
     - ss_hot
     - chop_residue
   * - Move of the chopped offset from 27 C to -40 and 85 C, codes held, 12 mismatch samples
     - at most 20 uV
     - 0.868 uV
     - tt, sample 8
     - chop_drift
   * - Chopped input noise from 0.1 to 10 Hz, rms, an estimate
     - at most 1 uV
     - 0.166 uV
     - ss_hot
     - chop_noise

Without mismatch both searches end on the same code and the two phases give the same OUT, so only the samples carry a ripple. The codes of the six samples at tt were (c1, c2) = (11, 11), (9, 14), (12, 12), (12, 11), (12, 10) and (12, 11). The second sample, with the largest amplifier offset, shows both the largest ripple and the largest difference from the codes. Each search rounds the amplifier's offset to a whole code, so the ripple and (c1 - c2) times 8 mV can differ by up to about one code. The chopped noise is 0.120 to 0.166 uV rms over the corners, against 3.30 to 4.56 uV without chopping from the same .noise runs. The chopped whole-circuit run takes about two and a half times as long as the function testbench, so its mismatch samples run at tt alone.

The chopped noise is an estimate. ngspice has no periodic noise analysis, so the chop_noise testbench runs .noise in each held phase, finds M1 to M4 in the extracted netlist by their size, and replaces each one's flicker noise by its folded density, the sum over odd k of 2 (2 / (pi k))^2 times its density at k times 62.5 kHz (model/chopping.py). Their white noise and every other device's noise, the resistors, the switches, the second stage and the bias, stay as .noise gives them. The figure is the worse phase.

In simulation the kit's mismatch shifts thresholds by a constant, so the offset of a normal trim moves little with temperature here too: the first phase alone, which is normal mode, moved by 3.8 to 19.7 uV over the same 12 samples, against 0.59 to 0.87 uV for the chopped mean. Silicon drifts more than the kit's mismatch model shows, and that drift is what the chopped mode removes.

From the discrete matched-pair amplifier
----------------------------------------
From the discrete matched-pair amplifier
----------------------------------------

Lervane takes the topology of "Lab 4: Operational Amplifier", a CMOS amplifier built from ALD1101 and ALD1102 matched pairs on a breadboard, and moves it onto the SG13G2 kit. The changes and their reasons are:

Two stages instead of one
   The lab's amplifier is a single stage, a differential pair with a mirror load, with Ad = gm (ro2 || ro4). At IB = 1 mA its TA notes give 36.3 dB of differential gain, 83.6 dB of CMRR and a 5.18 kHz bandwidth into 1 nF (TA notes, Preparation 2). In a difference amplifier with a gain of 16, the feedback factor is 1/17, so 36.3 dB (65) would leave a loop gain of about 4 and a gain error near 20 %. Lervane keeps the same input stage (Ad1 = gm1 (ro2 || ro4), at least 52 dB from the extracted pair) and adds a common-source second stage, which brings the open-loop gain to about 90 dB (Ad1 and the second stage's gain from the model bench, 90.2 dB at ss_hot) and the gain error under 0.3 %.

Miller compensation and a small load
   The lab's bandwidth is set by the output resistance against 1 nF at the single high-impedance node. Lervane drives 10 pF || 100 kOhm at about 109 uA in all, an eighth of the lab's bias current, and has two high-impedance nodes, so it needs compensation to be stable in the feedback loop. A 4 pF cap_cmim with a 21 kOhm rppd nulling resistor splits the poles. The loop keeps at least 69.1 deg of phase margin at every corner, and the closed-loop bandwidth is at least 512 kHz.

Matching on chip
   The lab relies on two matched transistors in one package and notes that the measured common-mode gain is much worse than the calculated one because of mismatch (TA notes, Lab). On chip the input pair is drawn as a common centroid (ABBA three times) between dummies, with 900 um2 a device for offset and flicker noise, and the resistor array interleaves the two R2 strings about their common centre. CMRR then rests mostly on the array's ratio matching (at least 68.9 dB over 12 mismatch samples), not on the amplifier's own CMRR, which is above 110 dB.

Common-mode choice
   The lab chooses its input common mode as Vov5 + Vgs4 for the widest output swing (Preparation 3). Lervane's common mode is fixed at VDD/2 by the bridge, and the same expression sets the low edge of its headroom (see Input common-mode range).

Successive-approximation trim instead of a potentiometer
   The lab nulls the offset by hand with multi-turn potentiometers on the inputs until the output reaches its equilibrium (Lab 2 and 3). Lervane does the same null by itself at power-up. The search runs against the amplifier's own output with the bridge pins shorted, and moves the reference side of the difference amplifier, so nothing is added in the signal path and no adjustment is needed after assembly.

Trim logic
----------

The search (rtl/trim_sar.sv) is synthesisable SystemVerilog. In the simulations of the whole circuit it runs in ngspice through d_cosim, built with Verilator, behind a wrapper with one input and one output vector. It is checked by a self-checking Icarus testbench against its model, with one offset in every code, with PD raised after DONE, during a search and before a START, and with chopped trims whose two codes have odd and even sums (codes 0 and 63 in each phase, CHOP toggled during a search and while idle, power-down in each mode). A monitor checks CHOPCLK at every clock of a trim: low in the first search, high through the second and low in a normal trim. A reset test fails on any unknown output, PD high or low, with CHOPCLK among the outputs. The logic grew from 26 to 48 flip-flops with the second code, the mean and the chopping clock, so its block is now 160 um square. The kit's stock OpenROAD flow takes it from RTL to a routed block on the ihp-sg13g2 platform at 1 MHz with a 5 % derate. The detailed router and the platform's minimal KLayout DRC deck (sg13g2_minimal, density rules off for a bare block) leave no violation, and with each corner timed on its own after routing the worst setup slack is 496.876 ns (slow) and the worst hold slack 0.116 ns (fast). ``make flow`` runs the flow (flow/run.sh) in about a minute.

Layout
------

.. image:: layout.png
   :alt: The assembled front end with its blocks named

The picture shows the assembled macro, front_end, 292 um by 356 um (103,952 um2), made by ``make layout`` and ``make picture``. Each block is drawn by one klayout.db script, and layout/front_end.py places the twelve blocks at written coordinates and draws every wire between them as an explicit segment. The amplifier (bias_mirrors, diff_pair, second_stage and feedback_array) sits beside the trim ladder, so that VP, VN, REF and OUT1 are short and no switching line runs beside them. The input chopper sits between the array's VP and VN straps and the pair's gate buses, with both legs straight and of equal length, and the load chopper sits beside the mirror with the chopping clock above it. The four phases come down the gap between the ladder and the pair and cross no amplifier net. The eleven level shifters and level_down stand in a row along the top edge on their own VDDL rail, and their outputs run down channels at the sides to the ladder, the switch and the latch. CHOPCLK's two levels cross from the right end of the row to the clock on Metal5. BRP and BRN rise from the bottom edge as mirror-image legs of equal length through input_short into the array. Every pin is on the top or the bottom edge, on Metal4 except BRP and BRN on Metal2, and ``make lef`` writes the macro's LEF abstract with Magic, with every pin's direction and use (VDD and VDDL power, VSS ground).

The macro has no DRC error in the kit's KLayout deck, its flat extraction matches cells/front_end.sp (284 devices and 22 ports), and its LEF agrees with the layout (``signoff run signoff/front_end.toml``). The two kit rules that the deck leaves out (LU.b and the spacing beside wide metal) are measured by tools/kit_rules.py with no fault on every block and on the macro. Every figure of this datasheet that the sign-off run makes is simulated on the macro's flat extraction, with the wires between the blocks as drawn (3.47 pF of wiring in all).

Later work
----------

The chopped mode leaves the amplifier's offset at OUT as a ripple at 62.5 kHz, which the converter must average. A ripple reduction loop that senses it and nulls it is the next step. The model's equations of the chopped mode, its curves and the records of doc/records.rst on the macro are not made yet.
