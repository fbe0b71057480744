.subckt sample_hold IN VCM OUT HOLD PBIAS VDD VSS
Xamp VCM TOP OUT PBIAS VDD VSS ota
Xswitches IN TOP OUT HOLD VDD VSS sample_hold_switches
.ends sample_hold

* Kept apart from the amplifier so that the stability bench can open the loop at the amplifier output.
.subckt sample_hold_switches IN TOP OUT HOLD VDD VSS

* HOLD CAPACITOR
XChold TOP BOT cap_cmim w=25.8u l=25.8u   $ 1.0 pF, kT/C under 0.15 LSB

* SWITCHES
XMs1n IN s1n BOT VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ track, ron under 2 kohm over 0.34 to 0.86 V
XMs1p IN s1p BOT VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMs2 OUT s2n TOP VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ at VCM, 330 ohm puts the track pole above 300 MHz
XMs2d TOP s2b TOP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ half-width dummy takes back the charge that S2 leaves on TOP
XMs3n BOT s3n OUT VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ hold, inside the loop, ron under 1 kohm
XMs3p BOT s3p OUT VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* NON-OVERLAP DELAYS
Xbuf1 HOLD held VDD VSS sample_hold_buffer
Xdly1 held held1 VDD VSS sample_hold_buffer
Xdly2 held1 held2 VDD VSS sample_hold_buffer

* PHASES
Xnor2 held held2 s2n VDD VSS sample_hold_nor   $ S2 opens first and closes last
Xinv2 s2n s2b VDD VSS sample_hold_inverter
Xnor1 held1 held2 s1n VDD VSS sample_hold_nor
Xinv1 s1n s1p VDD VSS sample_hold_inverter
Xnand3 held held2 s3p VDD VSS sample_hold_nand   $ S3 closes last and opens first
Xinv3 s3p s3n VDD VSS sample_hold_inverter
.ends sample_hold_switches

.subckt sample_hold_inverter A Y VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ reference inverter
XMp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends sample_hold_inverter

.subckt sample_hold_buffer A Y VDD VSS
Xinv1 A mid VDD VSS sample_hold_inverter   $ two stages, about 100 ps at tt
Xinv2 mid Y VDD VSS sample_hold_inverter
.ends sample_hold_buffer

.subckt sample_hold_nor A B Y VDD VSS
XMna Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMnb Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpa stack A VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ stacked pair at twice the inverter width
XMpb Y B stack VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends sample_hold_nor

.subckt sample_hold_nand A B Y VDD VSS
XMna Y A stack VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ stacked pair at twice the inverter width
XMnb stack B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpa Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpb Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends sample_hold_nand
