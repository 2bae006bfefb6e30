* StrongARM latch decision time at 1 mV

* supplies
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd_core}

* INN at mid-supply through the VMID source impedance
VINN INNS 0 {vdd/2}
RINN INNS INN 1k
CINN INN 0 10p

* INP 1 mV below INN, then 1 mV above from 1 us and below again from 2 us
VINP INPS 0 pwl(0 {vdd/2-1m} 1u {vdd/2-1m} 1.01u {vdd/2+1m} 2u {vdd/2+1m} 2.01u {vdd/2-1m})
RINP INPS INP 1k
CINP INP 0 10p

* drive CLK through the output inverter of level_up, strobes rising at 0.5, 1.5 and 2.5 us
VSTB STBS 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
RSTB STBS STBB 50
XCN CLK STBB 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCP CLK STBB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XDUT INP INN CLK Q QB VDD 0 strongarm_latch

* load Q with level_down, drawn here from kit devices, and its wire to the logic
XL1 LB Q 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2 LB Q VDDL VDDL sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XL3 DECISION LB 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL4 DECISION LB VDDL VDDL sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
CWD DECISION 0 5f

.control
save v(clk) v(q) v(vdd)
tran 0.1n 3.2u 0 1n

* time Q from the rising CLK of each strobe after the first
let half = v(vdd)[0] / 2
let clk_rise = -1
let clk_fall_strobe = -1
let q_rise = -1
let q_fall = -1
meas tran clk_rise when v(clk)=$&half rise=1 td=1.4u
meas tran q_rise when v(q)=$&half rise=1 td=1.4u
meas tran clk_fall_strobe when v(clk)=$&half rise=1 td=2.4u
meas tran q_fall when v(q)=$&half fall=1 td=2.4u
if clk_rise < 0 or q_rise < 0 or clk_fall_strobe < 0 or q_fall < 0
  echo "latch_decision: a strobe or a decision is missing"
  quit 1
end
if q_rise > 2u or q_fall > 3u
  echo "latch_decision: Q did not settle within its strobe"
  quit 1
end

* print both edges and the slower one
let decision_rise_ns = (q_rise - clk_rise) * 1e9
let decision_fall_ns = (q_fall - clk_fall_strobe) * 1e9
let decision_ns = max(decision_rise_ns, decision_fall_ns)
echo "decision_rise_ns = $&decision_rise_ns"
echo "decision_fall_ns = $&decision_fall_ns"
echo "decision_ns = $&decision_ns"
.endc

.end
