* Lervane chopper clock non-overlap and supply current

* supplies
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd_core}

* drive CHOPCLK from the logic's 1 kOhm output with 2 ns edges at 62.5 kHz
* CK rises at 2, 18 and 34 us and falls at 10 and 26 us, and the second period is measured.
VCHOP CHOPS 0 pulse(0 {vdd_core} 2u 2n 2n 7.998u 16u)
RCHOP CHOPS CHOPCLK 1k
XUP CHOPCLK CK CKB VDDL VDD 0 level_up

XDUT CK CKB P1 P1B P2 P2B VDD 0 chop_clock

* load the phases with both choppers at their operating points
* The switches' channels and the pair are held from their own sources, so VDD and VDDL carry
* only the current of the clock, its level shifter and the switch gates.
VCM CM 0 {vdd/2}
RVP CM VP 48k
RVN CM VN 48k
XIN VP VN G1 G2 P1 P1B P2 P2B VDD 0 chopper_in
VPAIR PAIR 0 {vdd}
ITAIL TAIL 0 20u
XM1 PAIR G1 TAIL 0 sg13_hv_nmos w=300u l=3u ng=12 as=57p ad=57p ps=304.6u pd=304.6u
XM2 PAIR G2 TAIL 0 sg13_hv_nmos w=300u l=3u ng=12 as=57p ad=57p ps=304.6u pd=304.6u
VMIRROR MIRROR 0 {vdd-0.9}
RA MIRROR A 10k
RB MIRROR B 10k
RMG MIRROR MG 10k
ROUT MIRROR OUT1 10k
XLOAD A B MG OUT1 P1B P2B VDD 0 chopper_load

.control
save v(p1) v(p1b) v(p2) v(p2b) v(vdd) i(vdd) i(vddl)
tran 0.2n 34u 0 2n

* time every phase edge at half of VDD, phase 1 to 2 after 18 us and back after 26 us
let half = v(vdd)[0] / 2
let p1_fall = -1
let p1b_rise = -1
let p2_rise = -1
let p2b_fall = -1
let p2_fall = -1
let p2b_rise = -1
let p1_rise = -1
let p1b_fall = -1
meas tran p1_fall when v(p1)=$&half fall=1 td=17.9u
meas tran p1b_rise when v(p1b)=$&half rise=1 td=17.9u
meas tran p2_rise when v(p2)=$&half rise=1 td=17.9u
meas tran p2b_fall when v(p2b)=$&half fall=1 td=17.9u
meas tran p2_fall when v(p2)=$&half fall=1 td=25.9u
meas tran p2b_rise when v(p2b)=$&half rise=1 td=25.9u
meas tran p1_rise when v(p1)=$&half rise=1 td=25.9u
meas tran p1b_fall when v(p1b)=$&half fall=1 td=25.9u

* take the gap from each switch of the phase going off to each of the phase coming on
* An edge that came late by a period, or not at all, leaves the figures unprinted.
let first = min(min(p1_fall, p1b_rise), min(p2_rise, p2b_fall))
let last = max(max(p1_fall, p1b_rise), max(p2_rise, p2b_fall))
let back_first = min(min(p2_fall, p2b_rise), min(p1_rise, p1b_fall))
let back_last = max(max(p2_fall, p2b_rise), max(p1_rise, p1b_fall))
if first > 17.9u & last < 18.9u & back_first > 25.9u & back_last < 26.9u
  let gaps = vector(8)
  let gaps[0] = p2_rise - p1_fall
  let gaps[1] = p2_rise - p1b_rise
  let gaps[2] = p2b_fall - p1_fall
  let gaps[3] = p2b_fall - p1b_rise
  let gaps[4] = p1_rise - p2_fall
  let gaps[5] = p1_rise - p2b_rise
  let gaps[6] = p1b_fall - p2_fall
  let gaps[7] = p1b_fall - p2b_rise
  let gap_min_ns = minimum(gaps) * 1e9
  let gap_max_ns = maximum(gaps) * 1e9
  echo "gap_min_ns = $&gap_min_ns"
  echo "gap_max_ns = $&gap_max_ns"
end

* average the current from both supplies over the second period
let from_vdd = 1
let from_vddl = 1
meas tran from_vdd avg i(vdd) from=17u to=33u
meas tran from_vddl avg i(vddl) from=17u to=33u
if from_vdd < 1 & from_vddl < 1
  let supply_ua = -(from_vdd + from_vddl) * 1e6
  echo "supply_ua = $&supply_ua"
end
.endc

.end
