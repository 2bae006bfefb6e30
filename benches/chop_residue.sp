* Lervane chopper residue

.include $ROOT/cells/front_end.sp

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

* hold the logic at code 32 with the half-step leg on, trim released
VHIGH LOGICH 0 {vdd_core}
RD5 LOGICH D5 1k
RD4 0 D4 1k
RD3 0 D3 1k
RD2 0 D2 1k
RD1 0 D1 1k
RD0 0 D0 1k
RHALF LOGICH HALF 1k
RTRIM 0 TRIM 1k
RSTROBE 0 STROBE 1k
RPD 0 PD 1k
CDEC DECISION 0 5f

* for each Vd, phase 1 held for 16 us, phase 2 held for 16 us, then one period chopped at 62.5 kHz
* Each half of the chopped period starts from the other phase's settled level, as it does in
* steady chopping, so the period needs no run-in.
VCLOCK CLOCK 0 pwl(0 0
+ 16u 0 16.002u {vdd_core} 32u {vdd_core} 32.002u 0 40u 0 40.002u {vdd_core} 48u {vdd_core} 48.002u 0
+ 64u 0 64.002u {vdd_core} 80u {vdd_core} 80.002u 0 88u 0 88.002u {vdd_core} 96u {vdd_core} 96.002u 0
+ 112u 0 112.002u {vdd_core} 128u {vdd_core} 128.002u 0 136u 0 136.002u {vdd_core} 144u {vdd_core} 144.002u 0)
RCLOCK CLOCK CHOPCLK 1k

* excite the bridge from its own supply
VBR BRIDGE 0 {vdd}
RTP BRIDGE ARMP 2k
RBP ARMP 0 2k
RTN BRIDGE ARMN 2k
RBN ARMN 0 2k

* inject Vd/2 on each side, -40 mV, 0 and +40 mV, each step 0.5 us after a chopped period
VDP BRP ARMP pwl(0 -20m 48.5u -20m 48.7u 0 96.5u 0 96.7u 20m)
VDN ARMN BRN pwl(0 -20m 48.5u -20m 48.7u 0 96.5u 0 96.7u 20m)

XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL 0 front_end

* load the output
CL OUT 0 10p
RL OUT 0 100k

.save v(out) v(vmid) v(chopclk)

.control
* Skip the plain Newton solve of the operating point, which fails from zero on this front end and
* leaves the run to slower fallbacks.
option noopiter

* Limit the step to 20 ns, as the whole-circuit testbenches do. With 50 ns some runs stopped on a
* timestep too small at an edge of CHOPCLK.
tran 20n 145u

* each Vd's held levels, the last 3 us of each phase, and its chopped period between falling edges
let residue_uv = 0
let reads = 0
let index = 0
foreach read negative zero positive
  unlet begin held_1 held_2 end_1 end_2 start half finish phase_1 phase_2 chopped read_uv held_ripple_mv
  let begin = 48u * index
  let held_1 = begin + 13u
  let end_1 = begin + 16u
  let held_2 = begin + 29u
  let end_2 = begin + 32u
  meas tran out1_$read avg v(out) from=$&held_1 to=$&end_1
  meas tran mid1_$read avg v(vmid) from=$&held_1 to=$&end_1
  meas tran out2_$read avg v(out) from=$&held_2 to=$&end_2
  meas tran mid2_$read avg v(vmid) from=$&held_2 to=$&end_2
  meas tran start_$read when v(chopclk)=0.6 fall=1 td=$&held_2
  let start = start_$read
  let half = start + 8u
  meas tran finish_$read when v(chopclk)=0.6 fall=1 td=$&half
  let finish = finish_$read
  meas tran outc_$read avg v(out) from=$&start to=$&finish
  meas tran midc_$read avg v(vmid) from=$&start to=$&finish

  * residue, input-referred
  let phase_1 = out1_$read - mid1_$read
  let phase_2 = out2_$read - mid2_$read
  let chopped = outc_$read - midc_$read
  let read_uv = (chopped - (phase_1 + phase_2) / 2) / 16 * 1e6
  let held_ripple_mv = (phase_2 - phase_1) * 1000
  echo "residue_{$read}_uv = $&read_uv"
  echo "held_ripple_{$read}_mv = $&held_ripple_mv"
  let residue_uv = max(residue_uv, abs(read_uv))
  let reads = reads + (abs(finish - start - 16u) lt 0.1u) + 0 * read_uv
  let index = index + 1
end

if reads eq 3
  echo "residue_uv = $&residue_uv"
else
  echo "chop_residue: a read is not one whole chopping period"
end
.endc

.end
