* Lervane input chopper on-resistance

* power the chopper
VDD VDD 0 {vdd}

* hold one copy in each phase, the gates driven from the rails through 1 kOhm
RP1A VDD P1A 1k
RP1BA 0 P1BA 1k
RP2A 0 P2A 1k
RP2BA VDD P2BA 1k
RP1B 0 P1B 1k
RP1BB VDD P1BB 1k
RP2B VDD P2B 1k
RP2BB 0 P2BB 1k

* hold both inputs at the common mode, walked over the input window below
VCM CM 0 {vdd/2}

* pass 10 uA from G2 to G1 in each copy
* The current enters at one closed gate's output and leaves at the other's, so one source reads
* both gates of a phase. G1 and G2 lead only to the pair's gates, so all of it flows through them.
XONE CM CM G1A G2A P1A P1BA P2A P2BA VDD 0 chopper_in
ITA G2A G1A dc 10u
XTWO CM CM G1B G2B P1B P1BB P2B P2BB VDD 0 chopper_in
ITB G2B G1B dc 10u

* load G1 and G2 with the input pair's gates
ITAILA TAILA 0 20u
XM1A VDD G1A TAILA 0 sg13_hv_nmos w=300u l=3u ng=12 as=57p ad=57p ps=304.6u pd=304.6u
XM2A VDD G2A TAILA 0 sg13_hv_nmos w=300u l=3u ng=12 as=57p ad=57p ps=304.6u pd=304.6u
ITAILB TAILB 0 20u
XM1B VDD G1B TAILB 0 sg13_hv_nmos w=300u l=3u ng=12 as=57p ad=57p ps=304.6u pd=304.6u
XM2B VDD G2B TAILB 0 sg13_hv_nmos w=300u l=3u ng=12 as=57p ad=57p ps=304.6u pd=304.6u

.control
save v(cm) v(g1a) v(g2a) v(g1b) v(g2b) v(vdd)
dc VCM 0.76 2.0 0.01

* take each gate's resistance from its drop and keep the worst at every common mode
let ron_g1_p1 = (v(g1a) - v(cm)) / 10u
let ron_g2_p1 = (v(cm) - v(g2a)) / 10u
let ron_g1_p2 = (v(g1b) - v(cm)) / 10u
let ron_g2_p2 = (v(cm) - v(g2b)) / 10u
let worst = ron_g1_p1
let worst = ron_g2_p1 * (ron_g2_p1 gt worst) + worst * (ron_g2_p1 le worst)
let worst = ron_g1_p2 * (ron_g1_p2 gt worst) + worst * (ron_g1_p2 le worst)
let worst = ron_g2_p2 * (ron_g2_p2 gt worst) + worst * (ron_g2_p2 le worst)
let least = ron_g1_p1
let least = ron_g2_p1 * (ron_g2_p1 lt least) + least * (ron_g2_p1 ge least)
let least = ron_g1_p2 * (ron_g1_p2 lt least) + least * (ron_g1_p2 ge least)
let least = ron_g2_p2 * (ron_g2_p2 lt least) + least * (ron_g2_p2 ge least)

* read the worst gate at VDD/2 and over the whole window
* A gate that did not close reads near 100 kOhm, and one that drove the wrong way reads negative.
let half = v(vdd)[0] / 2
let at_half = -1
meas dc at_half find worst at=$&half
if at_half > 0 & minimum(least) > 0
  let ron_mid_ohm = at_half
  let ron_window_ohm = maximum(worst)
  echo "ron_mid_ohm = $&ron_mid_ohm"
  echo "ron_window_ohm = $&ron_window_ohm"
end
.endc

.end
