* Lervane whole-circuit function

.include $ROOT/cells/front_end.sp
.include $ROOT/benches/trim_logic.sp

* trim from 11 us, then Vd of -40 mV from 71 us and +40 mV from 77 us
* The ladder sits 160 mV low at REF, the opposite sign to the trim testbench.
.param t_start=11u t_signal=71u t_hold=6u vd_signal=40m vd_zero=0 t_sleep=1 t_wake=2 iref_asleep=0 ref_shift=-0.16 t_chop=1 t_normal=2 t_rechop=3
.include $ROOT/benches/whole_circuit.sp

.tran 20n 83u
.save v(OUT) v(VMID) v(DONE) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)

* trim must be done before the signal
.meas tran t_done when v(DONE)=0.6 rise=1
.meas tran done_us param='t_done*1e6'
.meas tran done_margin_us param='(71u-t_done)*1e6'

* output error at each signal, input-referred
.meas tran out_negative avg v(OUT) from=76u to=77u
.meas tran mid_negative avg v(VMID) from=76u to=77u
.meas tran error_negative_mv param='abs(out_negative-mid_negative+16*vd_signal)/16*1000'
.meas tran out_positive avg v(OUT) from=82u to=83u
.meas tran mid_positive avg v(VMID) from=82u to=83u
.meas tran error_positive_mv param='abs(out_positive-mid_positive-16*vd_signal)/16*1000'
.meas tran error_mv param='max(error_negative_mv, error_positive_mv)'

* trimmed code, read before the signal
.meas tran bit5 find v(D5) at=71u
.meas tran bit4 find v(D4) at=71u
.meas tran bit3 find v(D3) at=71u
.meas tran bit2 find v(D2) at=71u
.meas tran bit1 find v(D1) at=71u
.meas tran bit0 find v(D0) at=71u
.meas tran code param='32*(bit5>vdd_core/2)+16*(bit4>vdd_core/2)+8*(bit3>vdd_core/2)+4*(bit2>vdd_core/2)+2*(bit1>vdd_core/2)+(bit0>vdd_core/2)'

.end
