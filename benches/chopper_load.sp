* Lervane load chopper on-resistance

* power the mirror
VDD VDD 0 {vdd}

* hold one copy in each phase, the gates driven from the rails through 1 kOhm
RP1BA 0 P1BA 1k
RP2BA VDD P2BA 1k
RP1BB VDD P1BB 1k
RP2BB 0 P2BB 1k

* build the mirror and M6 around each copy, the pair's halves as 10 uA sinks
* The diode through its closed switch sets the level of every node near VDD - 0.9 V. M6 only
* loads OUT1, so its drain goes to a plain resistor.
.subckt mirror A B MG OUT1 VDD
XM3 A MG VDD VDD sg13_hv_pmos w=100u l=2u ng=4 as=19p ad=19p ps=101.5u pd=101.5u
XM4 B MG VDD VDD sg13_hv_pmos w=100u l=2u ng=4 as=19p ad=19p ps=101.5u pd=101.5u
ISA A 0 10u
ISB B 0 10u
XM6 DRIVE OUT1 VDD VDD sg13_hv_pmos w=800u l=2u ng=32 as=159.5p ad=152p ps=862.8u pd=812.2u
RM7 DRIVE 0 15k
.ends mirror

XONE AA BA MGA OUTA P1BA P2BA VDD 0 chopper_load
XMA AA BA MGA OUTA VDD mirror
XTWO AB BB MGB OUTB P1BB P2BB VDD 0 chopper_load
XMB AB BB MGB OUTB VDD mirror

* pass a small-signal test current through each closed switch
* MG and OUT1 lead only to gates and open switches, so all of it flows through the closed one.
ITA1 AA MGA dc 0 ac 1
ITA2 BA OUTA dc 0 ac 1
ITB1 BB MGB dc 0 ac 1
ITB2 AB OUTB dc 0 ac 1

.control
save v(aa) v(ba) v(mga) v(outa) v(ab) v(bb) v(mgb) v(outb) v(vdd)

* read the level that the diode sets
* A level outside 0.5 to 1.5 V below VDD means the diode did not settle through its switch.
op
let level_v = v(mga)
let below_vdd_v = v(vdd) - level_v
echo "level_v = $&level_v"
if below_vdd_v > 0.5 & below_vdd_v < 1.5
  set level_held
end

* take each closed switch's resistance at 1 Hz and keep the worst
ac lin 1 1 1
let ron_mg_a = mag(v(mga) - v(aa))
let ron_out1_b = mag(v(outa) - v(ba))
let ron_mg_b = mag(v(mgb) - v(bb))
let ron_out1_a = mag(v(outb) - v(ab))
let worst = max(max(ron_mg_a, ron_out1_b), max(ron_mg_b, ron_out1_a))
if $?level_held
  let ron_ohm = real(worst)
  echo "ron_ohm = $&ron_ohm"
end
.endc

.end
