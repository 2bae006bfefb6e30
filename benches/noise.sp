* Lervane input-referred noise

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

* refer the spectrum from 0.1 Hz to 1 MHz to Vd, each point by the gain at its frequency
* The noise sweep ends on its integrated noise, so the spectrum is the plot before it.
ac dec 20 0.1 1meg
let gain_sweep = abs(v(out))
set gain_plot = $curplot
noise v(out) vdp dec 20 0.1 1meg
setplot previous
set noise_plot = $curplot
let spectrum_nv_rthz = onoise_spectrum*1e9/{$gain_plot}.gain_sweep
wrdata noise.dat spectrum_nv_rthz

* integrate the input density squared from the first point
* integ takes trapezoids against the frequency scale, so the log grid needs no weights.
let input_uv_rms_cumulative = sqrt(integ((spectrum_nv_rthz*1e-9)^2))*1e6

* read the densities and the 0.1 Hz to 10 Hz noise on the gain's plot
* meas can't read a noise plot, so the vectors move to the ac plot of the same grid.
setplot $gain_plot
let input_density = {$noise_plot}.spectrum_nv_rthz
let input_uv_rms_cumulative = {$noise_plot}.input_uv_rms_cumulative
meas ac input_1hz_nv_rthz find input_density at=1
meas ac input_10hz_nv_rthz find input_density at=10
meas ac input_1khz_nv_rthz find input_density at=1k
meas ac input_0p1_10hz_uv_rms find input_uv_rms_cumulative at=10
let input_0p1_10hz_uv_pp = 6.6*input_0p1_10hz_uv_rms
echo "input_0p1_10hz_uv_pp = $&input_0p1_10hz_uv_pp"
.endc

.end
