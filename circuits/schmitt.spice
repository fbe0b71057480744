.subckt schmitt IN OUT VDD VSS

* INPUT STACKS
XMp1 pmid IN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ sets VTH- with Mpfb
XMp2 OUT IN pmid VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMn1 nmid IN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ sets VTH+ with Mnfb
XMn2 OUT IN nmid VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* HYSTERESIS FEEDBACK
XMnfb nmid OUT VDD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ raises VTH+ toward 0.63 V, mid of the front-end swing
XMpfb pmid OUT VSS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* WIRE LOADS, ESTIMATED
Cw_out OUT VSS 2f
.ends schmitt
