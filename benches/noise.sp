* Lervane input-referred noise at 10 kHz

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

XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD VDD VDDL 0 front_end

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control

* take the gain at 10 kHz
ac lin 1 10k 10k
let gain_ac = abs(v(out))
set gain_text = $&gain_ac
echo "gain_10k = $gain_text"

* refer the output noise to Vd
noise v(out) vdp lin 1 10k 10k
setplot noise1
let output_nv_rthz = onoise_spectrum*1e9
let gain_10k = $gain_text
let input_nv_rthz = output_nv_rthz/gain_10k
echo "output_nv_rthz = $&output_nv_rthz"
echo "input_nv_rthz = $&input_nv_rthz"

* write the spectrum from 10 Hz to 1 MHz, each point referred by the gain at its frequency
* The noise sweep ends on its integrated noise, so the spectrum is the plot before it.
ac dec 10 10 1meg
let gain_sweep = abs(v(out))
set gain_plot = $curplot
noise v(out) vdp dec 10 10 1meg
setplot previous
let spectrum_nv_rthz = onoise_spectrum*1e9/{$gain_plot}.gain_sweep
wrdata noise.dat spectrum_nv_rthz
.endc

.end
