trim logic library in ngspice
.param vdd_core=1.2
.include trim_logic.sp

* supplies and bench signals
vcore vddl 0 {vdd_core}
vclk clock 0 pulse(0 {vdd_core} 0.5u 2n 2n 498n 1u)
rclk clock clk 50
vrst reset 0 pwl(0 0 2u 0 2.002u {vdd_core})
rrst reset rstn 1k
vstart begin 0 pwl(0 0 5.2u 0 5.202u {vdd_core})
rstart begin start 1k

* Answer high only at the strobes of bits 5 and 2 (22.5 us and 46.5 us),
* so that the final code 27 shows the order of the output bits.
vdec answer 0 pwl(0 0 22.6u 0 22.602u {vdd_core} 23.8u {vdd_core} 23.802u 0
+ 46.6u 0 46.602u {vdd_core} 47.8u {vdd_core} 47.802u 0)
rdec answer decision 1k
vpd pd 0 0
vchop chop 0 0

xlogic clk rstn start decision pd chop d5 d4 d3 d2 d1 d0 half trim strobe done chopclk vddl trim_logic

* level shifter inputs as loads
c5 d5 0 20f
c4 d4 0 20f
c3 d3 0 20f
c2 d2 0 20f
c1 d1 0 20f
c0 d0 0 20f
ch half 0 20f
ct trim 0 20f
cs strobe 0 20f
cd done 0 20f
cc chopclk 0 20f

.control
tran 10n 80u
meas tran t_done when v(done)=0.6 rise=1
meas tran t_strobe when v(strobe)=0.6 rise=6
let level = 0.6
foreach node d0 d1 d2 d3 d4 d5
  meas tran v_$node find v($node) at=79u
end
* A bit whose measure failed leaves the code undefined, so no figure is printed
let code = (v_d0 gt level) + 2 * (v_d1 gt level) + 4 * (v_d2 gt level)
+ + 8 * (v_d3 gt level) + 16 * (v_d4 gt level) + 32 * (v_d5 gt level)
meas tran v_half find v(half) at=79u
meas tran v_trim find v(trim) at=79u
meas tran v_chopclk max v(chopclk) from=5u to=79u
echo "code = $&code"
let done_us = 1e6 * t_done
let last_strobe_us = 1e6 * t_strobe
echo "done_us = $&done_us"
echo "last_strobe_us = $&last_strobe_us"
echo "half_v = $&v_half"
echo "trim_v = $&v_trim"
echo "chopclk_v = $&v_chopclk"
.endc
.end
