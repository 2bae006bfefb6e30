* Lervane loop gain by Tian's injection

* supplies, references and code 32
.include $ROOT/benches/static_fixture.sp

* excite the bridge from its own supply
VBR BRIDGE 0 {vdd}
RTP BRIDGE ARMP 2k
RBP ARMP 0 2k
RTN BRIDGE ARMN 2k
RBN ARMN 0 2k
VDP BRP ARMP 0
VDN ARMN BRN 0

* cut the loop at OUT
* benches/open_loop.py writes front_end_open, whose second stage drives OUTA. The combination
* below expects the plus side of VINJ on OUT and IINJ driving into OUT.
XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL 0 OUTA front_end_open
VINJ OUT OUTA dc 0 ac 1
IINJ 0 OUT dc 0 ac 0

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
save v(out) v(outa) v(xfe.vp) v(xfe.vn) i(vinj)

* inject a voltage
ac dec 40 1 1g
let vv = v(out)
let iv = i(vinj)
let beta = mag((v(xfe.vn) - v(xfe.vp)) / v(out))

* inject a current
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1g
let vi = v(out)
let ii = i(vinj)

* combine the runs
let denominator = 2*(ac1.iv*vi - ac1.vv*ii) + ac1.vv + ii
let loop = -1/(1 - 1/denominator)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
wrdata loop_gain.dat loop_db loop_phase

* refer the loop gain to the amplifier's own gain through the array's feedback factor
* The factor is VN - VP over OUT in the voltage run. The gain-bandwidth is taken at 10 kHz, above
* the dominant pole and below the second.
let amplifier = mag(loop) / ac1.beta
let open_loop_db = db(amplifier[0])
meas ac amplifier_10k find amplifier at=10k
let gbw_mhz = amplifier_10k * 10k / 1meg
echo "open_loop_db = $&open_loop_db"
echo "gbw_mhz = $&gbw_mhz"

* read the margin at unity gain
let loop_dc_db = loop_db[0]
echo "loop_dc_db = $&loop_dc_db"
let unity_hz = -1
meas ac unity_hz when loop_db=0 fall=1
if unity_hz > 0
  meas ac phase_unity find loop_phase at=$&unity_hz
  let phase_margin_deg = 180 + phase_unity
  let unity_khz = unity_hz/1000
  echo "unity_khz = $&unity_khz"
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc

.end
