* Lervane front end

.subckt front_end BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL VSS

* bias and amplifier
xbias IREF PDH VDD VSS bias_mirrors
xpair G1 G2 A B MG IREF VDD VSS diff_pair

* choppers around the first stage, held in phase 1 while CHOPCLK is low
xchopin VP VN G1 G2 P1 P1B P2 P2B VDD VSS chopper_in
xchopload A B MG OUT1 P1B P2B VDD VSS chopper_load
xclock CKH CKL P1 P1B P2 P2B VDD VSS chop_clock
xstage OUT1 OUT IREF PDL VDD VSS second_stage

* feedback network and trim ladder
xarray BRP BRN VP VN OUT REF VSS feedback_array
xladder DH5 DH4 DH3 DH2 DH1 DH0 DL5 DL4 DL3 DL2 DL1 DL0 HH HL VREFH VREFL REF VDD VSS trim_ladder

* test switch across the bridge
xshort BRP BRN TRIMH TRIML VDD VSS input_short

* comparator against mid-supply
xlatch OUT VMID STROBEH Q QB VDD VSS strongarm_latch
xdown Q DECISION VDDL VSS level_down

* level shifters from the trim logic
xup5 D5 DH5 DL5 VDDL VDD VSS level_up
xup4 D4 DH4 DL4 VDDL VDD VSS level_up
xup3 D3 DH3 DL3 VDDL VDD VSS level_up
xup2 D2 DH2 DL2 VDDL VDD VSS level_up
xup1 D1 DH1 DL1 VDDL VDD VSS level_up
xup0 D0 DH0 DL0 VDDL VDD VSS level_up
xuph HALF HH HL VDDL VDD VSS level_up
xupt TRIM TRIMH TRIML VDDL VDD VSS level_up
xups STROBE STROBEH STROBEL VDDL VDD VSS level_up
xupp PD PDH PDL VDDL VDD VSS level_up
xupc CHOPCLK CKH CKL VDDL VDD VSS level_up

.ends front_end
