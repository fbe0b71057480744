.subckt sar_dac VIN VREFP VREFN VCM TOP REF SAMPLE B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VDD VSS

* TOP SWITCH
XMtop TOP top_on VCM VSS sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u   $ 185 ohm at ss, 0.43 ns on 2.3 pF
XMtopdummy TOP top_off TOP VSS sg13_lv_nmos w=6.6u l=0.13u ng=1 ad=2.244p as=2.244p pd=13.88u ps=13.88u   $ absorbs the channel charge of Mtop, width set for zero sampling offset at tt

* REFERENCE PLATE
* The comparator's other input samples VCM on a plate as large as the array and is let go
* with the top plate, so a supply step during the conversion, which reaches both inputs
* through the comparator's kick devices and wells, leaves their difference alone.
XCref REF VSS cap_cmim w=38.1u l=38.1u   $ 2.18 pF, the array's 1025 units
XMref REF top_on VCM VSS sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u   $ as Mtop
XMrefdummy REF top_off REF VSS sg13_lv_nmos w=6.6u l=0.13u ng=1 ad=2.244p as=2.244p pd=13.88u ps=13.88u   $ as Mtopdummy

* SAMPLE TIMING
* The bottom plates leave VIN only after the top switch has opened, and the references
* connect only after the sampling gates have fallen. Each NOR waits for the gates of the
* other phase, so the two never overlap.
XMsinn sample_n SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ input stage, light load on the kit buffer
XMsinp sample_n SAMPLE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ input stage, light load on the kit buffer
XMtonn top_on sample_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ drives Mtop and Mref, about 80 fF
XMtonp top_on sample_n VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ drives Mtop and Mref, about 80 fF
XMtoffn top_off top_on VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ drives both dummies, half the load
XMtoffp top_off top_on VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ drives both dummies, half the load
XMtonbn top_on_late top_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum
XMtonbp top_on_late top_off VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ minimum
XMnsampna samp_pre top_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum
XMnsampnb samp_pre conv_done VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum
XMnsamppa samp_mid top_off VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ minimum
XMnsamppb samp_pre conv_done samp_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ minimum
XMnconvna conv_pre top_on_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum
XMnconvnb conv_pre samp_done VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum
XMnconvpa conv_mid top_on_late VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ minimum
XMnconvpb conv_pre samp_done conv_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ minimum
XMsamp1n samp_pre_n samp_pre VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ taper of 4 into the gate driver
XMsamp1p samp_pre_n samp_pre VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ taper of 4 into the gate driver
XMsamp2n samp samp_pre_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ about 0.26 pF of N gates, 0.2 ns edge
XMsamp2p samp samp_pre_n samp_supply samp_supply sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ about 0.26 pF of N gates, 0.2 ns edge
XMsamp3n samp_n samp VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ about 0.26 pF of P gates, 0.2 ns edge
XMsamp3p samp_n samp VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ about 0.26 pF of P gates, 0.2 ns edge
XMsamp4n samp_done samp_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum, senses the last sampling gate
XMsamp4p samp_done samp_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ minimum, senses the last sampling gate
XMconv1n conv_pre_n conv_pre VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ taper into the bit gates
XMconv1p conv_pre_n conv_pre VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ taper into the bit gates
XMconv2n conv conv_pre_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 22 gate inputs
XMconv2p conv conv_pre_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ 22 gate inputs
XMconv3n conv_n conv VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 22 gate inputs
XMconv3p conv_n conv VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ 22 gate inputs
XMconv4n conv_done conv_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ minimum, senses the last reference enable
XMconv4p conv_done conv_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ minimum, senses the last reference enable

* SAMPLING SUPPLY
* The gates of the sampling switches and the wells that face the bottom plates sit behind a
* low-pass, because any supply step they pass on lands on HELD in the last ns of sampling.
XRsamp VDD samp_supply VSS rppd w=0.5u l=40u b=0   $ 20 kohm, tau 40 ns with Csamp
XCsamp samp_supply VSS cap_cmim w=36.5u l=36.5u   $ 2 pF, 0.34 pC of the sampling gates sags it 0.15 V

* BIT 9, 512 UNITS
XCb9 TOP bot9 sar_dac_units512
XMb9sn bot9 samp VIN VSS sg13_lv_nmos w=64u l=0.13u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u   $ TG 625 ohm at ss and VIN 0.6 V, tau 0.75 ns
XMb9sp bot9 samp_n VIN samp_supply sg13_lv_pmos w=64u l=0.13u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u   $ TG 625 ohm at ss and VIN 0.6 V, tau 0.75 ns
XMb9rp bot9 pgate9 VREFP samp_supply sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u   $ 312 ohm at ss, tau 0.37 ns
XMb9rn bot9 ngate9 VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ 362 ohm at ss, tau 0.43 ns
Xb9drive B9 conv conv_n pgate9 ngate9 VDD VSS sar_dac_drive
Cw_bot9 bot9 VSS 20f

* BIT 8, 256 UNITS
XCb8 TOP bot8 sar_dac_units256
XMb8sn bot8 samp VIN VSS sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u   $ TG 1.25 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb8sp bot8 samp_n VIN samp_supply sg13_lv_pmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u   $ TG 1.25 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb8rp bot8 pgate8 VREFP samp_supply sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ 625 ohm at ss, tau 0.37 ns
XMb8rn bot8 ngate8 VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ 725 ohm at ss, tau 0.43 ns
Xb8drive B8 conv conv_n pgate8 ngate8 VDD VSS sar_dac_drive
Cw_bot8 bot8 VSS 12f

* BIT 7, 128 UNITS
XCb7 TOP bot7 sar_dac_units128
XMb7sn bot7 samp VIN VSS sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u   $ TG 2.5 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb7sp bot7 samp_n VIN samp_supply sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u   $ TG 2.5 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb7rp bot7 pgate7 VREFP samp_supply sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ 1.25 kohm at ss, tau 0.37 ns
XMb7rn bot7 ngate7 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 1.45 kohm at ss, tau 0.43 ns
Xb7drive B7 conv conv_n pgate7 ngate7 VDD VSS sar_dac_drive
Cw_bot7 bot7 VSS 8f

* BIT 6, 64 UNITS
XCb6 TOP bot6 sar_dac_units64
XMb6sn bot6 samp VIN VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ TG 5 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb6sp bot6 samp_n VIN samp_supply sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ TG 5 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb6rp bot6 pgate6 VREFP samp_supply sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 2.5 kohm at ss, tau 0.37 ns
XMb6rn bot6 ngate6 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 2.9 kohm at ss, tau 0.43 ns
Xb6drive B6 conv conv_n pgate6 ngate6 VDD VSS sar_dac_drive
Cw_bot6 bot6 VSS 5f

* BIT 5, 32 UNITS
XCb5 TOP bot5 sar_dac_units32
XMb5sn bot5 samp VIN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ TG 10 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb5sp bot5 samp_n VIN samp_supply sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ TG 10 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb5rp bot5 pgate5 VREFP samp_supply sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 5 kohm at ss, tau 0.37 ns
XMb5rn bot5 ngate5 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ 5.8 kohm at ss, tau 0.43 ns
Xb5drive B5 conv conv_n pgate5 ngate5 VDD VSS sar_dac_drive
Cw_bot5 bot5 VSS 4f

* BIT 4, 16 UNITS
XCb4 TOP bot4 sar_dac_units16
XMb4sn bot4 samp VIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ TG 20 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb4sp bot4 samp_n VIN samp_supply sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ TG 20 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb4rp bot4 pgate4 VREFP samp_supply sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ 10 kohm at ss, tau 0.37 ns
XMb4rn bot4 ngate4 VREFN VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u   $ 11.6 kohm at ss, tau 0.43 ns
Xb4drive B4 conv conv_n pgate4 ngate4 VDD VSS sar_dac_drive
Cw_bot4 bot4 VSS 3f

* BIT 3, 8 UNITS
XCb3 TOP bot3 sar_dac_units8
XMb3sn bot3 samp VIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ TG 40 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb3sp bot3 samp_n VIN samp_supply sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ TG 40 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb3rp bot3 pgate3 VREFP samp_supply sg13_lv_pmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u   $ 20 kohm at ss, tau 0.37 ns
XMb3rn bot3 ngate3 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum width, faster than needed
Xb3drive B3 conv conv_n pgate3 ngate3 VDD VSS sar_dac_drive
Cw_bot3 bot3 VSS 3f

* BIT 2, 4 UNITS
XCb2 TOP bot2 sar_dac_units4
XMb2sn bot2 samp VIN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ TG 80 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb2sp bot2 samp_n VIN samp_supply sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ TG 80 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb2rp bot2 pgate2 VREFP samp_supply sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum width, faster than needed
XMb2rn bot2 ngate2 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum width, faster than needed
Xb2drive B2 conv conv_n pgate2 ngate2 VDD VSS sar_dac_drive
Cw_bot2 bot2 VSS 3f

* BIT 1, 2 UNITS
XCb1 TOP bot1 sar_dac_units2
XMb1sn bot1 samp VIN VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u   $ TG 160 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb1sp bot1 samp_n VIN samp_supply sg13_lv_pmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u   $ TG 160 kohm at ss and VIN 0.6 V, tau 0.75 ns
XMb1rp bot1 pgate1 VREFP samp_supply sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum width, faster than needed
XMb1rn bot1 ngate1 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum width, faster than needed
Xb1drive B1 conv conv_n pgate1 ngate1 VDD VSS sar_dac_drive
Cw_bot1 bot1 VSS 3f

* BIT 0, 1 UNIT
XCb0 TOP bot0 cap_cmim w=1.14u l=1.14u   $ one unit
XMb0sn bot0 samp VIN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum width, faster than needed
XMb0sp bot0 samp_n VIN samp_supply sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum width, faster than needed
XMb0rp bot0 pgate0 VREFP samp_supply sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum width, faster than needed
XMb0rn bot0 ngate0 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum width, faster than needed
Xb0drive B0 conv conv_n pgate0 ngate0 VDD VSS sar_dac_drive
Cw_bot0 bot0 VSS 3f

* DUMMY UNIT, 1 UNIT
XCdummy TOP bot_dummy cap_cmim w=1.14u l=1.14u   $ one unit
XMdummysn bot_dummy samp VIN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum width, faster than needed
XMdummysp bot_dummy samp_n VIN samp_supply sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum width, faster than needed
XMdummyrn bot_dummy conv VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum, always to VREFN
Cw_bot_dummy bot_dummy VSS 3f

* WIRE LOADS, ESTIMATED
Cw_top TOP VSS 30f
Cw_ref REF VSS 30f
Cw_vin VIN VSS 25f
Cw_samp samp VSS 20f
Cw_samp_n samp_n VSS 20f
Cw_samp_supply samp_supply VSS 10f
Cw_conv conv VSS 10f
Cw_conv_n conv_n VSS 10f
Cw_top_on top_on VSS 10f
Cw_top_off top_off VSS 6f
.ends sar_dac

.subckt sar_dac_drive B CONV CONV_N PGATE NGATE VDD VSS

* PGATE = NAND(B, CONV)
XMpna PGATE B nand_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ series pair, 0.2 ns into the largest P gate
XMpnb nand_mid CONV VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ series pair
XMppa PGATE B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ turns the P switch off
XMppb PGATE CONV VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ turns the P switch off

* NGATE = NOR(B, CONV_N)
XMnna NGATE B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ turns the N switch off
XMnnb NGATE CONV_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ turns the N switch off
XMnpa nor_mid B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ series pair, 0.2 ns into the largest N gate
XMnpb NGATE CONV_N nor_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ series pair

* WIRE LOADS, ESTIMATED
Cw_pgate PGATE VSS 3f
Cw_ngate NGATE VSS 3f
.ends sar_dac_drive

* UNIT TREE
* Copies made with m share one mismatch draw, so every unit is its own instance.
.subckt sar_dac_units2 TOP BOT
XCa TOP BOT cap_cmim w=1.14u l=1.14u   $ 2.1 fF with perimeter, kT/C of the array under 0.15 LSB
XCb TOP BOT cap_cmim w=1.14u l=1.14u
.ends sar_dac_units2

.subckt sar_dac_units4 TOP BOT
Xa TOP BOT sar_dac_units2
Xb TOP BOT sar_dac_units2
.ends sar_dac_units4

.subckt sar_dac_units8 TOP BOT
Xa TOP BOT sar_dac_units4
Xb TOP BOT sar_dac_units4
.ends sar_dac_units8

.subckt sar_dac_units16 TOP BOT
Xa TOP BOT sar_dac_units8
Xb TOP BOT sar_dac_units8
.ends sar_dac_units16

.subckt sar_dac_units32 TOP BOT
Xa TOP BOT sar_dac_units16
Xb TOP BOT sar_dac_units16
.ends sar_dac_units32

.subckt sar_dac_units64 TOP BOT
Xa TOP BOT sar_dac_units32
Xb TOP BOT sar_dac_units32
.ends sar_dac_units64

.subckt sar_dac_units128 TOP BOT
Xa TOP BOT sar_dac_units64
Xb TOP BOT sar_dac_units64
.ends sar_dac_units128

.subckt sar_dac_units256 TOP BOT
Xa TOP BOT sar_dac_units128
Xb TOP BOT sar_dac_units128
.ends sar_dac_units256

.subckt sar_dac_units512 TOP BOT
Xa TOP BOT sar_dac_units256
Xb TOP BOT sar_dac_units256
.ends sar_dac_units512
