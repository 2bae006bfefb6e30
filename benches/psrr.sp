* Lervane supply rejection from VDD

.include $ROOT/cells/front_end.sp

* supplies, references and code 32
.include $ROOT/benches/static_fixture.sp

* ripple the macro's VDD only
* The bridge, VMID and the ladder references keep their own quiet sources, so the figure is the
* front end's own rejection and not that of a bridge or reference fed from the same rail.
VRIPPLE VDDR VDD dc 0 ac 1

* excite the bridge from its own supply
VBR BRIDGE 0 {vdd}
RTP BRIDGE ARMP 2k
RBP ARMP 0 2k
RTN BRIDGE ARMN 2k
RBN ARMN 0 2k

* inject Vd/2 on each side
VDP BRP ARMP dc 0 ac 0.5
VDN ARMN BRN dc 0 ac 0.5

XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDDR VDDL 0 front_end

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
save v(out)

* take the gain from Vd with VDD quiet
alter @vripple[acmag] = 0
ac dec 20 1 10meg
let gain_vd = abs(v(out))
set signal_plot = $curplot

* take the gain from VDD with Vd quiet
alter @vripple[acmag] = 1
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
ac dec 20 1 10meg
let gain_vdd = abs(v(out))

* refer the supply's gain to the input
let psrr_db = db({$signal_plot}.gain_vd) - db(gain_vdd)
wrdata psrr.dat psrr_db
meas ac psrr_10hz_db find psrr_db at=10
meas ac psrr_100khz_db find psrr_db at=100k
.endc

.end
