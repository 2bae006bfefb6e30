* Lervane whole-circuit function

.include $ROOT/cells/front_end.sp
.include $ROOT/benches/trim_logic.sp

* trim from 11 us, then Vd of -40 mV from 71 us and +40 mV from 77 us
.param t_start=11u t_signal=71u t_hold=6u vd_signal=40m vd_zero=0
.include $ROOT/benches/whole_circuit.sp

.tran 20n 83u
.save v(OUT) v(VMID) v(DONE)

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

.end
