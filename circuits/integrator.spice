.subckt integrator SUM VCM OUT INT_RST STARTED PBIAS VDD VSS
Xamp VCM SUM OUT PBIAS VDD VSS ota
Xfeedback SUM OUT INT_RST STARTED VDD VSS integrator_feedback
.ends integrator

* Kept apart from the amplifier so that the stability bench can open the loop at the amplifier output.
.subckt integrator_feedback SUM OUT INT_RST STARTED VDD VSS

* FEEDBACK CAPACITOR
XCint SUM OUT cap_cmim w=30.44u l=30.44u   $ 1.39 pF, trimmed for 27.5 codes/ns at tt with the 19.55 uA sink

* RESET SWITCH
XMreset OUT reset SUM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ about 3 kohm at VCM, 0.2 fC injected

* RESET GATE, INT_RST OR NOT STARTED
XMinvn rst_b INT_RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMinvp rst_b INT_RST VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnand1 reset STARTED stack VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ stacked pair at twice the inverter width
XMnand2 stack rst_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnand3 reset STARTED VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnand4 reset rst_b VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends integrator_feedback
