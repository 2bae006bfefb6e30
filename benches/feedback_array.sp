* Lervane feedback array string capacitance and gain ratio

* drive both ends of one string at once
* VN and OUT move together, so no current runs through R2a and the source's current is its
* capacitance. Each reading also holds the half of R1a or R1b that the kit's model lumps at VN
* or VP.
VFEED FEED 0 dc {vdd/2} ac 1
VREF REFSIDE 0 dc {vdd/2} ac 0
VBRIDGE BRIDGE 0 dc {vdd/2}
XLOAD BRIDGE BRIDGE REFSIDE FEED FEED REFSIDE 0 feedback_array

* hold R2a and R1a at 0.1 V each
* BRP, VP and REF sit on VN, so R1b and R2b carry no current.
VMIDDLE MIDDLE 0 {vdd/2}
VOUT OUTSIDE 0 {vdd/2 + 0.1}
VBRN BRNSIDE 0 {vdd/2 - 0.1}
XRATIO MIDDLE BRNSIDE MIDDLE MIDDLE OUTSIDE MIDDLE 0 feedback_array

.control
save i(vfeed) i(vref) i(vout) i(vbrn)

* take the gain ratio from the resistances
op
let r2a = 0.1/abs(i(vout))
let r1a = 0.1/abs(i(vbrn))
let gain_ratio = r2a/(r1a + 1k)/16
set ratio_text = $&gain_ratio

* read R2a's capacitance
ac lin 1 1k 1k
let c_r2a = -imag(i(vfeed))/(2*pi*1k)*1e12
set r2a_text = $&c_r2a

* read R2b's capacitance
alter @vfeed[acmag] = 0
alter @vref[acmag] = 1
ac lin 1 1k 1k
let c_r2b = -imag(i(vref))/(2*pi*1k)*1e12
set r2b_text = $&c_r2b

* print what was read
setplot const
let gain_ratio = $ratio_text
let c_r2a_pf = $r2a_text
let c_r2b_pf = $r2b_text
let c_string_pf = c_r2a_pf
if c_r2b_pf > c_r2a_pf
  let c_string_pf = c_r2b_pf
end
if gain_ratio > 0
  echo "gain_ratio = $&gain_ratio"
end
if c_r2a_pf > 0
  echo "c_r2a_pf = $&c_r2a_pf"
end
if c_r2b_pf > 0
  echo "c_r2b_pf = $&c_r2b_pf"
end
if c_r2a_pf > 0
  if c_r2b_pf > 0
    echo "c_string_pf = $&c_string_pf"
  end
end
.endc

.end
