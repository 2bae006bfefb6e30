* Feedback resistor array, typed out by feedback_array.py

.subckt feedback_array BRP BRN VP VN OUT REF VSS

* take the bridge pins
* Every unit is 0.6u wide, which keeps an 816 kOhm string near 0.2 pF. R1 is drawn 50/51 as long
* as a unit, so each input leg reaches 51 kOhm with the bridge's own 1 kOhm.
XR1A BRN VN VSS rppd w=0.6u l=117.42u
XR1B BRP VP VSS rppd w=0.6u l=117.42u

* feed back from OUT, 16 units
XR2A1 VN FB1 VSS rppd w=0.6u l=119.77u
XR2A2 FB1 FB2 VSS rppd w=0.6u l=119.77u
XR2A3 FB2 FB3 VSS rppd w=0.6u l=119.77u
XR2A4 FB3 FB4 VSS rppd w=0.6u l=119.77u
XR2A5 FB4 FB5 VSS rppd w=0.6u l=119.77u
XR2A6 FB5 FB6 VSS rppd w=0.6u l=119.77u
XR2A7 FB6 FB7 VSS rppd w=0.6u l=119.77u
XR2A8 FB7 FB8 VSS rppd w=0.6u l=119.77u
XR2A9 FB8 FB9 VSS rppd w=0.6u l=119.77u
XR2A10 FB9 FB10 VSS rppd w=0.6u l=119.77u
XR2A11 FB10 FB11 VSS rppd w=0.6u l=119.77u
XR2A12 FB11 FB12 VSS rppd w=0.6u l=119.77u
XR2A13 FB12 FB13 VSS rppd w=0.6u l=119.77u
XR2A14 FB13 FB14 VSS rppd w=0.6u l=119.77u
XR2A15 FB14 FB15 VSS rppd w=0.6u l=119.77u
XR2A16 FB15 OUT VSS rppd w=0.6u l=119.77u

* tie VP to the ladder, 15 units
* The ladder's own output resistance is the sixteenth unit.
XR2B1 VP RS1 VSS rppd w=0.6u l=119.77u
XR2B2 RS1 RS2 VSS rppd w=0.6u l=119.77u
XR2B3 RS2 RS3 VSS rppd w=0.6u l=119.77u
XR2B4 RS3 RS4 VSS rppd w=0.6u l=119.77u
XR2B5 RS4 RS5 VSS rppd w=0.6u l=119.77u
XR2B6 RS5 RS6 VSS rppd w=0.6u l=119.77u
XR2B7 RS6 RS7 VSS rppd w=0.6u l=119.77u
XR2B8 RS7 RS8 VSS rppd w=0.6u l=119.77u
XR2B9 RS8 RS9 VSS rppd w=0.6u l=119.77u
XR2B10 RS9 RS10 VSS rppd w=0.6u l=119.77u
XR2B11 RS10 RS11 VSS rppd w=0.6u l=119.77u
XR2B12 RS11 RS12 VSS rppd w=0.6u l=119.77u
XR2B13 RS12 RS13 VSS rppd w=0.6u l=119.77u
XR2B14 RS13 RS14 VSS rppd w=0.6u l=119.77u
XR2B15 RS14 REF VSS rppd w=0.6u l=119.77u
.ends feedback_array
