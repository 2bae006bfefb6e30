* Lervane model check, transistor closed loop

.include <<header>>
.include <<netlist>>
.include <<root>>/cells/front_end.sp

* supplies, references and code 32
.include <<root>>/benches/static_fixture.sp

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

* take the gain against Vd at 100 Hz, signed against 16
ac lin 1 100 100
let gain_100 = abs(v(out))
let gain_error_pct = (gain_100/16 - 1)*100
echo "gain_100 = $&gain_100"
echo "gain_error_pct = $&gain_error_pct"

* refer the output noise at 10 kHz to Vd as the noise bench does
ac lin 1 10k 10k
let gain_ac = abs(v(out))
set gain_text = $&gain_ac
echo "gain_10k = $gain_text"
noise v(out) vdp lin 1 10k 10k
let gain_10k = $gain_text
let input_nv_rthz = onoise_spectrum*1e9/gain_10k
echo "input_nv_rthz = $&input_nv_rthz"
.endc

.end
