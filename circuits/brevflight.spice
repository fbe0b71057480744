.subckt brevflight VDD VSS IREF VCM VREFP VREFN START STOP_EXT FE_OUT EXT_SEL RST_N CLK CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE NORET OVERRUN

* DISCRIMINATORS AND SELECT
Xschmitt_start START start_s VDD VSS schmitt
Xschmitt_fe FE_OUT fe_s VDD VSS schmitt
Xschmitt_ext STOP_EXT ext_s VDD VSS schmitt
Xmux_start start_s VSS VSS start_g VDD VSS stop_mux
Xmux_stop fe_s ext_s EXT_SEL stop_g VDD VSS stop_mux

* SUPPLY DECOUPLING AND THE AMPLIFIERS' FILTERED SUPPLY
Xdecap VDD VSS decap
Xfilter VDD vdda VSS supply_filter

* TIME TO VOLTAGE
Xcore IREF start_g stop_g clr VCM VREFP int_rst hold held started stopped vdda VDD VSS t2v_core

* SAR ADC
Xdac held VREFP VREFN VCM top ref sample b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 VDD VSS sar_dac
Xcomparator ref top cmp_clk cmp VDD VSS comparator

* CONTROL LOGIC
Xctrl CLK RST_N START started stopped cmp hold_l int_rst_l clr_l sample_l cmp_clk_l b9_l b8_l b7_l b6_l b5_l b4_l b3_l b2_l b1_l b0_l code9_l code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l done_l noret_l overrun_l VDD VSS brevflight_ctrl

* KIT BUFFERS ON THE LOGIC OUTPUTS
Xbuf_hold hold hold_l VDD VSS sg13g2_buf_2
Xbuf_int_rst int_rst int_rst_l VDD VSS sg13g2_buf_2
Xbuf_clr clr clr_l VDD VSS sg13g2_buf_2
Xbuf_sample sample sample_l VDD VSS sg13g2_buf_2
Xbuf_cmp_clk cmp_clk cmp_clk_l VDD VSS sg13g2_buf_2
Xbuf_b9 b9 b9_l VDD VSS sg13g2_buf_2
Xbuf_b8 b8 b8_l VDD VSS sg13g2_buf_2
Xbuf_b7 b7 b7_l VDD VSS sg13g2_buf_2
Xbuf_b6 b6 b6_l VDD VSS sg13g2_buf_2
Xbuf_b5 b5 b5_l VDD VSS sg13g2_buf_2
Xbuf_b4 b4 b4_l VDD VSS sg13g2_buf_2
Xbuf_b3 b3 b3_l VDD VSS sg13g2_buf_2
Xbuf_b2 b2 b2_l VDD VSS sg13g2_buf_2
Xbuf_b1 b1 b1_l VDD VSS sg13g2_buf_2
Xbuf_b0 b0 b0_l VDD VSS sg13g2_buf_2
Xout_code9 CODE9 code9_l VDD VSS sg13g2_buf_4
Xout_code8 CODE8 code8_l VDD VSS sg13g2_buf_4
Xout_code7 CODE7 code7_l VDD VSS sg13g2_buf_4
Xout_code6 CODE6 code6_l VDD VSS sg13g2_buf_4
Xout_code5 CODE5 code5_l VDD VSS sg13g2_buf_4
Xout_code4 CODE4 code4_l VDD VSS sg13g2_buf_4
Xout_code3 CODE3 code3_l VDD VSS sg13g2_buf_4
Xout_code2 CODE2 code2_l VDD VSS sg13g2_buf_4
Xout_code1 CODE1 code1_l VDD VSS sg13g2_buf_4
Xout_code0 CODE0 code0_l VDD VSS sg13g2_buf_4
Xout_done DONE done_l VDD VSS sg13g2_buf_4
Xout_noret NORET noret_l VDD VSS sg13g2_buf_4
Xout_overrun OVERRUN overrun_l VDD VSS sg13g2_buf_4

* WIRE LOADS, ESTIMATED
Cw_start_g start_g VSS 5f
Cw_stop_g stop_g VSS 5f
Cw_held held VSS 20f
Cw_top top VSS 10f
Cw_ref ref VSS 10f
Cw_started started VSS 10f
Cw_stopped stopped VSS 10f
Cw_hold hold VSS 10f
Cw_int_rst int_rst VSS 10f
Cw_clr clr VSS 10f
Cw_sample sample VSS 20f
Cw_cmp_clk cmp_clk VSS 10f
.ends brevflight
