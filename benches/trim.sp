* Lervane offset trim

.include $ROOT/cells/front_end.sp
.include $ROOT/benches/trim_logic.sp

* balanced bridge, start at 11 us
* The ladder sits 160 mV high at REF (10 mV input-referred, 20 codes), so the search must
* move REF well beyond the trimmed-offset limit to pass. The function testbench takes the other sign.
.param t_start=11u t_signal=1 vd_signal=0 t_hold=1 vd_zero=0 t_sleep=1 t_wake=2 iref_asleep=0 ref_shift=0.16 t_chop=1 t_normal=2 t_rechop=3
.include $ROOT/benches/whole_circuit.sp

.tran 20n 81u
.save v(OUT) v(VMID) v(DONE) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)

* amplifier offset at code 32, before start, with the ladder's shift taken out
.meas tran out_before avg v(OUT) from=9u to=11u
.meas tran mid_before avg v(VMID) from=9u to=11u
.meas tran start_mv param='(out_before-mid_before)/16*1000'
.meas tran offset_before_mv param='abs(out_before-mid_before-ref_shift)/16*1000'

* DONE must rise at least 10 us before the end
.meas tran t_done when v(DONE)=0.6 rise=1
.meas tran done_us param='t_done*1e6'
.meas tran done_margin_us param='(81u-t_done)*1e6-10'

* offset after trim, trim released, less any bridge zero offset
.meas tran out_after avg v(OUT) from=79u to=81u
.meas tran mid_after avg v(VMID) from=79u to=81u
.meas tran residual_mv param='(out_after-mid_after-16*vd_zero)/16*1000'
.meas tran offset_after_mv param='abs(residual_mv)'

* final code from the logic outputs
.meas tran bit5 find v(D5) at=81u
.meas tran bit4 find v(D4) at=81u
.meas tran bit3 find v(D3) at=81u
.meas tran bit2 find v(D2) at=81u
.meas tran bit1 find v(D1) at=81u
.meas tran bit0 find v(D0) at=81u
.meas tran code param='32*(bit5>vdd_core/2)+16*(bit4>vdd_core/2)+8*(bit3>vdd_core/2)+4*(bit2>vdd_core/2)+2*(bit1>vdd_core/2)+(bit0>vdd_core/2)'

* run, then write the search
* Quit at the end, because batch mode would otherwise run the .tran a second time.
.control
run
set wr_singlescale
wrdata trim.dat v(OUT) v(VMID) v(DONE) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
quit
.endc

.end
