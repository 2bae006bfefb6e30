* Lervane trim with a forced amplifier offset

.include $ROOT/benches/trim_logic.sp

* front end with a forced offset
* VOS sits in series with M2's gate, after the input chopper, so the trim sees it through the noise gain of 17.3
* and the output after release through 17.0, as it would an offset of the pair itself. Every other
* line is that of cells/front_end.sp.
.subckt front_end BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL VSS
VOS G2F G2 dc {vos}
xbias IREF PDH VDD VSS bias_mirrors
xpair G1 G2F A B MG IREF VDD VSS diff_pair
xchopin VP VN G1 G2 P1 P1B P2 P2B VDD VSS chopper_in
xchopload A B MG OUT1 P1B P2B VDD VSS chopper_load
xclock CKH CKL P1 P1B P2 P2B VDD VSS chop_clock
xstage OUT1 OUT IREF PDL VDD VSS second_stage
xarray BRP BRN VP VN OUT REF VSS feedback_array
xladder DH5 DH4 DH3 DH2 DH1 DH0 DL5 DL4 DL3 DL2 DL1 DL0 HH HL VREFH VREFL REF VDD VSS trim_ladder
xshort BRP BRN TRIMH TRIML VDD VSS input_short
xlatch OUT VMID STROBEH Q QB VDD VSS strongarm_latch
xdown Q DECISION VDDL VSS level_down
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

* balanced bridge, ladder centred on VMID, start at 11 us
.param t_start=11u t_signal=1 vd_signal=0 t_hold=1 vd_zero=0 t_sleep=1 t_wake=2 iref_asleep=0 ref_shift=0 vos=15m t_chop=1 t_normal=2 t_rechop=3
.include $ROOT/benches/whole_circuit.sp

.tran 20n 81u
.save v(OUT) v(VMID) v(DONE) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)

* offset at code 32, before start
.meas tran out_before avg v(OUT) from=9u to=11u
.meas tran mid_before avg v(VMID) from=9u to=11u
.meas tran start_mv param='(out_before-mid_before)/16*1000'

* DONE must rise before the end
.meas tran t_done when v(DONE)=0.6 rise=1
.meas tran done_us param='t_done*1e6'

* residue after trim, trim released
.meas tran out_after avg v(OUT) from=79u to=81u
.meas tran mid_after avg v(VMID) from=79u to=81u
.meas tran residual_mv param='(out_after-mid_after)/16*1000'

* final code from the logic outputs
.meas tran bit5 find v(D5) at=81u
.meas tran bit4 find v(D4) at=81u
.meas tran bit3 find v(D3) at=81u
.meas tran bit2 find v(D2) at=81u
.meas tran bit1 find v(D1) at=81u
.meas tran bit0 find v(D0) at=81u
.meas tran code param='32*(bit5>vdd_core/2)+16*(bit4>vdd_core/2)+8*(bit3>vdd_core/2)+4*(bit2>vdd_core/2)+2*(bit1>vdd_core/2)+(bit0>vdd_core/2)'

.end
