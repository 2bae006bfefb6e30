* Lervane closed-loop gain and bandwidth

.include $ROOT/cells/front_end.sp

* supplies, references and code 32
.include $ROOT/benches/static_fixture.sp

* excite the bridge from its own supply
VBR BRIDGE 0 {vdd}
RTP BRIDGE ARMP 2k
RBP ARMP 0 2k
RTN BRIDGE ARMN 2k
RBN ARMN 0 2k

* inject Vd/2 on each side
VDP BRP ARMP dc 0 ac 0.5
VDN ARMN BRN dc 0 ac 0.5

XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL 0 front_end

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
save v(out)

* sweep from 10 Hz to 100 MHz
ac dec 20 10 100meg

* take the gain against Vd
let gain = abs(v(out))
wrdata closed_loop.dat gain
let gain_lf = -1
meas ac gain_lf find gain at=100
if gain_lf > 0
  let gain_error_pct = abs(gain_lf/16 - 1)*100
  echo "gain_error_pct = $&gain_error_pct"
end

* find the -3 dB point
let corner_gain = gain_lf/sqrt(2)
let f3db = -1
meas ac f3db when gain=$&corner_gain fall=1
if f3db > 0
  let bandwidth_khz = f3db/1000
  echo "bandwidth_khz = $&bandwidth_khz"
end
.endc

.end
