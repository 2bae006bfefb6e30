* Lervane trim ladder step error over the 64 codes

.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

* supplies and references
VDD VDD 0 {vdd}
VREFHS HS 0 {vdd/2+0.256}
RREFH HS VREFH 100
VREFLS LS 0 {vdd/2-0.256}
RREFL LS VREFL 100

* drive each bit and its inverse from the rails
* The 2 kOhm stands for a level shifter's output, and the half-step leg stays off.
VD5 A5 0 {b5*vdd}
VD4 A4 0 {b4*vdd}
VD3 A3 0 {b3*vdd}
VD2 A2 0 {b2*vdd}
VD1 A1 0 {b1*vdd}
VD0 A0 0 {b0*vdd}
VDB5 B5 0 {(1-b5)*vdd}
VDB4 B4 0 {(1-b4)*vdd}
VDB3 B3 0 {(1-b3)*vdd}
VDB2 B2 0 {(1-b2)*vdd}
VDB1 B1 0 {(1-b1)*vdd}
VDB0 B0 0 {(1-b0)*vdd}
VH AH 0 0
VHB BH 0 {vdd}
RD5 A5 D5 2k
RD4 A4 D4 2k
RD3 A3 D3 2k
RD2 A2 D2 2k
RD1 A1 D1 2k
RD0 A0 D0 2k
RDB5 B5 DB5 2k
RDB4 B4 DB4 2k
RDB3 B3 DB3 2k
RDB2 B2 DB2 2k
RDB1 B1 DB1 2k
RDB0 B0 DB0 2k
RH AH H 2k
RHB BH HB 2k

XDUT D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 H HB VREFH VREFL REF VDD 0 trim_ladder

* load REF with the R2b string into VP
VVP VP 0 {vdd/2}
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
XR2B15 R14 VP 0 rppd w=0.6u l=119.77u

.control
save v(ref) v(vp)
let refs = vector(64)
let done = 0

* step the 64 codes
let k = 0
while k < 64
  let b5v = floor(k/32) - 2*floor(k/64)
  let b4v = floor(k/16) - 2*floor(k/32)
  let b3v = floor(k/8) - 2*floor(k/16)
  let b2v = floor(k/4) - 2*floor(k/8)
  let b1v = floor(k/2) - 2*floor(k/4)
  let b0v = k - 2*floor(k/2)
  alterparam b5=$&b5v
  alterparam b4=$&b4v
  alterparam b3=$&b3v
  alterparam b2=$&b2v
  alterparam b1=$&b1v
  alterparam b0=$&b0v
  reset
  op
  let const.refs[const.k] = v(ref) - v(vp)
  let const.done = const.done + 1
  destroy
  setplot const
  let k = k + 1
end
echo "ladder_steps: $&done codes"

* refer REF to the open-circuit ladder output through the 765k/816k load divider
let open = refs * 816/765
let lsb = 8m
let step = open[1,63] - open[0,62]
let dnl = abs(step/lsb - 1)

* find the code below the worst step
let worst_code = 0
let m = 1
while m < 63
  if dnl[m] > dnl[worst_code]
    let worst_code = m
  end
  let m = m + 1
end

* report
if done = 64
  let step_error_lsb = vecmax(dnl)
  let min_step_lsb = vecmin(step)/lsb
  let max_step_lsb = vecmax(step)/lsb
  let code32_mv = open[32]*1000
  echo "step_error_lsb = $&step_error_lsb"
  echo "worst_code = $&worst_code"
  echo "min_step_lsb = $&min_step_lsb"
  echo "max_step_lsb = $&max_step_lsb"
  echo "code32_mv = $&code32_mv"
end
.endc

.end
