* Lervane model check, transistor slew rate

.include <<header>>
.include <<netlist>>
.include <<root>>/cells/front_end.sp

* supplies, references and code 32
.include <<root>>/benches/static_fixture.sp

* excite the bridge from its own supply
VBR BRIDGE 0 {vdd}
RTP BRIDGE ARMP 2k
RBP ARMP 0 2k
RTN BRIDGE ARMN 2k
RBN ARMN 0 2k

* step Vd from -70 mV to +300 mV at 1 us, to +70 mV at 6 us and to -300 mV at 11 us
* Each edge starts with OUT 1.1 V from mid-supply, inside its range, and aims past the far rail,
* so the pair stays fully steered while OUT crosses the window that the slope is read in.
VDP BRP ARMP pwl(0 -35m 1u -35m 1.01u 150m 6u 150m 6.01u 35m 11u 35m 11.01u -150m)
VDN ARMN BRN pwl(0 -35m 1u -35m 1.01u 150m 6u 150m 6.01u 35m 11u 35m 11.01u -150m)

XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL 0 front_end

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
save v(out) v(vdd)
tran 5n 16u 0 5n

* read each edge's slope from 0.2 V to 1 V beyond mid-supply
* Rz in series with Cc lets OUT run ahead at up to twice the slew rate for the first few tenths
* of a volt of each edge, so the steepest point is not the slew. The window starts after that
* and ends clear of the rail at every corner.
let mid = v(vdd)[0] / 2
let rise_start = mid + 0.2
let rise_end = mid + 1
let fall_start = mid - 0.2
let fall_end = mid - 1
meas tran rise_start_s when v(out)=$&rise_start rise=1 td=1u
meas tran rise_end_s when v(out)=$&rise_end rise=1 td=1u
meas tran fall_start_s when v(out)=$&fall_start fall=1 td=11u
meas tran fall_end_s when v(out)=$&fall_end fall=1 td=11u
let slew_rise_v_per_us = 0.8e-6 / (rise_end_s - rise_start_s)
let slew_fall_v_per_us = 0.8e-6 / (fall_end_s - fall_start_s)
echo "slew_rise_v_per_us = $&slew_rise_v_per_us"
echo "slew_fall_v_per_us = $&slew_fall_v_per_us"
.endc

.end
