* Lervane second stage DC gain

* power the stage
VDD VDD 0 {vdd}
VHALF HALF 0 {vdd/2}

* bias the sink from one unit finger
IREF VDD NBIAS 5u
XM0 NBIAS NBIAS 0 0 sg13_hv_nmos w=20u l=3u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* hold OUT with a DC servo
* The servo sets OUT1 so that OUT sits at VDD/2. Its 1e9 s time constant leaves the stage open
* at 10 Hz, where the gain is read. VBASE only starts Newton near the working point.
EERR ERROR 0 OUT HALF 1
RSERVO ERROR HOLD 1g
CSERVO HOLD 0 1
VBASE BASE 0 {vdd-1}
ESERVO DRIVE BASE HOLD 0 1000
VIN OUT1 DRIVE dc 0 ac 1

XSTAGE OUT1 OUT NBIAS VDD VDD 0 second_stage

* load the output as the front end does
* RFB is the feedback array seen from OUT, R2a and R1a to the virtual ground at VDD/2.
CL OUT 0 10p
RL OUT 0 100k
RFB OUT HALF 867k
IOUT 0 OUT dc 0 ac 0

.control
save v(out) v(out1)

* check the operating point
op
let out_v = v(out)
let out1_v = v(out1)
echo "out_v = $&out_v"
echo "out1_v = $&out1_v"

* read the gain from OUT1
setplot const
let gain_abs = 0
let zout = 0
ac lin 1 10 10
let gain_run = abs(v(out))
let gain_text_db = db(gain_run)
set gain_text = $&gain_run
set gain_db_text = $&gain_text_db
setplot const
let gain_abs = $gain_text
let gain_db = $gain_db_text

* read the output resistance with OUT1 held
alter vin ac = 0
alter iout ac = 1
ac lin 1 10 10
let zout_run = abs(v(out))
set zout_text = $&zout_run
setplot const
let zout = $zout_text

* print the gain and gm6 = gain/zout
if gain_abs > 0
  echo "gain_db = $&gain_db"
end
if gain_abs > 0 & zout > 0
  let gm6_us = gain_abs/zout*1e6
  let zout_kohm = zout/1000
  echo "zout_kohm = $&zout_kohm"
  echo "gm6_us = $&gm6_us"
end
.endc

.end
