* Lervane trim with an unbalanced bridge

.include $ROOT/cells/front_end.sp
.include $ROOT/benches/trim_logic.sp

* 10 mV bridge zero offset through the whole run, start at 11 us
.param t_start=11u t_signal=1 vd_signal=0 t_hold=1 vd_zero=10m
.include $ROOT/benches/whole_circuit.sp

.tran 20n 81u
.save v(OUT) v(VMID) v(DONE)

* DONE must rise at least 10 us before the end
.meas tran t_done when v(DONE)=0.6 rise=1
.meas tran done_margin_us param='(81u-t_done)*1e6-10'

* error left after release, input-referred and signed
.meas tran out_after avg v(OUT) from=79u to=81u
.meas tran mid_after avg v(VMID) from=79u to=81u
.meas tran residual_mv param='(out_after-mid_after-16*vd_zero)/16*1000'

.end
