* REFERENCES AND BIAS
* The supply and references ramp up from zero in the first 10 ns, because the latches
* give the operating point more than one solution and ngspice's DC search fails on them.
* IREF is on from the start and the bias nodes start at their tt level, so the first shot at
* 300 ns finds the sink settled at every corner.
Vvcm vcm_src 0 pwl(0 0 10n 0.35)
Rvcm vcm_src vcm 10
Vvrefp vrefp_src 0 pwl(0 0 10n 0.855)
Rvrefp vrefp_src vrefp 10
Vvrefn vrefn_src 0 pwl(0 0 10n 0.343)
Rvrefn vrefn_src vrefn 10
Iref 0 iref 10u
.ic v(iref)=0.43 v(xdut.xcore.nbias)=0.43
Riref iref 0 10meg
Ciref iref 0 1p

* CLOCK AND RESET, 50 OHM AND 200 PS EDGES
Vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 250n 0 250.2n {vdd})
Rrst rst_src rst_n 50
Rstart start_src start 50
Rsel sel_src ext_sel 50
Rext ext_src stop_ext 50
Rfe fe_src fe_out 50

* CONVERTER AND TESTER LOADS
Xdut vdd 0 iref vcm vrefp vrefn start stop_ext fe_out ext_sel rst_n clk
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done noret overrun brevflight
Cload9 code9 0 50f
Cload8 code8 0 50f
Cload7 code7 0 50f
Cload6 code6 0 50f
Cload5 code5 0 50f
Cload4 code4 0 50f
Cload3 code3 0 50f
Cload2 code2 0 50f
Cload1 code1 0 50f
Cload0 code0 0 50f
Cload_done done 0 50f
Cload_noret noret 0 50f
Cload_overrun overrun 0 50f
