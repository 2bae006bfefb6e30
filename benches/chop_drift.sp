* Lervane chopped offset drift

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

* code sources for the search, trim released and the half-step leg off
VD5 CODE5 0 dc 0
RD5 CODE5 D5 1k
VD4 CODE4 0 dc 0
RD4 CODE4 D4 1k
VD3 CODE3 0 dc 0
RD3 CODE3 D3 1k
VD2 CODE2 0 dc 0
RD2 CODE2 D2 1k
VD1 CODE1 0 dc 0
RD1 CODE1 D1 1k
VD0 CODE0 0 dc 0
RD0 CODE0 D0 1k
RHALF 0 HALF 1k
RTRIM 0 TRIM 1k
RSTROBE 0 STROBE 1k
RPD 0 PD 1k
CDEC DECISION 0 5f

* hold the chopper in one phase
VPHASE PHASE 0 dc 0
RPHASE PHASE CHOPCLK 1k

* balanced bridge on its own supply
VBR BRIDGE 0 {vdd}
RTP BRIDGE BRP 2k
RBP BRP 0 2k
RTN BRIDGE BRN 2k
RBN BRN 0 2k

XFE BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL 0 front_end

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
* Skip the plain Newton solve of each operating point. From zero it fails on this front end, and
* gmin stepping alone takes a third of the time of the fallbacks after it.
option noopiter

* read the logic supply at 27 C
* Vectors made with let stay in the plot of the analysis that made them, so the results that
* pass from one operating point to the next are kept in shell variables.
option temp=27
op
let level_now = v(vddl)
set logic_supply = "$&level_now"

* search each held phase at 27 C, a bit at a time from bit 5, keeping a bit while OUT <= VMID
foreach phase 0 1
  let phase_level = $phase * $logic_supply
  alter vphase dc = $&phase_level
  foreach bit 5 4 3 2 1 0
    alter vd$bit dc = 0
  end
  set code = 0
  foreach bit 5 4 3 2 1 0
    alter vd$bit dc = $logic_supply
    op
    if v(out) gt v(vmid)
      alter vd$bit dc = 0
    else
      let code_now = $code + 2^$bit
      set code = "$&code_now"
    end
  end
  set code_$phase = "$code"
end
echo "c1 = $code_0"
echo "c2 = $code_1"

* input-referred offset of each phase at its own code, at 27 C, then -40 C and 85 C
* The run keeps its mismatch draw when the temperature moves, so each offset is the same die's.
set slot = 0
foreach celsius 27 -40 85
  option temp=$celsius
  foreach phase 0 1
    if $phase eq 0
      set code = "$code_0"
    else
      set code = "$code_1"
    end
    let phase_level = $phase * $logic_supply
    alter vphase dc = $&phase_level
    foreach bit 5 4 3 2 1 0
      let drive = (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))) * $logic_supply
      alter vd$bit dc = $&drive
    end
    op
    let offset_now = (v(out) - v(vmid)) / 16
    set offset_$slot = "$&offset_now"
    let slot_now = $slot + 1
    set slot = "$&slot_now"
  end
end

* move of the chopped mean and of phase 1 alone from 27 C
let offset_27c_uv = ($offset_0 + $offset_1) / 2 * 1e6
let mean_cold_uv = (($offset_2 + $offset_3) - ($offset_0 + $offset_1)) / 2 * 1e6
let mean_hot_uv = (($offset_4 + $offset_5) - ($offset_0 + $offset_1)) / 2 * 1e6
let phase1_cold_uv = ($offset_2 - $offset_0) * 1e6
let phase1_hot_uv = ($offset_4 - $offset_0) * 1e6
echo "offset_27c_uv = $&offset_27c_uv"
echo "mean_cold_uv = $&mean_cold_uv"
echo "mean_hot_uv = $&mean_hot_uv"
echo "phase1_cold_uv = $&phase1_cold_uv"
echo "phase1_hot_uv = $&phase1_hot_uv"
let drift_uv = max(abs(mean_cold_uv), abs(mean_hot_uv))
let unchopped_drift_uv = max(abs(phase1_cold_uv), abs(phase1_hot_uv))
echo "drift_uv = $&drift_uv"
echo "unchopped_drift_uv = $&unchopped_drift_uv"
.endc

.end
