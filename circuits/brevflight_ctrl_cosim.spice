.subckt brevflight_ctrl CLK RST_N START STARTED STOPPED CMP HOLD INT_RST CLR SAMPLE CMP_CLK B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE NORET OVERRUN VDD VSS

* INPUT THRESHOLDS
* Both thresholds sit at vdd/2, because a band in between would hand Icarus an
* X on every edge and 0-X-1 counts as two rising edges.
Ain [CLK RST_N START STARTED STOPPED CMP] [clk_d rst_n_d start_d started_d stopped_d cmp_d] brevflight_ctrl_in
.model brevflight_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL UNDER ICARUS
Acore [clk_d rst_n_d start_d started_d stopped_d cmp_d]
+ [hold_d int_rst_d clr_d sample_d cmp_clk_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d noret_d overrun_d]
+ brevflight_ctrl_rtl
.model brevflight_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/brevflight_ctrl.vvp"] delay=80p

* OUTPUT DRIVERS
* 10 ps in, 80 ps in Icarus and half of the 100 ps edge put the outputs
* about 140 ps after the CLK threshold.
Aout [hold_d int_rst_d clr_d sample_d cmp_clk_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d noret_d overrun_d]
+ [HOLD INT_RST CLR SAMPLE CMP_CLK B9 B8 B7 B6 B5 B4 B3 B2 B1 B0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE NORET OVERRUN]
+ brevflight_ctrl_out
.model brevflight_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

.ends brevflight_ctrl
