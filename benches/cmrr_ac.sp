* Lervane common-mode rejection against frequency, bridge return driven

.include $ROOT/cells/front_end.sp

* supplies, references and code 32
.include $ROOT/benches/static_fixture.sp

* excite the bridge from its own supply
* VCM sits in the bridge's return, so ripple on it moves both pins as common mode.
VCM RETURN 0 dc 0 ac 1
VBR BRIDGE RETURN {vdd}
RTP BRIDGE ARMP 2k
RBP ARMP RETURN 2k
RTN BRIDGE ARMN 2k
RBN ARMN RETURN 2k

* inject Vd/2 on each side
VDP BRP ARMP dc 0 ac 0.5
VDN ARMN BRN dc 0 ac 0.5

XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL 0 front_end

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
save v(out)

* take the gain from Vd with the return quiet
alter @vcm[acmag] = 0
ac dec 20 1 10meg
let gain_vd = abs(v(out))
set signal_plot = $curplot

* take the common-mode gain with Vd quiet
alter @vcm[acmag] = 1
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
ac dec 20 1 10meg
let gain_cm = abs(v(out))

* refer the common-mode gain to the input
let cmrr_db = db({$signal_plot}.gain_vd) - db(gain_cm)
wrdata cmrr_ac.dat cmrr_db
meas ac cm_gain_100khz find gain_cm at=100k
meas ac cmrr_100khz_db find cmrr_db at=100k
.endc

.end
