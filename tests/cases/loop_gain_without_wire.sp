* Loop gain deck without the REF wire load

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

* build the amplifier with its output on OUTA
XBIAS IREF NBIAS PDH VDD 0 bias_mirrors
XPAIR VP VN OUT1 NBIAS VDD 0 diff_pair
XSTAGE OUT1 OUTA NBIAS PDL VDD 0 second_stage

* break the loop at OUT
* The combination below expects the plus side of VINJ on OUT and IINJ driving into OUT.
VINJ OUT OUTA dc 0 ac 1
IINJ 0 OUT dc 0 ac 0

* join the rest as front_end does
XARRAY BRP BRN VP VN OUT REF 0 feedback_array
XLADDER DH5 DH4 DH3 DH2 DH1 DH0 DL5 DL4 DL3 DL2 DL1 DL0 HH HL VREFH VREFL REF VDD 0 trim_ladder
XSHORT BRP BRN TRIMH TRIML VDD 0 input_short
XLATCH OUT VMID STROBEH Q QB VDD 0 strongarm_latch
XDOWN Q DECISION VDDL 0 level_down
XUP5 D5 DH5 DL5 VDDL VDD 0 level_up
XUP4 D4 DH4 DL4 VDDL VDD 0 level_up
XUP3 D3 DH3 DL3 VDDL VDD 0 level_up
XUP2 D2 DH2 DL2 VDDL VDD 0 level_up
XUP1 D1 DH1 DL1 VDDL VDD 0 level_up
XUP0 D0 DH0 DL0 VDDL VDD 0 level_up
XUPH HALF HH HL VDDL VDD 0 level_up
XUPT TRIM TRIMH TRIML VDDL VDD 0 level_up
XUPS STROBE STROBEH STROBEL VDDL VDD 0 level_up
XUPP PD PDH PDL VDDL VDD 0 level_up

* add the wiring of front_end
XWOUT OUT 0 cparasitic c=40f
XWVN VN 0 cparasitic c=10f
XWVP VP 0 cparasitic c=10f
XWMID VMID 0 cparasitic c=20f
XWBRP BRP 0 cparasitic c=20f
XWBRN BRN 0 cparasitic c=20f

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
save v(out) i(vinj)

* inject a voltage
ac dec 40 100 1g
let vv = v(out)
let iv = i(vinj)

* inject a current
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 100 1g
let vi = v(out)
let ii = i(vinj)

* combine the runs
let denominator = 2*(ac1.iv*vi - ac1.vv*ii) + ac1.vv + ii
let loop = -1/(1 - 1/denominator)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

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
