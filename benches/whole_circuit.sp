* Lervane whole-circuit fixture

* Solve with KLU. With every block extracted the front end has several hundred devices and
* wiring capacitors, and KLU took the function testbench at tt from 63 to 46 s with the same
* figures. No noise analysis runs on this fixture.
.option klu

* supplies ramped from zero
VDD VDD 0 pwl(0 0 5u {vdd})
VDDL VDDL 0 pwl(0 0 5u {vdd_core})
* IREF's source gives iref_asleep while PD is high, zero where a system switches it off
IREF VDD IREF pwl(0 0 5u 5u {t_sleep} 5u {t_sleep+10n} {iref_asleep} {t_wake} {iref_asleep} {t_wake+10n} 5u)

* bridge, 2 kOhm arms on its own supply
VBR BRIDGE 0 pwl(0 0 5u {vdd})
RTP BRIDGE ARMP 2k
RBP ARMP 0 2k
RTN BRIDGE ARMN 2k
RBN ARMN 0 2k

* bridge zero offset vd_zero, then -vd_signal and +vd_signal for t_hold each, Vd/2 on each side
VDP BRP ARMP pwl(0 {vd_zero/2} {t_signal} {vd_zero/2} {t_signal+0.2u} {(vd_zero-vd_signal)/2} {t_signal+t_hold} {(vd_zero-vd_signal)/2} {t_signal+t_hold+0.2u} {(vd_zero+vd_signal)/2})
VDN ARMN BRN pwl(0 {vd_zero/2} {t_signal} {vd_zero/2} {t_signal+0.2u} {(vd_zero-vd_signal)/2} {t_signal+t_hold} {(vd_zero-vd_signal)/2} {t_signal+t_hold+0.2u} {(vd_zero+vd_signal)/2})

* mid-supply and ladder references, centred ref_shift above VMID
VMIDS MIDS 0 pwl(0 0 5u {vdd/2})
RMID MIDS VMID 1k
CMID VMID 0 10p
VREFHS REFHS 0 pwl(0 0 5u {vdd/2+ref_shift+0.256})
RREFH REFHS VREFH 100
VREFLS REFLS 0 pwl(0 0 5u {vdd/2+ref_shift-0.256})
RREFL REFLS VREFL 100

* 1 MHz clock, reset released at 10 us, start pulse at t_start
VCLK CLKS 0 pulse(0 {vdd_core} 0.5u 2n 2n 498n 1u)
RCLK CLKS CLK 50
VRSTN RSTNS 0 pwl(0 0 10u 0 10.002u {vdd_core})
RRSTN RSTNS RSTN 1k
VSTART STARTS 0 pwl(0 0 {t_start} 0 {t_start+2n} {vdd_core} {t_start+2u} {vdd_core} {t_start+2.002u} 0)
RSTART STARTS START 1k

* power-down from t_sleep to t_wake
VPD PDS 0 pwl(0 0 {t_sleep} 0 {t_sleep+10n} {vdd_core} {t_wake} {vdd_core} {t_wake+10n} 0)
RPD PDS PD 1k

* chopped mode from t_chop to t_normal and again from t_rechop
VCHOP CHOPS 0 pwl(0 0 {t_chop} 0 {t_chop+10n} {vdd_core} {t_normal} {vdd_core} {t_normal+10n} 0 {t_rechop} 0 {t_rechop+10n} {vdd_core})
RCHOP CHOPS CHOP 1k

* trim logic and front end
XLOGIC CLK RSTN START DECISION PD CHOP D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DONE CHOPCLK VDDL trim_logic
XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL 0 front_end

* load
CL OUT 0 10p
RL OUT 0 100k
