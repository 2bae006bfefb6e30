* Trim ladder transfer over all 128 settings

.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0 bh=0

* supplies and references
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd_core}
VMIDS MIDS 0 {vdd/2}
RMID MIDS VMID 1k
CMID VMID 0 10p
VREFHS HS 0 {vdd/2+0.256}
RREFH HS VREFH 100
VREFLS LS 0 {vdd/2-0.256}
RREFL LS VREFL 100

* bit sources at core level
VD5 A5 0 {b5*vdd_core}
VD4 A4 0 {b4*vdd_core}
VD3 A3 0 {b3*vdd_core}
VD2 A2 0 {b2*vdd_core}
VD1 A1 0 {b1*vdd_core}
VD0 A0 0 {b0*vdd_core}
VDH AH 0 {bh*vdd_core}

* level shifters
XU5 A5 D5 DB5 VDDL VDD 0 level_up
XU4 A4 D4 DB4 VDDL VDD 0 level_up
XU3 A3 D3 DB3 VDDL VDD 0 level_up
XU2 A2 D2 DB2 VDDL VDD 0 level_up
XU1 A1 D1 DB1 VDDL VDD 0 level_up
XU0 A0 D0 DB0 VDDL VDD 0 level_up
XUH AH H HB VDDL VDD 0 level_up

XLADDER D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 H HB VREFH VREFL REF VDD 0 trim_ladder

* load: R2b string of 15 units into VP, held near VMID by the amplifier
XR2B1 REF R1 0 rppd w=0.6u l=119.77u
XR2B2 R1 R2 0 rppd w=0.6u l=119.77u
XR2B3 R2 R3 0 rppd w=0.6u l=119.77u
XR2B4 R3 R4 0 rppd w=0.6u l=119.77u
XR2B5 R4 R5 0 rppd w=0.6u l=119.77u
XR2B6 R5 R6 0 rppd w=0.6u l=119.77u
XR2B7 R6 R7 0 rppd w=0.6u l=119.77u
XR2B8 R7 R8 0 rppd w=0.6u l=119.77u
XR2B9 R8 R9 0 rppd w=0.6u l=119.77u
XR2B10 R9 R10 0 rppd w=0.6u l=119.77u
XR2B11 R10 R11 0 rppd w=0.6u l=119.77u
XR2B12 R11 R12 0 rppd w=0.6u l=119.77u
XR2B13 R12 R13 0 rppd w=0.6u l=119.77u
XR2B14 R13 R14 0 rppd w=0.6u l=119.77u
XR2B15 R14 VMID 0 rppd w=0.6u l=119.77u

.control
let refs = vector(128)
let mids = vector(128)

* step all 128 settings, the half step as the lowest bit
let k = 0
while k < 128
  let b5v = floor(k/64) - 2*floor(k/128)
  let b4v = floor(k/32) - 2*floor(k/64)
  let b3v = floor(k/16) - 2*floor(k/32)
  let b2v = floor(k/8) - 2*floor(k/16)
  let b1v = floor(k/4) - 2*floor(k/8)
  let b0v = floor(k/2) - 2*floor(k/4)
  let bhv = k - 2*floor(k/2)
  alterparam b5=$&b5v
  alterparam b4=$&b4v
  alterparam b3=$&b3v
  alterparam b2=$&b2v
  alterparam b1=$&b1v
  alterparam b0=$&b0v
  alterparam bh=$&bhv
  reset
  op
  let const.refs[const.k] = v(ref)
  let const.mids[const.k] = v(vmid)
  destroy
  setplot const
  let k = k + 1
end

* refer REF to the open-circuit ladder output through the 765k/816k load divider
let open = mids + (refs - mids) * 816/765
* Step error is taken against the nominal 4 mV, INL against the end-point line.
let lsb = 4m
let step = open[1,127] - open[0,126]
let steperr = abs(step - lsb) / lsb
let line = open[0] + (open[127] - open[0]) * vector(128) / 127
let inl = abs(open - line) / lsb

* report
let step_error_lsb = vecmax(steperr)
let inl_lsb = vecmax(inl)
let min_step_lsb = vecmin(step) / lsb
let code32_mv = (open[64] - mids[64]) * 1000
echo "step_error_lsb = $&step_error_lsb"
echo "inl_lsb = $&inl_lsb"
echo "min_step_lsb = $&min_step_lsb"
echo "code32_mv = $&code32_mv"
.endc

.end
