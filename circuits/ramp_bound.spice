.subckt ramp_bound RAMP VREFP NBIAS BOUND VDD VSS

* TAIL
XMtail tail NBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u   $ the W/L of the bias diode, 5.4 to 7.9 uA over the corners

* INPUT PAIR
* The RAMP device is twice as wide as the VREFP one, which puts the static trip near 0.815 V.
* The comparator's delay adds 40 to 70 mV at the ramp's slope and the integrator's lag after
* the window closes about 70 mV more, so HELD peaks near 1 V on the extracted core, above full scale.
XMramp out RAMP tail VSS sg13_lv_nmos w=4u l=1u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u   $ 1 um fingers, offset sigma near 4 mV for the pair
XMref d VREFP tail VSS sg13_lv_nmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* MIRROR LOAD
XMload1 d d VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMload2 out d VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* OUTPUT, HIGH ONCE RAMP IS PAST THE TRIP
XMoutp BOUND out VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoutn BOUND out VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends ramp_bound
