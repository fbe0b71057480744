* REFERENCES AND BIAS
* The supply and references ramp up from zero in the first 10 ns, because the latches
* give the operating point more than one solution and ngspice's DC search fails on them.
* IREF is on from the start and the bias nodes start near their tt level.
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

* IREF START-UP
* A copy of the bias diode holds IREF at the corner's own level until 100 ns. Without it the
* supply ramp leaves NBIAS up to 35 mV off, which settles with about 60 ns and moved a first
* shot at 300 ns by 1 to 3 LSB. With the copy released at 100 ns, a first START at 200 ns
* still read up to 1.5 LSB off, so the measured benches give their first START at 300 ns.
* Idle time costs little against a conversion. A chip has microseconds of power-up for this.
Iref_copy 0 iref_copy 10u
XMiref_copy iref_copy iref_copy 0 0 sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u   $ same device as the bias diode
Riref_copy iref_copy 0 10meg
Eiref_copy iref_forced 0 iref_copy 0 1
Siref_copy iref iref_forced iref_hold 0 iref_start_up
Viref_hold iref_hold 0 pwl(0 1 100n 1 100.2n 0)
.model iref_start_up sw vt=0.5 vh=0 ron=100 roff=1e15

* CLOCK AND RESET, 50 OHM AND 200 PS EDGES
Vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 150n 0 150.2n {vdd})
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
