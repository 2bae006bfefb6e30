* Lervane model fit, trim ladder and test switch

.include <<header>>
.include <<netlist>>

.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 bh=0

* supplies and references as the static fixture sets them
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd_core}
VMIDS MIDS 0 {vdd/2}
RMID MIDS VMID 1k
VREFHS HS 0 {vdd/2+0.256}
RREFH HS VREFH 100
VREFLS LS 0 {vdd/2-0.256}
RREFL LS VREFL 100

* bit sources at core level through the level shifters
VD5 A5 0 {b5*vdd_core}
VD4 A4 0 {b4*vdd_core}
VD3 A3 0 {b3*vdd_core}
VD2 A2 0 {b2*vdd_core}
VD1 A1 0 {b1*vdd_core}
VD0 A0 0 {b0*vdd_core}
VDH AH 0 {bh*vdd_core}
XU5 A5 D5 DB5 VDDL VDD 0 level_up
XU4 A4 D4 DB4 VDDL VDD 0 level_up
XU3 A3 D3 DB3 VDDL VDD 0 level_up
XU2 A2 D2 DB2 VDDL VDD 0 level_up
XU1 A1 D1 DB1 VDDL VDD 0 level_up
XU0 A0 D0 DB0 VDDL VDD 0 level_up
XUH AH H HB VDDL VDD 0 level_up

* leave REF open but for a test current
XLADDER D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 H HB VREFH VREFL REF VDD 0 trim_ladder
ITEST 0 REF dc 0 ac 1

* close the test switch between pins 10 mV apart at mid-supply
VTRIM TA 0 {vdd_core}
XUT TA EN ENB VDDL VDD 0 level_up
VPIN BRP 0 {vdd/2 + 0.005}
VNIN BRN 0 {vdd/2 - 0.005}
XSHORT BRP BRN EN ENB VDD 0 input_short

.control

* read code 32, its output resistance and the switch
op
let ref32 = v(ref) - v(vmid)
let switch_ron = 0.01/abs(i(vpin))
echo "code32_v = $&ref32"
echo "switch_ron = $&switch_ron"
ac lin 1 1 1
let ladder_rout = abs(v(ref))
echo "ladder_rout = $&ladder_rout"

* step the other settings
alterparam bh=1
reset
op
let half32 = v(ref) - v(vmid)
echo "code32_half_v = $&half32"
alterparam b5=0
alterparam bh=0
reset
op
let ref0 = v(ref) - v(vmid)
echo "code0_v = $&ref0"
alterparam b5=1
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
op
let ref63 = v(ref) - v(vmid)
echo "code63_v = $&ref63"
.endc

.end
