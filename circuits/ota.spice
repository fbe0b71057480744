.subckt ota INP INN OUT PBIAS VDD VSS

* TAIL
XMtail tail PBIAS VDD VDD sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   $ 4 bias units at 1 uA/um, 40 uA, Vdsat 0.16 V leaves 65 mV at ss

* INPUT PAIR, ORDER DUMMY A B B A DUMMY
XMdummy1 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   $ edge dummy, off
XMinpa x INP tail VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   $ 1.25 uA/um
XMinna d INN tail VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMinnb d INN tail VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMinpb x INP tail VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMdummy2 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   $ edge dummy, off

* NMOS DIODES AND CASCODED MIRRORS
* The pair folds into diodes so that the high-impedance node sits near VDD, where both of its
* devices have room to stay saturated. Both mirrors are cascoded to keep their drains level with the diodes.
XMdiodex x x VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   $ 2.5 uA/um
XMmirrorx cx x VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMcascodex mirror cbias cx VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMdioded d d VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMmirrord cd d VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMcascoded mid cbias cd VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* PMOS MIRROR INTO THE FIRST-STAGE OUTPUT
XMupper mirror mirror VDD VDD sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ L 1 for gain at mid
XMpush mid mirror VDD VDD sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* LOCAL BIAS
XMcfeed cbias PBIAS VDD VDD sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   $ 5 uA
XMcdiode cbias cbias VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ narrow and long, so the mirrors keep at least 100 mV over Vdsat
XMsfeed sbias PBIAS VDD VDD sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   $ 5 uA
XMsdiode sbias sbias VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ 1:24 with the sink

* SECOND STAGE
XMdrive OUT mid VDD VDD sg13_lv_pmos w=96u l=0.5u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u   $ 1.25 uA/um, at least 75 mV over Vdsat with 0.9 V out
XMsink OUT sbias VSS VSS sg13_lv_nmos w=96u l=2u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u   $ 120 uA, L 2 for gain at 0.3 V out

* MILLER COMPENSATION
XRzero mid zero VSS rppd w=1u l=14u b=0   $ 3.7 kohm, LHP zero above the crossing, near 9 dB gain margin with the DAC released
XCmiller zero OUT cap_cmim w=24u l=24u   $ 0.86 pF, loop crossing near 40 MHz in both loops
.ends ota
