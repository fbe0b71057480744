.subckt supply_filter VDD VDDA VSS

* SERIES RESISTOR
XRfilter VDD VDDA VSS rppd w=40u l=2u b=0   $ 15 ohm, 5 mV at the 0.34 mA of the bias and both amplifiers

* GATE CAPACITANCE TO VSS
* The amplifiers' PMOS sources and wells and PBIAS's bypass sit on VDDA, so a step on VDD
* reaches them as a 1 ns ramp, which the hold loop follows while the DAC samples HELD.
XMfilter VSS VDDA VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=265 ad=3.4p as=3.4p pd=20.68u ps=20.68u   $ 68 pF, 1 ns with Rfilter, L 2 um as in the decoupling
.ends supply_filter
