* Lervane model check, amplifier gain-bandwidth

.include <<header>>
.include <<netlist>>

* power the amplifier
VDD VDD 0 {vdd}
IREF VDD NBIAS 5u

* drive VP about mid-supply
VCM CM 0 {vdd/2}
VIN VP CM dc 0 ac 1

* hold OUT with a DC servo
* The servo keeps OUT at VDD/2 with a 1e9 s time constant, so the loop is open at 1 Hz and above.
VHALF HALF 0 {vdd/2}
EERR ERROR 0 OUT HALF 1
RSERVO ERROR HOLD 1g
CSERVO HOLD 0 1
ESERVO VN CM HOLD 0 1

* build the amplifier
XBIAS NBIAS 0 VDD 0 bias_mirrors
XPAIR VN VP MIRROR OUT1 MIRROR NBIAS VDD 0 diff_pair
XSTAGE OUT1 OUT NBIAS VDD VDD 0 second_stage

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
* take the open-loop gain at 10 kHz and 100 kHz
* Both sit above the dominant pole (a few hundred Hz) and far below the zero of Rz and Cc (about 2 MHz).
ac dec 1 10k 100k
let gain = abs(v(out))
let gbw_mhz = gain[0] * 10k / 1meg
let rolloff_db = 20 * log10(gain[0] / gain[1])
echo "gbw_mhz = $&gbw_mhz"
echo "rolloff_db = $&rolloff_db"
.endc

.end
