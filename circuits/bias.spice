.subckt bias IREF NBIAS PBIAS VDD VSS

* IREF DIODE
XMdiode IREF IREF VSS VSS sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u   $ 10 uA, 36 um2 so the 1:2 sink mirror matches to about 1% sigma
XRnbias IREF NBIAS VSS rppd w=0.5u l=40u b=0   $ 20 kohm, with Cnbias a sink gate pole near 8 MHz
XCnbias NBIAS VSS cap_cmim w=26u l=26u   $ 1 pF to VSS, kT/C on the sink gate under 0.5 LSB over a 30 ns window

* PBIAS BRANCH
XMmirror pdiode IREF VSS VSS sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u   $ copies IREF 1:1
XMpdiode pdiode pdiode VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ PBIAS unit, 10 uA, L=1u for mirror accuracy
XRpbias pdiode PBIAS VSS rppd w=0.5u l=2u b=0   $ isolates the OTA tails from each other
XCpbias PBIAS VDD cap_cmim w=26u l=26u   $ 1 pF to VDD, so a supply step leaves every PMOS Vsg unchanged
.ends bias
