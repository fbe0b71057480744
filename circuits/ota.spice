.subckt ota INP INN OUT PBIAS VDD VSS

* TAIL
XMtail tail PBIAS VDD VDD sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u   $ 2 bias units, 40 uA at 1 uA/um, Vdsat near 0.16 V

* INPUT PAIR, ORDER DUMMY A B B A DUMMY
XMdummy1 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   $ edge dummy, off
XMinpa x INP tail VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   $ 1.25 uA/um, L 0.5 for gm/gds near 100
XMinna d INN tail VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMinnb d INN tail VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMinpb x INP tail VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMdummy2 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u   $ edge dummy, off

* MIRROR LOAD WITH PARTIAL GAIN BOOST
* Mboost takes current from the diode side in step with x, so the mirror output turns part of
* its own conductance into a negative one. It cancels 50 to 80% of the conductance at x over the
* corners and output levels, well short of the 100% at which the first stage would latch.
XMload1 d d VSS VSS sg13_lv_nmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u   $ 3.3 uA/um
XMload2 x d VSS VSS sg13_lv_nmos w=6.2u l=1u ng=2 ad=1.178p as=2.108p pd=6.96u ps=13.76u   $ load1 plus the W/L of Mboost, so both sides carry 20 uA
XMboost d x VSS VSS sg13_lv_nmos w=0.5u l=2.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ W/L 0.2, long enough to keep narrow-width shifts out of the ratio

* SECOND STAGE
XMdrive OUT x VSS VSS sg13_lv_nmos w=36u l=1u ng=12 ad=6.84p as=7.74p pd=40.56u ps=47.16u   $ 3.3 uA/um like the mirror, so x sits at the diode level and the boost ratio holds
XMsource OUT PBIAS VDD VDD sg13_lv_pmos w=120u l=1u ng=24 ad=22.8p as=24.3p pd=129.12u ps=139.72u   $ 6 bias units, 120 uA, 80 mV into saturation at 0.9 V and ss. Kept narrow because its drain junction and overlap carry supply steps onto OUT

* MILLER COMPENSATION
XRzero x zero VSS rppd w=1u l=16u b=0   $ 4.2 kohm, LHP zero near the crossing, for the follower loop in track
XCmiller zero OUT cap_cmim w=24u l=24u   $ 0.86 pF, both loops cross near 40 MHz
.ends ota
