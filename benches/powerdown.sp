* Lervane power-down and wake-up

.include $ROOT/cells/front_end.sp
.include $ROOT/benches/trim_logic.sp

* trim from 11 us, Vd of -40 mV from 71 us, asleep from 80 us to 100 us
* The ladder sits 160 mV low at REF, as in the function testbench.
.param t_start=11u t_signal=71u t_hold=1 vd_signal=40m vd_zero=0 t_sleep=80u t_wake=100u iref_asleep=0 ref_shift=-0.16 t_chop=1 t_normal=2 t_rechop=3
.include $ROOT/benches/whole_circuit.sp

.control
* The times and Vd below are those of the .param line, which control lines cannot read.
tran 20n 122u
wrdata powerdown.dat v(out) v(pd)

* trimmed code, read before the sleep
meas tran logic_supply find v(vddl) at=79u
let code = 0
let weight = 1
foreach bit d0 d1 d2 d3 d4 d5
  meas tran level_$bit find v($bit) at=79u
  let code = code + weight * (level_$bit gt logic_supply/2)
  let weight = 2 * weight
end
echo "code = $&code"

* output error before the sleep, input-referred
meas tran out_before avg v(out) from=77u to=79u
meas tran mid_before avg v(vmid) from=77u to=79u
let error_before_mv = abs(out_before - mid_before + 16 * 40m) / 16 * 1000
echo "error_before_mv = $&error_before_mv"

* VDD current asleep, with IREF's source off and the bridge on its own supply
* The window starts 10 us into the sleep, once OUT has decayed into its load and NBIAS has
* discharged. VDDL, VMID and the ladder references come from their own sources.
* IREF's source hangs from VDD, so with iref_asleep set the figure includes it.
meas tran supply_asleep avg i(vdd) from=90u to=99.5u
meas tran logic_asleep avg i(vddl) from=90u to=99.5u
let sleep_current_na = -supply_asleep * 1e9
let logic_current_na = -logic_asleep * 1e9
echo "sleep_current_na = $&sleep_current_na"
echo "logic_current_na = $&logic_current_na"

* current that the ladder still draws from VREFH asleep, because it holds the code
meas tran refh_asleep avg i(vrefhs) from=90u to=99.5u
let ladder_reference_ua = -refh_asleep * 1e6
echo "ladder_reference_ua = $&ladder_reference_ua"
meas tran out_asleep avg v(out) from=90u to=99.5u
let out_asleep_mv = out_asleep * 1000
echo "out_asleep_mv = $&out_asleep_mv"

* settled output after waking, and the last time OUT sits outside 0.1 % of it
meas tran out_after avg v(out) from=118u to=122u
meas tran mid_after avg v(vmid) from=118u to=122u
let outside = (abs(v(out) - out_after) gt 1m * out_after) * (time gt 100u)
let last_outside = vecmax(outside * time)
* An OUT that never leaves the band after waking gives zero, not a negative time.
let wake_us = (last_outside - 100u) * 1e6 * (last_outside gt 100u)
echo "wake_us = $&wake_us"

* output error after waking, and the change against the error before the sleep
let error_after_mv = abs(out_after - mid_after + 16 * 40m) / 16 * 1000
let error_shift_mv = abs(out_after - mid_after - out_before + mid_before) / 16 * 1000
echo "error_after_mv = $&error_after_mv"
echo "error_shift_mv = $&error_shift_mv"
.endc

.end
