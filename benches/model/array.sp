* Lervane model fit, feedback array legs

.include <<header>>
.include <<netlist>>

* hold every port 0.1 V from its leg's other end
* Each port but VN and VP has one leg, so the current of its source is that leg's.
VVN VN 0 {vdd/2}
VVP VP 0 {vdd/2}
VOUT OUT 0 {vdd/2 + 0.1}
VREF REF 0 {vdd/2 + 0.1}
VBRN BRN 0 {vdd/2 - 0.1}
VBRP BRP 0 {vdd/2 - 0.1}
XARRAY BRP BRN VP VN OUT REF 0 feedback_array

.control
op
let r1a = 0.1/abs(i(vbrn))
let r1b = 0.1/abs(i(vbrp))
let r2a = 0.1/abs(i(vout))
let r2b = 0.1/abs(i(vref))
echo "r1a = $&r1a"
echo "r1b = $&r1b"
echo "r2a = $&r2a"
echo "r2b = $&r2b"
.endc

.end
