* Trim logic through d_cosim

.subckt trim_logic CLK RSTN START DECISION PD CHOP D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DONE CHOPCLK VDDL

* sense inputs at half of vdd_core
asense [CHOP PD DECISION START RSTN CLK] [chop_d pd_d decision_d start_d rstn_d clk_d] trim_sense
.model trim_sense adc_bridge in_low={vdd_core/2} in_high={vdd_core/2} rise_delay=1n fall_delay=1n

* run the search that make builds into build/
* d_cosim only warns when it cannot load the library, and then holds every
* output low. Measure the rise of DONE in a deck so that a missing build fails.
* The first node of each vector is its highest bit.
asearch [chop_d pd_d decision_d start_d rstn_d clk_d]
+ [chopclk_d done_d half_d strobe_d trim_d d5_d d4_d d3_d d2_d d1_d d0_d] trim_search
.model trim_search d_cosim simulation="$ROOT/build/trim_cosim.so" delay=1n

* drive outputs to vdd_core
adrive [chopclk_d done_d half_d strobe_d trim_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [chopclk_a done_a half_a strobe_a trim_a d5_a d4_a d3_a d2_a d1_a d0_a] trim_drive
.model trim_drive dac_bridge out_low=0 out_high={vdd_core} out_undef={vdd_core/2} t_rise=2n t_fall=2n

* output resistance of the logic
rchopclk chopclk_a CHOPCLK 1k
rdone done_a DONE 1k
rhalf half_a HALF 1k
rstrobe strobe_a STROBE 1k
rtrim trim_a TRIM 1k
rd5 d5_a D5 1k
rd4 d4_a D4 1k
rd3 d3_a D3 1k
rd2 d2_a D2 1k
rd1 d1_a D1 1k
rd0 d0_a D0 1k

.ends trim_logic
