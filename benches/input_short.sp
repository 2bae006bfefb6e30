* Lervane input short on-resistance

* power the switch and its load
VDD VDD 0 {vdd}
VHALF HALF 0 {vdd/2}

* excite the bridge from its own supply
VBR BRIDGE 0 {vdd}
RTP BRIDGE ARMP 2k
RBP ARMP 0 2k
RTN BRIDGE ARMN 2k
RBN ARMN 0 2k

* unbalance the bridge by 100 mV
* A large imbalance puts 0.4 to 1.3 mV across the switch, well clear of the solver's tolerance.
VDP BRP ARMP dc 50m
VDN ARMN BRN dc 50m

* close the switch with level-shifter edges
VEN ENDRIVE 0 pulse(0 {vdd} 200n 5n 5n 10u 20u)
VENB ENBDRIVE 0 pulse({vdd} 0 200n 5n 5n 10u 20u)
REN ENDRIVE EN 2k
RENB ENBDRIVE ENB 2k

XDUT BRP BRN EN ENB VDD 0 input_short

* load the pins with the input legs
RLEGP BRP HALF 50k
RLEGN BRN HALF 50k

.control
save v(brp) v(brn) v(half) v(en) v(enb) i(vdp)

* close the switch and let it settle
tran 5n 2u

* take the resistance from the drop and the switch current
let drop = -1
let source = 0
let open_v = -1
let across = v(brp) - v(brn)
let brp_v = -1
meas tran drop find across at=1.8u
meas tran source find i(vdp) at=1.8u
meas tran brp_v find v(brp) at=1.8u
meas tran open_v find across at=150n
if drop > 0 & open_v > drop & brp_v > 0 & abs(source) > 0
  let through = abs(source) - (brp_v - v(half)[0])/50k
  let ron_ohm = drop/through
  let open_mv = open_v*1000
  let drop_mv = drop*1000
  echo "open_mv = $&open_mv"
  echo "drop_mv = $&drop_mv"
  echo "ron_ohm = $&ron_ohm"
end
.endc

.end
