* Lervane front-end DC common-mode rejection

.include $ROOT/cells/front_end.sp

* supplies, references and code 32
.include $ROOT/benches/static_fixture.sp

* excite the bridge from its own supply
* VCM sits in the bridge's return, so it moves both pins by the same amount.
VCM RETURN 0 0
VBR BRIDGE RETURN {vdd}
RTP BRIDGE ARMP 2k
RBP ARMP RETURN 2k
RTN BRIDGE ARMN 2k
RBN ARMN RETURN 2k

* keep the bridge balanced
VDP BRP ARMP 0
VDN ARMN BRN 0

XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL 0 front_end

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
save v(out) v(return)

* step the common mode by 200 mV
dc vcm -0.1 0.1 0.2
let step_cm = v(return)[1] - v(return)[0]
let step_out = abs(v(out)[1] - v(out)[0])
let step_out_uv = step_out*1e6
echo "step_out_uv = $&step_out_uv"

* refer the step to the input
* The 1 nV added to the step keeps the figure finite for a perfectly balanced circuit.
let cmrr_db = 20*log10(16*step_cm/(step_out + 1e-9))
echo "cmrr_db = $&cmrr_db"
.endc

.end
