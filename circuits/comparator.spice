.subckt comparator INP INN CLK OUT VDD VSS

* CLOCK
XMclkn clk_n CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ tail, five reset gates and both dummies, about 60 fF
XMclkp clk_n CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ tail, five reset gates and both dummies, about 60 fF

* INPUT PAIR AND TAIL
* The tail is grounded in reset, so every decision starts from the same charge on INN
* whatever the length of the reset before it.
XMtail tail clk_n VDD VDD sg13_lv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ weak on purpose, the pair integrates at high gm/ID and divides the latch offset
XMtail_rst tail clk_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum
XMinp p INP tail VDD sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ Pelgrom 2.2 mV um per device, WL 4 um2 gives 1.6 mV sigma for the pair
XMinn q INN tail VDD sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ Pelgrom 2.2 mV um per device, WL 4 um2 gives 1.6 mV sigma for the pair

* KICKBACK CANCELLATION
* INN is the floating top plate. When the tail rises the input channel draws charge from
* it, so a smaller PMOS on the falling clk_n gives that charge back. INP gets the same
* device to keep the input capacitances equal.
XMkick_p clk_n INP clk_n VDD sg13_lv_pmos w=2.4u l=0.5u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u   $ 0.3 of the input area, nulls the kick at the decision
XMkick_n clk_n INN clk_n VDD sg13_lv_pmos w=2.4u l=0.5u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u   $ 0.3 of the input area, nulls the kick at the decision

* LATCH
XMlatp_p op oq p VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 1 um2, its 3.1 mV sigma is divided by the pair gain
XMlatp_q oq op q VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 1 um2, its 3.1 mV sigma is divided by the pair gain
XMlatn_p op oq VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ regenerates late, 0.5 um2 is enough
XMlatn_q oq op VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ regenerates late, 0.5 um2 is enough

* RESET
XMrst_p p clk_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ clears 10 fF in well under the 10 ns reset
XMrst_q q clk_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ clears 10 fF in well under the 10 ns reset
XMrst_op op clk_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ clears 10 fF in well under the 10 ns reset
XMrst_oq oq clk_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ clears 10 fF in well under the 10 ns reset

* LATCH OUTPUT INVERTERS
* Both inverters rest with their outputs high, so op and oq see the same Miller load at
* every decision whatever the SR latch holds.
XMbufp_n op_n op VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ small, equal load on op and oq
XMbufp_p op_n op VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ small, equal load on op and oq
XMbufq_n oq_n oq VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ small, equal load on op and oq
XMbufq_p oq_n oq VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ small, equal load on op and oq

* SR LATCH
XMset_na set oq_n set_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ series pair
XMset_nb set_mid set_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ series pair
XMset_pa set oq_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum
XMset_pb set set_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum
XMset_na2 set_n op_n set_n_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ series pair
XMset_nb2 set_n_mid set VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ series pair
XMset_pa2 set_n op_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum
XMset_pb2 set_n set VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum

* OUTPUT BUFFER
XMoutn OUT set_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ a flip-flop input and 20 fF of wire
XMoutp OUT set_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ a flip-flop input and 20 fF of wire
XMbaln set_buf set VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ balances the load of the output buffer
XMbalp set_buf set VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ balances the load of the output buffer

* WIRE LOADS, ESTIMATED
Cw_clk_n clk_n VSS 5f
Cw_tail tail VSS 3f
Cw_p p VSS 2f
Cw_q q VSS 2f
Cw_op op VSS 2f
Cw_oq oq VSS 2f
Cw_op_n op_n VSS 1f
Cw_oq_n oq_n VSS 1f
Cw_set set VSS 2f
Cw_set_n set_n VSS 2f
Cw_out OUT VSS 5f
.ends comparator
