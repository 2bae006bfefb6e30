chopped trim logic library in ngspice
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
vchop mode 0 pwl(0 {vdd_core} 150.2u {vdd_core} 150.202u 0)
rchop mode chop 1k

* Answer high at the strobes of bits 5 and 2 of the first search (22.5 us
* and 46.5 us) for code 27, and of bits 4, 2, 1 and 0 of the second (86.5,
* 102.5, 110.5 and 118.5 us) for code 40.
vdec answer 0 pwl(0 0 22.6u 0 22.602u {vdd_core} 23.8u {vdd_core} 23.802u 0
+ 46.6u 0 46.602u {vdd_core} 47.8u {vdd_core} 47.802u 0
+ 86.6u 0 86.602u {vdd_core} 87.8u {vdd_core} 87.802u 0
+ 102.6u 0 102.602u {vdd_core} 103.8u {vdd_core} 103.802u 0
+ 110.6u 0 110.602u {vdd_core} 111.8u {vdd_core} 111.802u 0
+ 118.6u 0 118.602u {vdd_core} 119.8u {vdd_core} 119.802u 0)
rdec answer decision 1k
vpd pd 0 0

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
tran 10n 160u
let level = 0.6

* edges of done, trim and the chopping clock
meas tran t_done when v(done)=0.6 rise=1
meas tran t_trim_end when v(trim)=0.6 fall=1
meas tran t_last_strobe when v(strobe)=0.6 rise=12
meas tran t_phase2 when v(chopclk)=0.6 rise=1
meas tran t_phase1 when v(chopclk)=0.6 fall=1
meas tran t_clock_rise when v(chopclk)=0.6 rise=2
meas tran t_clock_next when v(chopclk)=0.6 rise=3
let done_us = 1e6 * t_done
let trim_end_us = 1e6 * t_trim_end
let last_strobe_us = 1e6 * t_last_strobe
let phase2_start_us = 1e6 * t_phase2
let phase2_end_us = 1e6 * t_phase1
let first_low_us = 1e6 * (t_clock_rise - t_phase1)
let chop_period_us = 1e6 * (t_clock_next - t_clock_rise)
echo "done_us = $&done_us"
echo "trim_end_us = $&trim_end_us"
echo "last_strobe_us = $&last_strobe_us"
echo "phase2_start_us = $&phase2_start_us"
echo "phase2_end_us = $&phase2_end_us"
echo "first_low_us = $&first_low_us"
echo "chop_period_us = $&chop_period_us"

* applied code in chopped mode at 140 us, then in normal mode once chop falls
foreach node d0 d1 d2 d3 d4 d5
  meas tran chopped_$node find v($node) at=140u
  meas tran normal_$node find v($node) at=158u
end
meas tran half_chopped_v find v(half) at=140u
meas tran half_normal_v find v(half) at=158u
* A bit whose measure failed leaves the code undefined, so no figure is printed
let code_chopped = (chopped_d0 gt level) + 2 * (chopped_d1 gt level) + 4 * (chopped_d2 gt level)
+ + 8 * (chopped_d3 gt level) + 16 * (chopped_d4 gt level) + 32 * (chopped_d5 gt level)
let code_normal = (normal_d0 gt level) + 2 * (normal_d1 gt level) + 4 * (normal_d2 gt level)
+ + 8 * (normal_d3 gt level) + 16 * (normal_d4 gt level) + 32 * (normal_d5 gt level)
echo "code_chopped = $&code_chopped"
echo "half_chopped_v = $&half_chopped_v"
echo "code_normal = $&code_normal"
echo "half_normal_v = $&half_normal_v"
meas tran v_chopclk max v(chopclk) from=155u to=160u
echo "chopclk_normal_v = $&v_chopclk"
.endc
.end
