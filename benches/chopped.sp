* Lervane chopped whole circuit

.include $ROOT/cells/front_end.sp
.include $ROOT/benches/trim_logic.sp

* chopped trim from 11 us with the bridge balanced, then Vd of -40 mV and +40 mV, normal mode and chopped again
* CHOP rises before START, so the logic searches in both phases and DONE rises at 125.5 us. CHOPCLK
* then has an edge every 8 us from 133.5 us, and each later change is made 0.1 us after one of them:
* Vd at 149.6 and 181.6 us, normal mode at 213.6 us, chopped again at 231.7 us.
.param t_start=11u t_chop=9u t_signal=149.6u t_hold=32u vd_signal=40m vd_zero=0 t_normal=213.6u t_rechop=231.7u
.param t_sleep=1 t_wake=2 iref_asleep=0 ref_shift=0.16
.include $ROOT/benches/whole_circuit.sp

.save v(out) v(vmid) v(vddl) v(chop) v(chopclk) v(done) v(decision) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(brp) v(armp) v(armn) v(brn)

.control
* Limit the step to 0.1 us, not the 20 ns of the other whole-circuit testbenches. The clock's edges
* set the step, and a mismatch sample at tt gave the same figures within 1 uV with 20 ns in 20 %
* more time.
tran 100n 266u
let logic_supply = v(vddl)[length(v(vddl)) - 1]
let vd = v(brp) - v(armp) + v(armn) - v(brn)

* phase codes, read before the edge that ends each search, less the last decision
meas tran t_second when v(chopclk)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let before_second = t_second - 0.2u
let before_done = t_done - 0.2u
let c1 = 0
let c2 = 0
let weight = 1
let bits = 0
let decided = 0
foreach bit d0 d1 d2 d3 d4 d5
  meas tran first_$bit find v($bit) at=$&before_second
  meas tran second_$bit find v($bit) at=$&before_done
  let c1 = c1 + weight * (first_$bit gt logic_supply / 2)
  let c2 = c2 + weight * (second_$bit gt logic_supply / 2)
  let bits = bits + 1 + 0 * first_$bit + 0 * second_$bit
  let weight = 2 * weight
end
meas tran first_decision find v(decision) at=$&before_second
meas tran second_decision find v(decision) at=$&before_done
let c1 = c1 - (first_decision gt logic_supply / 2)
let c2 = c2 - (second_decision gt logic_supply / 2)
let decided = 1 + 0 * first_decision + 0 * second_decision
let coded = (bits eq 6) * (decided eq 1)
if coded
  let done_us = t_done * 1e6
  echo "done_us = $&done_us"
  echo "c1 = $&c1"
  echo "c2 = $&c2"
end

* times of the changes, from the waveforms
meas tran t_negative when vd=-20m fall=1
meas tran t_positive when vd=20m rise=1
meas tran t_normal when v(chop)=0.6 fall=1
meas tran t_rechop when v(chop)=0.6 rise=2

* chopped reads, each one period between edges of CHOPCLK
* The offset is read over the first whole period after DONE (CHOPCLK falls with DONE, and the
* period starts at its next edge), the others over the first that starts at least 15 us after
* their change. Each half's settled level is its last 3 us, and the ripple is phase 2's less
* phase 1's, which the search codes predict as (c1 - c2) 8 mV.
let reads = 0
let index = 0
let error_mv = 0
let ripple_mv = 0
let ripple_code_error_mv = 0
let code_ripple_mv = (c1 - c2) * 8
let waits = vector(4)
let waits[0] = t_done + 1u
let waits[1] = t_negative + 15u
let waits[2] = t_positive + 15u
let waits[3] = t_rechop + 15u
let signals = vector(4)
let signals[0] = 0
let signals[1] = -40m
let signals[2] = 40m
let signals[3] = 40m
foreach read offset negative positive rechop
  * A measure that fails leaves its name undefined, so clear the names that are reused.
  unlet after start next middle last finish centre settled_1 settled_2 high_first
  unlet period_us read_error_mv read_ripple_mv
  let after = waits[index]
  meas tran start_$read when v(chopclk)=0.6 cross=1 td=$&after
  let start = start_$read
  let next = start + 1u
  meas tran middle_$read when v(chopclk)=0.6 cross=1 td=$&next
  let middle = middle_$read
  let last = middle + 1u
  meas tran finish_$read when v(chopclk)=0.6 cross=1 td=$&last
  let finish = finish_$read
  let centre = (start + middle) / 2
  let settled_1 = middle - 3u
  let settled_2 = finish - 3u
  meas tran clock_$read find v(chopclk) at=$&centre
  meas tran out_$read avg v(out) from=$&start to=$&finish
  meas tran mid_$read avg v(vmid) from=$&start to=$&finish
  meas tran first_half_$read avg v(out) from=$&settled_1 to=$&middle
  meas tran second_half_$read avg v(out) from=$&settled_2 to=$&finish
  let high_first = 2 * (clock_$read gt logic_supply / 2) - 1
  let period_us = (finish - start) * 1e6
  let read_error_mv = abs(out_$read - mid_$read - 16 * signals[index]) / 16 * 1000
  let read_ripple_mv = high_first * (first_half_$read - second_half_$read) * 1000
  echo "period_{$read}_us = $&period_us"
  echo "error_{$read}_mv = $&read_error_mv"
  echo "ripple_{$read}_mv = $&read_ripple_mv"
  if index eq 0
    let offset_mv = read_error_mv
  else
    let error_mv = max(error_mv, read_error_mv)
  end
  let ripple_mv = max(ripple_mv, abs(read_ripple_mv))
  let ripple_code_error_mv = max(ripple_code_error_mv, abs(read_ripple_mv - code_ripple_mv))
  let reads = reads + (abs(period_us - 16) lt 0.1) + 0 * read_error_mv + 0 * read_ripple_mv
  let index = index + 1
end

* normal mode, 16 us after the change, for 2 us
let normal_read = 0
let normal_start = t_normal + 16u
let normal_end = t_normal + 18u
meas tran out_normal avg v(out) from=$&normal_start to=$&normal_end
meas tran mid_normal avg v(vmid) from=$&normal_start to=$&normal_end
let error_normal_mv = abs(out_normal - mid_normal - 16 * 40m) / 16 * 1000
echo "error_normal_mv = $&error_normal_mv"
let error_mv = max(error_mv, error_normal_mv)
let normal_read = 1 + 0 * error_normal_mv

* print the figures only when every read is a whole period that ends before the next change
let ordered = coded * (t_second lt t_done) * (finish_offset lt t_negative) * (finish_negative lt t_positive)
let ordered = ordered * (finish_positive lt t_normal) * (normal_end lt t_rechop) * (reads eq 4) * normal_read
if ordered
  echo "offset_mv = $&offset_mv"
  echo "error_mv = $&error_mv"
  echo "ripple_mv = $&ripple_mv"
  echo "ripple_code_error_mv = $&ripple_code_error_mv"
else
  echo "chopped: a read overlaps a change or is not one chopping period"
end
.endc

.end
