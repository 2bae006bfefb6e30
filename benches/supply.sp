* Lervane supply current

.include $ROOT/cells/front_end.sp
.include $ROOT/benches/trim_logic.sp

* logic idle after reset, no start within the run
.param t_start=1 t_signal=1 vd_signal=0 t_hold=1 vd_zero=0 t_sleep=1 t_wake=2 iref_asleep=0 ref_shift=0 t_chop=1 t_normal=2 t_rechop=3
.include $ROOT/benches/whole_circuit.sp

.tran 20n 30u
.save i(VDD) v(OUT)

* current from VDD, bridge excluded
.meas tran vdd_current avg i(VDD) from=20u to=30u
.meas tran idd_ua param='-vdd_current*1e6'

.end
