.subckt gating START STOP BOUND CLR NBIAS SUM VCM STARTED STOPPED VDD VSS

* CLEAR AND FLIP-FLOPS
XMclrp clrb CLR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ drives four clear gates
XMclrn clrb CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xstart VDD START CLR clrb q_start VDD VSS gating_dff
Xstop q_start STOP CLR clrb q_stop VDD VSS gating_dff

* OUTPUT BUFFERS, EQUAL LOADS ON BOTH FLIP-FLOPS
Xbs1 q_start started_b VDD VSS gating_inv_1
Xbs2 started_b STARTED VDD VSS gating_inv_2
Xbp1 q_stop stopped_b VDD VSS gating_inv_1
Xbp2 stopped_b STOPPED VDD VSS gating_inv_2

* WINDOW, WIN = STARTED AND NOT STOPPED AND NOT BOUND
Xdly1 q_stop stop_d1 VDD VSS gating_inv_1
Xdly2 stop_d1 stop_d2 VDD VSS gating_inv_1
XMwp1 wmid1 BOUND VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u   $ NOR3, three stacked PMOS at the pull-up of the former NOR2
XMwp2 wmid2 started_b wmid1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u   $ BOUND at the rail, so wmid1 waits at VDD and START charges one inner node as before
XMwp3 win stop_d2 wmid2 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMwn1 win started_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMwn2 win stop_d2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMwn3 win BOUND VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* STEERING DRIVERS
Xdw1 win win_b VDD VSS gating_inv_1
Xdw2 win_b steer VDD VSS gating_inv_2
Xdd1 win_b win_c VDD VSS gating_inv_1
Xdd2 win_c dump VDD VSS gating_inv_2

* SINK, 1:2 FROM THE BIAS DIODE
XMsink1 tail NBIAS VSS VSS sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u   $ same unit as the bias diode, 10 uA
XMsink2 tail NBIAS VSS VSS sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* STEERING PAIR
XMsteer SUM steer tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ about 1 kohm on, 20 mV drop at 20 uA
XMdump VCM dump tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ keeps tail at the same level while idle
.ends gating

.subckt gating_dff D CK CLR CLRB Q VDD VSS

* CLOCK PHASES
XMc1p ckb CK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMc1n ckb CK VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMc2p ck2 ckb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMc2n ck2 ckb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* MASTER, TRANSPARENT WHILE CK IS LOW
XMtin_n m1 ckb D VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMtin_p m1 ck2 D VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMm2p1 m2 m1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ NAND with CLRB, clear leaves m2 high
XMm2p2 m2 CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMm2n1 m2 m1 m2x VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMm2n2 m2x CLRB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMmfp mf m2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ weak keeper
XMmfn mf m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtmf_n m1 ck2 mf VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtmf_p m1 ckb mf VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* SLAVE, TRANSPARENT WHILE CK IS HIGH
XMts_n s1 ck2 m2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMts_p s1 ckb m2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMqp1 qx s1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ NOR with CLR, clear forces Q low
XMqp2 Q CLR qx VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMqn1 Q s1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMqn2 Q CLR VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMsfp sf Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ weak keeper
XMsfn sf Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtsf_n s1 ckb sf VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtsf_p s1 ck2 sf VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends gating_dff

.subckt gating_inv_1 A Y VDD VSS
XMp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends gating_inv_1

.subckt gating_inv_2 A Y VDD VSS
XMp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends gating_inv_2
