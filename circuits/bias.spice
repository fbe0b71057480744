.subckt bias IREF NBIAS PBIAS VDD VSS

* IREF DIODE
XMdiode IREF IREF VSS VSS sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u   $ 10 uA, 36 um2 so the 1:2 sink mirror matches to about 1% sigma
XRnbias IREF NBIAS VSS rppd w=0.5u l=40u b=0   $ 20 kohm, with Cnbias a sink gate pole near 8 MHz
XCnbias NBIAS VSS cap_cmim w=26u l=26u   $ 1 pF to VSS, kT/C on the sink gate under 0.5 LSB over a 30 ns window

* PBIAS BRANCH
XMmirror pdiode IREF VSS VSS sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=2   $ copies IREF 2:1, so PBIAS settles from power-up with the PMOS gates of both amplifiers on it
XMpdiode pdiode pdiode VDD VDD sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   $ 20 uA at 1 uA/um, so every PMOS on PBIAS saturates 0.16 V from VDD
XRpbias pdiode PBIAS VSS rppd w=0.5u l=2u b=0   $ isolates the OTA tails from each other
XCpbias PBIAS VDD cap_cmim w=26u l=26u   $ 1 pF to VDD, so a supply step leaves every PMOS Vsg unchanged
.ends bias
