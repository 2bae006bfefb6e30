* Large-signal stand-in for front_end with known answers

.subckt front_end BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL VSS

* ideal output about VMID, bent past the knees and clamped
* Past a knee the output falls short of the line by bend (x - knee)^2, x being gain Vd, and it
* stays flat beyond the top of that parabola, so that it never turns back.
BLINE LINE VSS V = {gain} * (v(BRP) - v(BRN))
BHIGH HIGH VSS V = min(max(v(LINE) - {knee}, 0), {0.5 / bend_high})
BLOW LOW VSS V = min(max(-v(LINE) - {knee}, 0), {0.5 / bend_low})
BTARGET TARGET VSS V = max({clamp_low}, min({clamp_high}, v(VMID)
+ + min(max(v(LINE), {-knee - 0.5 / bend_low}), {knee + 0.5 / bend_high})
+ - {bend_high} * v(HIGH) * v(HIGH) + {bend_low} * v(LOW) * v(LOW)))

* one pole with its own time constant each way
BCHARGE VSS SLOW I = 1n * (v(TARGET) - v(SLOW)) / (v(TARGET) > v(SLOW) ? {tau_rise} : {tau_fall})
CSLOW SLOW VSS 1n

* a second-order section of natural frequency fring and damping zeta, in with ring = 1
ERING DRIVE VSS SLOW VSS 1
RRING DRIVE COIL {zeta / (3.14159265 * fring * 1e-9)}
LRING COIL RING {1 / (39.4784176 * fring * fring * 1e-9)}
CRING RING VSS 1n

* drive OUT between a floor and a ceiling
BOUT OUT VSS V = max({out_floor}, min({out_ceiling}, v(SLOW) + {ring} * (v(RING) - v(SLOW))))

* give every other pin a DC path
RIREF IREF VSS 10k
RVREFH VREFH VSS 10k
RVREFL VREFL VSS 10k
RD5 D5 VSS 10k
RD4 D4 VSS 10k
RD3 D3 VSS 10k
RD2 D2 VSS 10k
RD1 D1 VSS 10k
RD0 D0 VSS 10k
RHALF HALF VSS 10k
RTRIM TRIM VSS 10k
RSTROBE STROBE VSS 10k
RDECISION DECISION VSS 10k
RPD PD VSS 10k
RCHOPCLK CHOPCLK VSS 10k
RVDDL VDDL VSS 10k
* phase nodes that the static fixture's nodeset names
RP1 P1 VSS 1meg
RP1B P1B VSS 1meg
RP2 P2 VSS 1meg
RP2B P2B VSS 1meg
.ends
