* Lervane model check, transistor wake-up

.include <<header>>
.include <<netlist>>
.include <<root>>/cells/front_end.sp

* Solve with KLU, as the whole-circuit testbenches do
.option klu

* supplies, with IREF's source off while PD is high
* PD is high from 1 us to 11 us, ten time constants of the 100 kOhm and 10 pF load. At tt the wake-up time
* came within 10 ns of the one after a 20 us sleep, as the powerdown testbench sleeps.
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd_core}
IREF VDD IREF pwl(0 5u 1u 5u 1.01u 0 11u 0 11.01u 5u)
VPD PDS 0 pwl(0 0 1u 0 1.01u {vdd_core} 11u {vdd_core} 11.01u 0)
RPD PDS PD 1k
RCHOPCLK 0 CHOPCLK 1k

* mid-supply and ladder references, centred on VMID
VMIDS MIDS 0 {vdd/2}
RMID MIDS VMID 1k
CMID VMID 0 10p
VREFHS REFHS 0 {vdd/2+0.256}
RREFH REFHS VREFH 100
VREFLS REFLS 0 {vdd/2-0.256}
RREFL REFLS VREFL 100

* hold code 32 with the trim idle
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
CDEC DECISION 0 5f

* bridge on its own supply at Vd = -40 mV, Vd/2 on each side
VBR BRIDGE 0 {vdd}
RTP BRIDGE ARMP 2k
RBP ARMP 0 2k
RTN BRIDGE ARMN 2k
RBN ARMN 0 2k
VDP BRP ARMP -20m
VDN ARMN BRN -20m

XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL 0 front_end

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
* The times below are those of the sources, which control lines cannot read.
save v(out)
tran 20n 19u

* read OUT asleep and settled
meas tran out_asleep_v find v(out) at=11u
meas tran out_settled_v find v(out) at=19u

* find the last time OUT sits outside 0.1 % of its settled value after PD falls
let outside = (abs(v(out) - out_settled_v) gt 1m * out_settled_v) * (time gt 11u)
let last_outside = vecmax(outside * time)
if last_outside < 11e-6
  echo "OUT never leaves 0.1 % of its settled value after PD falls"
  quit 1
end
if last_outside > 16e-6
  echo "OUT is still outside 0.1 % of its settled value 5 us after PD falls"
  quit 1
end
let wake_us = (last_outside - 11u) * 1e6
echo "wake_us = $&wake_us"
.endc

.end
