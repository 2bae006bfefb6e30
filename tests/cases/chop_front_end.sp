* Chopped stand-in for front_end with known offsets

.subckt front_end BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL VSS

* logic levels as 0 or 1, each a smooth step at half of VDDL
BCODE CODE VSS V = 32 * (0.5 + 0.5 * tanh((v(D5) - v(VDDL) / 2) / 0.01))
+ + 16 * (0.5 + 0.5 * tanh((v(D4) - v(VDDL) / 2) / 0.01)) + 8 * (0.5 + 0.5 * tanh((v(D3) - v(VDDL) / 2) / 0.01))
+ + 4 * (0.5 + 0.5 * tanh((v(D2) - v(VDDL) / 2) / 0.01)) + 2 * (0.5 + 0.5 * tanh((v(D1) - v(VDDL) / 2) / 0.01))
+ + (0.5 + 0.5 * tanh((v(D0) - v(VDDL) / 2) / 0.01)) + 0.5 * (0.5 + 0.5 * tanh((v(HALF) - v(VDDL) / 2) / 0.01))
BSHORT SHORT VSS V = 0.5 + 0.5 * tanh((v(TRIM) - v(VDDL) / 2) / 0.01)
BPHASE2 PHASE2 VSS V = 0.5 + 0.5 * tanh((v(CHOPCLK) - v(VDDL) / 2) / 0.01)

* the amplifier's offset vos_common + s vos_chopped, s = +1 in phase 1 and -1 in phase 2
* The chopper swaps at every time (chop_always), only during a search (chop_in_trim) or only
* outside one (chop_out_trim). Both offsets move with temperature by their own coefficients.
BSIGN SIGN VSS V = 1 - 2 * v(PHASE2) * ({chop_always} + {chop_in_trim} * v(SHORT) + {chop_out_trim} * (1 - v(SHORT)))
BOFFSET OFFSET VSS V = {vos_common} + {vos_common_per_k} * (temper - 27)
+ + v(SIGN) * ({vos_chopped} + {vos_chopped_per_k} * (temper - 27))

* chopper residue, residue + residue_per_v Vd on average, made of spikes after CHOPCLK's edges
* Each spike is the phase less its own 100 ns lag, with an area of 100 ns, so two of them
* average 12.5 m over a 16 us period.
RPHASE PHASE2 PHASE2LAG 1k
CPHASE PHASE2LAG VSS 100p
BSPIKE SPIKES VSS V = abs(v(PHASE2) - v(PHASE2LAG))

* OUT = REF + 16 (Vd + offset + residue) through a lag of 0.3 us, Vd shorted by TRIM
BTARGET TARGET VSS V = v(VREFL) + v(CODE) / 64 * (v(VREFH) - v(VREFL))
+ + 16 * ((v(BRP) - v(BRN)) * (1 - v(SHORT)) + v(OFFSET))
+ + 16 * ({residue} + {residue_per_v} * (v(BRP) - v(BRN))) * v(SPIKES) * 80
RLAG TARGET LAGGED 1k
CLAG LAGGED VSS 300p
EOUT OUT VSS LAGGED VSS 1

* comparator against VMID on VDDL
BDECISION DECISION VSS V = v(VDDL) * (0.5 + 0.5 * tanh((v(OUT) - v(VMID)) / 0.1m))

* give the reference current a path
RIREF IREF VSS 100k
.ends
