.subckt comparator INP INN CLK OUT VDD VSS

* CLOCK
XMclkn clk_n CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u   $ tail, kick devices and reset gates, about 300 fF with wiring
XMclkp clk_n CLK VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   $ tail, kick devices and reset gates, about 300 fF with wiring

* INPUT PAIR AND TAIL
* The tail is grounded in reset, so every decision starts from the same charge on INN
* whatever the length of the reset before it.
XMtail tail clk_n VDD VDD sg13_lv_pmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u   $ 0.65 mA, p and q reach the latch in 0.94 ns at tt
XMtail_rst tail clk_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum
XMinp p INP tail VDD sg13_lv_pmos w=48u l=0.35u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u   $ gm/ID 8 at 330 uA, Pelgrom 2.2 mV um gives 0.76 mV sigma for the pair
XMinn q INN tail VDD sg13_lv_pmos w=48u l=0.35u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u   $ gm/ID 8 at 330 uA, Pelgrom 2.2 mV um gives 0.76 mV sigma for the pair

* INTEGRATING NODES
* The input noise averages over the time p and q take to reach the latch, which grows with
* their capacitance. Gate capacitance stays inverted while p and q stay below 0.6 V.
XMcap_p VDD p VDD VDD sg13_lv_pmos w=18u l=2u ng=2 ad=3.42p as=6.12p pd=18.76u ps=37.36u   $ 0.44 pF, with the pair's 0.65 mA a third of the old noise
XMcap_q VDD q VDD VDD sg13_lv_pmos w=18u l=2u ng=2 ad=3.42p as=6.12p pd=18.76u ps=37.36u   $ 0.44 pF, with the pair's 0.65 mA a third of the old noise

* KICKBACK CANCELLATION
* INN is the floating top plate. When the tail rises the input channel draws charge from
* it, so a PMOS on the falling clk_n gives that charge back. At minimum length about half
* of its charge is overlap, which follows VDD alone, and the rest is channel, which follows
* VDD less the threshold. The input's own kick lies between the two, so the offset stays
* within 0.6 mV over the corners. INP gets the same device to keep the input capacitances
* equal.
XMkick_p clk_n INP clk_n VDD sg13_lv_pmos w=37.8u l=0.13u ng=6 ad=7.182p as=9.072p pd=40.08u ps=53.28u   $ width set by comp_block for zero offset at ss
XMkick_n clk_n INN clk_n VDD sg13_lv_pmos w=37.8u l=0.13u ng=6 ad=7.182p as=9.072p pd=40.08u ps=53.28u   $ width set by comp_block for zero offset at ss

* LATCH
XMlatp_p op oq p VDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u   $ wide for low noise, which the gain of 5 on p and q divides
XMlatp_q oq op q VDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u   $ wide for low noise, which the gain of 5 on p and q divides
XMlatn_p op oq VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ with the PMOS, 3.3 ns to OUT at ss for 125 uV
XMlatn_q oq op VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ with the PMOS, 3.3 ns to OUT at ss for 125 uV

* RESET
XMrst_p p clk_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ clears 0.45 pF well within the 10 ns reset
XMrst_q q clk_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ clears 0.45 pF well within the 10 ns reset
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
XMset_pa set oq_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 18 fF of set and set_n wiring
XMset_pb set set_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 18 fF of set and set_n wiring
XMset_na2 set_n op_n set_n_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ series pair
XMset_nb2 set_n_mid set VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ series pair
XMset_pa2 set_n op_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 18 fF of set and set_n wiring
XMset_pb2 set_n set VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 18 fF of set and set_n wiring

* OUTPUT BUFFER
XMoutn OUT set_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ a flip-flop input and 20 fF of wire
XMoutp OUT set_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ a flip-flop input and 20 fF of wire
XMbaln set_buf set VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ balances the load of the output buffer
XMbalp set_buf set VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ balances the load of the output buffer

.ends comparator
