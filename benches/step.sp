* Lervane large step, slew and settling

.include $ROOT/cells/front_end.sp

* supplies, references and code 32
.include $ROOT/benches/static_fixture.sp

* excite the bridge from its own supply
VBR BRIDGE 0 {vdd}
RTP BRIDGE ARMP 2k
RBP ARMP 0 2k
RTN BRIDGE ARMN 2k
RBN ARMN 0 2k

* step Vd from -30 mV to +30 mV at 1 us and back at 11 us, 1 ns edges
* EDN copies the driven half of Vd onto the other pin.
VDP BRP ARMP pwl(0 -15m 1u -15m 1.001u 15m 11u 15m 11.001u -15m)
EDN ARMN BRN BRP ARMP 1

XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL 0 front_end

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
save v(out) v(brp) v(armp)
tran 5n 21u
let vd = 2*(v(brp) - v(armp))
wrdata step.dat v(out) vd

* find the input edges
meas tran edge_rise when vd=0 rise=1
meas tran edge_fall when vd=0 fall=1
let stop_time = vecmax(time)

* settled levels before and after each edge
let start_from = edge_rise - 1u
let high_from = edge_fall - 2u
let low_from = stop_time - 2u
meas tran out_start avg v(out) from=$&start_from to=$&edge_rise
meas tran out_high avg v(out) from=$&high_from to=$&edge_fall
meas tran out_low avg v(out) from=$&low_from to=$&stop_time
let step_rise_v = out_high - out_start
let step_fall_v = out_high - out_low
echo "step_rise_v = $&step_rise_v"
echo "step_fall_v = $&step_fall_v"

* slew from 20 % to 80 % of each step
let rise_20 = out_start + 0.2*step_rise_v
let rise_80 = out_start + 0.8*step_rise_v
let fall_20 = out_high - 0.2*step_fall_v
let fall_80 = out_high - 0.8*step_fall_v
meas tran t_rise_20 when v(out)=$&rise_20 rise=1 td=$&edge_rise
meas tran t_rise_80 when v(out)=$&rise_80 rise=1 td=$&edge_rise
meas tran t_fall_20 when v(out)=$&fall_20 fall=1 td=$&edge_fall
meas tran t_fall_80 when v(out)=$&fall_80 fall=1 td=$&edge_fall
let slew_rise_v_per_us = 0.6*step_rise_v/(t_rise_80 - t_rise_20)/1e6
let slew_fall_v_per_us = 0.6*step_fall_v/(t_fall_80 - t_fall_20)/1e6

* last time OUT sits outside 0.1 % of the step from its final level
let after_rise = (time gt edge_rise) * (time lt edge_fall)
let after_fall = time gt edge_fall
let outside_rise = (abs(v(out) - out_high) gt 1m*step_rise_v) * after_rise
let outside_fall = (abs(v(out) - out_low) gt 1m*step_fall_v) * after_fall
let settle_rise_us = (vecmax(outside_rise*time) - edge_rise)*1e6
let settle_fall_us = (vecmax(outside_fall*time) - edge_fall)*1e6

* overshoot past the final level of each edge
let peak_rise = vecmax(after_rise*v(out))
let trough_fall = vecmin(after_fall*v(out) + (1 - after_fall)*10)
let overshoot_rise_pct = (peak_rise - out_high)/step_rise_v*100
let overshoot_fall_pct = (out_low - trough_fall)/step_fall_v*100

* read an edge that never passes its final level as zero
* A monotonic edge can read a few 1e-5 % below zero, because the final level is an average.
let overshoot_rise_pct = abs(overshoot_rise_pct) * (overshoot_rise_pct gt 0)
let overshoot_fall_pct = abs(overshoot_fall_pct) * (overshoot_fall_pct gt 0)
let overshoot_pct = overshoot_rise_pct
if overshoot_fall_pct > overshoot_rise_pct
  let overshoot_pct = overshoot_fall_pct
end

* print only steps of about the intended 0.96 V
* A dead or railed output would give a step near zero, and slew rates of no meaning.
let sized = (step_rise_v gt 0.8) * (step_rise_v lt 1.2) * (step_fall_v gt 0.8) * (step_fall_v lt 1.2)
if sized
  echo "slew_rise_v_per_us = $&slew_rise_v_per_us"
  echo "slew_fall_v_per_us = $&slew_fall_v_per_us"
  echo "settle_rise_us = $&settle_rise_us"
  echo "settle_fall_us = $&settle_fall_us"
  echo "overshoot_rise_pct = $&overshoot_rise_pct"
  echo "overshoot_fall_pct = $&overshoot_fall_pct"
  echo "overshoot_pct = $&overshoot_pct"
end
.endc

.end
