* Lervane model record, closed-loop noise spectrum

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
set wr_singlescale

* write the gain against Vd from 10 Hz to 1 MHz
ac dec 10 10 1meg
let gain_sweep = abs(v(out))
wrdata closed_loop_gain.txt gain_sweep

* write the output noise on the same sweep
* The noise sweep ends on its integrated noise, so the spectrum is the plot before it.
noise v(out) vdp dec 10 10 1meg
setplot previous
wrdata closed_loop_noise.txt onoise_spectrum
.endc

.end
