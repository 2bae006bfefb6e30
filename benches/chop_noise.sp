* Lervane noise in one held chopper phase

.include <<header>>
.include <<netlist>>

* power the circuit
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd_core}
IREF VDD IREF 5u

* set mid-supply and the ladder references
VMIDS MIDS 0 {vdd/2}
RMID MIDS VMID 1k
CMID VMID 0 10p
VREFHS REFHS 0 {vdd/2+0.256}
RREFH REFHS VREFH 100
VREFLS REFLS 0 {vdd/2-0.256}
RREFL REFLS VREFL 100

* hold the logic at code 32 and the chopper in its phase
VHIGH LOGICH 0 {vdd_core}
RD5 LOGICH D5 1k
RD4 0 D4 1k
RD3 0 D3 1k
RD2 0 D2 1k
RD1 0 D1 1k
RD0 0 D0 1k
RHALF 0 HALF 1k
RTRIM 0 TRIM 1k
RSTROBE 0 STROBE 1k
RPD 0 PD 1k
VPHASE PHASE 0 <<phase>>
RCHOPCLK PHASE CHOPCLK 1k
CDEC DECISION 0 5f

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
set filetype=ascii

* Skip the plain Newton solve of the operating point. From zero it fails on this front end, and
* the fallbacks after it failed at ss_cold and ff_cold, while gmin stepping alone converges.
option noopiter

* gain against Vd and every source's output noise over the band
ac dec <<points>> 0.1 10
let gain = abs(v(out))
write <<name>>_band_gain.raw gain
* The noise sweep ends on its integrated noise, so the spectrum is the plot before it.
noise v(out) vdp dec <<points>> 0.1 10 1
setplot previous
write <<name>>_band_noise.raw all

* the same at the odd harmonics of the chopping frequency
ac lin <<harmonics>> <<chop_hz>> <<top_hz>>
let gain = abs(v(out))
write <<name>>_harmonic_gain.raw gain
noise v(out) vdp lin <<harmonics>> <<chop_hz>> <<top_hz>> 1
setplot previous
write <<name>>_harmonic_noise.raw all
.endc

.end
