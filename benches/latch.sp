* StrongARM latch input offset

* supplies and references
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd_core}
IREF VDD IREF 5u
VREFHS REFHS 0 {vdd/2+0.256}
RREFH REFHS VREFH 100
VREFLS REFLS 0 {vdd/2-0.256}
RREFL REFLS VREFL 100

* hold the logic at code 32, awake, with the bridge balanced
VHIGH LOGICH 0 {vdd_core}
RD5 LOGICH D5 1k
RD4 0 D4 1k
RD3 0 D3 1k
RD2 0 D2 1k
RD1 0 D1 1k
RD0 0 D0 1k
RHALF 0 HALF 1k
RTRIM 0 TRIM 1k
RPD 0 PD 1k
RCHOPCLK 0 CHOPCLK 1k
VBRIDGE BRIDGE 0 {vdd/2}
RBP BRIDGE BRP 1k
RBN BRIDGE BRN 1k

* strobe at 1 MHz, rising at 0.5 us + n us
VCLK CLKS 0 pulse(0 {vdd_core} 0.5u 2n 2n 498n 1u)
RCLK CLKS STROBE 50
CDEC DECISION 0 5f

XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL 0 front_end

* load the output
CL OUT 0 10p
RL OUT 0 100k

* search VMID about OUT by successive approximation
* The latch compares OUT (INP) with VMID (INN). VCENTRE is set to OUT's operating point before the
* run, and VMID starts there. After each strobe the decision moves VMID up (DECISION high) or down
* by a step that halves from 6.4 mV, through the charge that BTRACK puts on CTRACK while WIN is
* high. Nine strobes cover +-12.8 mV, 7 sigma of the latch's own offset, and leave VMID within
* 25 uV of the point where the decision flips.
VCENTRE CENTRE 0 {vdd/2}
VWIN WIN 0 pulse(0 1 0.6u 1n 1n 348n 1u)
VSTEP STEP 0 pwl(0 6.4m 1u 6.4m 1.001u 3.2m 2u 3.2m 2.001u 1.6m 3u 1.6m 3.001u 0.8m 4u 0.8m 4.001u 0.4m 5u 0.4m 5.001u 0.2m 6u 0.2m 6.001u 0.1m 7u 0.1m 7.001u 0.05m 8u 0.05m 8.001u 0.025m 9u 0.025m 9.001u 0)
BTRACK 0 TRACK I = v(win) * v(step) * 1n / 350n * (v(decision) > {vdd_core/2} ? 1 : -1)
CTRACK TRACK 0 1n
RTRACK TRACK 0 1g
ETRACK RAMPED CENTRE TRACK 0 1
RMID RAMPED VMID 1k
CMID VMID 0 10p

.control
save v(decision) v(out) v(vmid) v(track) v(win)

* centre the search on OUT
op
let out_op = v(out)
alter vcentre dc = $&out_op

* Keep the step under 10 ns through precharge. With longer steps, three runs in
* about fifty stopped with 'timestep too small' at the start of a strobe edge.
tran 50n 9.6u 0 10n

* read where the search ended, just before the tenth strobe
let vin = v(out) - v(vmid)
let vflip = 1
meas tran vflip find vin at=9.45u
if abs(vflip) > 0.0127
  echo "the search ran off its range"
  quit 1
end

* count the strobes that read OUT above VMID
let high = 0
let strobe = 1
while strobe < 10
  let later = time ge (strobe - 1) * 1u + 0.7u
  let index = floor(length(time) * (1 - mean(later)))
  if v(decision)[index] > 0.6
    let high = high + 1
  end
  let strobe = strobe + 1
end

* print the flip point
let offset_mv = vflip * 1000
echo "offset_mv = $&offset_mv"
echo "strobes_high = $&high"
.endc

.end
