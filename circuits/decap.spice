.subckt decap VDD VSS

* SUPPLY DECOUPLING, 77 PF, 6000 UM2 OF GATE
* The logic's buffers and the DAC's drivers draw their edge current through the pin's 1 nH
* without it, which dipped VDD by 11 mV at the clock edge that ends the DAC's sampling.
XMdecap VSS VDD VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=300 ad=3.4p as=3.4p pd=20.68u ps=20.68u   $ L 2 um keeps the channel's RC near 0.1 ns
.ends decap
