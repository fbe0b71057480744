.subckt ota INP INN OUT PBIAS VDD VSS

* TAIL
XMtail tail PBIAS VDD VDD sg13_lv_pmos w=6u l=1u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u   $ 3 bias units, 30 uA, Vsd 0.34 V over Vdsat 0.29 V at tt

* INPUT PAIR, ORDER DUMMY A B B A DUMMY
XMdummy1 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   $ edge dummy, off
XMinpa x INP tail VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   $ 0.94 uA/um, gm/ID 15, L 0.5 for gm/gds near 100
XMinna d INN tail VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMinnb d INN tail VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMinpb x INP tail VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMdummy2 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   $ edge dummy, off

* MIRROR LOAD
XMload1 d d VSS VSS sg13_lv_nmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u   $ 2.5 uA/um, gm/ID 13, L 1 for gm/gds 25
XMload2 x d VSS VSS sg13_lv_nmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u

* SECOND STAGE
XMdrive OUT x VSS VSS sg13_lv_nmos w=48u l=1u ng=16 ad=9.12p as=10.02p pd=54.08u ps=60.68u   $ same 2.5 uA/um as the load, 8 x 15 uA = 120 uA, no systematic offset
XMsource OUT PBIAS VDD VDD sg13_lv_pmos w=24u l=1u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u   $ 12 bias units, 120 uA slews the 2.5 pF hold load at 40 mV/ns

* MILLER COMPENSATION
XRzero x zero VSS rppd w=1u l=20u b=0   $ 5.3 kohm, LHP zero near the output pole with the 2.5 pF hold load
XCmiller zero OUT cap_cmim w=20u l=20u   $ 0.6 pF, loop crossing 45 to 80 MHz in both loops
.ends ota
