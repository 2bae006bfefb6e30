* Lervane model record, amplifier noise spectrum

.include <<header>>
.include <<netlist>>

* power the pair on its own supply
VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}
IREF VDD NBIAS 5u

* drive the common mode and VP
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
XPAIR VN VP MIRROR OUT1 MIRROR NBIAS VDDP 0 diff_pair
XSTAGE OUT1 OUT NBIAS VDD VDD 0 second_stage

* load the output
CL OUT 0 10p
RL OUT 0 100k

.control
set wr_singlescale

* refer the noise to VP from 10 Hz to 1 MHz
* The noise sweep ends on its integrated noise, so the spectrum is the plot before it.
noise v(out) vin dec 10 10 1meg
setplot previous
wrdata amplifier_noise.txt inoise_spectrum
.endc

.end
