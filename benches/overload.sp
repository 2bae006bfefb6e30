* Lervane overload recovery

.include $ROOT/cells/front_end.sp

* supplies, references and code 32
.include $ROOT/benches/static_fixture.sp

* excite the bridge from its own supply
VBR BRIDGE 0 {vdd}
RTP BRIDGE ARMP 2k
RBP ARMP 0 2k
RTN BRIDGE ARMN 2k
RBN ARMN 0 2k

* hold Vd at +150 mV from the start, release at 2 us, -150 mV from 17 us, release at 27 us
* EDN copies the driven half of Vd onto the other pin.
VDP BRP ARMP pwl(0 75m 2u 75m 2.001u 0 17u 0 17.001u -75m 27u -75m 27.001u 0)
EDN ARMN BRN BRP ARMP 1

XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL 0 front_end

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
save v(out) v(brp) v(armp)
tran 10n 42u
let vd = 2*(v(brp) - v(armp))
wrdata overload.dat v(out) vd

* find the releases and the onset of the low overload
meas tran release_high when vd=75m fall=1
meas tran onset_low when vd=-75m fall=1
meas tran release_low when vd=-75m rise=1
let stop_time = vecmax(time)

* railed levels before each release, settled levels after it
let high_from = release_high - 1u
let low_from = release_low - 1u
let after_high_from = onset_low - 2u
let after_low_from = stop_time - 2u
meas tran out_railed_high avg v(out) from=$&high_from to=$&release_high
meas tran out_railed_low avg v(out) from=$&low_from to=$&release_low
meas tran out_after_high avg v(out) from=$&after_high_from to=$&onset_low
meas tran out_after_low avg v(out) from=$&after_low_from to=$&stop_time

* last time OUT sits more than 1 mV from its settled level after each release
let after_high = (time gt release_high) * (time lt onset_low)
let after_low = time gt release_low
let outside_high = (abs(v(out) - out_after_high) gt 1m) * after_high
let outside_low = (abs(v(out) - out_after_low) gt 1m) * after_low
let recovery_high_us = (vecmax(outside_high*time) - release_high)*1e6
let recovery_low_us = (vecmax(outside_low*time) - release_low)*1e6
let overload_recovery_us = recovery_high_us
if recovery_low_us > recovery_high_us
  let overload_recovery_us = recovery_low_us
end

* print only runs in which OUT was driven more than 1 V past its settled level each way
let railed = ((out_railed_high - out_after_high) gt 1) * ((out_after_low - out_railed_low) gt 1)
if railed
  echo "recovery_high_us = $&recovery_high_us"
  echo "recovery_low_us = $&recovery_low_us"
  echo "overload_recovery_us = $&overload_recovery_us"
end
.endc

.end
