Supply ripple in the last ns of the DAC's sampling
==================================================

The ripple bench placed its edges 10 ns after START, 2 ns before HOLD, 2 ns before the DAC stops sampling and at two decisions, and ripple_shift read 2 to 3 LSB.
With edges of both polarities added 0.5, 0.75 and 1.0 ns before SAMPLE falls at the DAC, the same circuit read 6 LSB at tt_1p20V_27C and ff_1p26V_70C and 5 LSB at ss_1p14V_0C against the limit of 4 (``signoff sim signoff/brevflight.toml ripple --corner C``, extracted core and comparator, at commit 9a78e35).
The worst edges fell 0.75 and 1.0 ns before the end of the sampling.

Cause
-----

A 200 ps source edge behind the bench's 1 ohm and 1 nH rings the chip's 77 pF, and the pin overshoots to about 31 mV above its old level 0.5 to 0.9 ns after the edge.
Two paths carry it into the code.

- While the DAC samples, the hold amplifier's output takes the step through the drain and overlap capacitance of its PMOS source, about C dV/dt over its drive's transconductance, and HELD is 1 to 2 mV off when the top switch opens. The top plate follows HELD through the top switch with about 0.4 ns, so what is sampled is HELD a little earlier.
- After the top switch opens, the top plate floats, and the comparator's kick device (whose source and drain sit on clk_n, at VDD in reset) and its input pair's well tie it to VDD by about 3% of its capacitance. Every change of VDD between the sampling and a decision then moves the top plate, while the comparator's other input sat on the low-impedance VCM. An edge sampled at the pin's overshoot and the next ripple edge 100 ns later put 31 mV between the sampling and the last decisions.

benches/ripple_path.sp holds HELD at the 20 ns level with sar_dac sampling it and steps the source by 20 mV, with one supply group fed from a clean source at a time (the groups are listed in the deck).
Copies of the deck on the circuit of commit 9a78e35, with the step 0.5 and 1.0 ns before SAMPLE falls and 5 ns after it, were run through a configuration that adds them to the project's (``signoff sim CONFIG BENCH --corner C``, sample_hold and DAC from their schematics, comparator extracted). The deck as committed runs the present circuit (``signoff sim signoff/extended/ripple_path.toml ripple_path --corner C``). They gave the error sampled on HELD in LSB for a rising and a falling step:

============  =====  ==============  ==============  ==============  ==============  ==============
corner        lead   none            amplifier and   whole DAC       comparator      step after the
                                     its bias                                        sampling
============  =====  ==============  ==============  ==============  ==============  ==============
tt_1p20V_27C  0.5    +2.55 -2.58     +1.21 -1.22     +2.24 -2.31     +1.94 -1.95     -1.48 +1.48
tt_1p20V_27C  1.0    +2.20 -2.13     +0.99 -0.91     +1.85 -1.82     +1.74 -1.69
ss_1p14V_0C   0.5    +2.26 -2.24     +1.15 -1.12     +1.90 -1.96     +1.63 -1.60     -1.35 +1.35
ss_1p14V_0C   1.0    +1.27 -1.16     +0.50 -0.42     +0.99 -0.90     +1.02 -0.96
ff_1p26V_70C  0.5    +2.60 -2.66     +1.20 -1.23     +2.31 -2.37     +2.03 -2.06     -1.65 +1.65
ff_1p26V_70C  1.0    +2.88 -2.84     +1.37 -1.33     +2.46 -2.43     +2.22 -2.20
============  =====  ==============  ==============  ==============  ==============  ==============

The lead is the time from the source edge to the fall of SAMPLE in ns.
The last column is a step 5 ns after SAMPLE falls, with the top plate read 15 ns later, and a clean comparator took it from 1.48 to 0.25 LSB at tt.
A clean PBIAS alone read up to 9.4 LSB and a clean amplifier alone up to 6.5 LSB, because the PMOS sources then see the step as a change of Vsg, so the amplifier and its bias must move together.
The sampling drivers' low-pass, the hold switches and the kit buffer of SAMPLE changed the error by 0.3 LSB or less.

Designs tried
-------------

The whole converter at tt_1p20V_27C, schematic core and comparator (``signoff sim signoff/brevflight.toml ripple --corner tt_1p20V_27C --schematic`` on copies of the project):

================================================================  ===============
design                                                            ripple_shift
================================================================  ===============
as at commit 9a78e35                                              6 LSB
bias and both amplifiers behind 20 ohm and 50 pF                  5 LSB
comparator's other input on a sampled reference plate             4 LSB
both                                                              2 LSB
================================================================  ===============

Neither change is enough alone, because each removes one of the two paths.

Fix
---

- circuits/supply_filter.spice feeds the bias block's PMOS diode and PBIAS bypass, both amplifiers and the sample-and-hold's switch logic from VDDA, behind 15 ohm of rppd with 68 pF of gate capacitance to VSS (about 1 ns). The amplifiers and PBIAS move together, so the Vsg of every PMOS on PBIAS holds, and a step reaches the hold amplifier as a ramp that its loop follows. t2v_core takes VDDA as a port and draws those three strips on a rail of their own. The 0.34 mA through the resistor takes about 5 mV of headroom: ota_saturation at ss_1p14V_0C fell from 65.2 to 58.5 mV and ota_gain from 60.88 to 60.58 dB, and 60.46 dB at ff_1p26V_70C (``signoff sim signoff/brevflight.toml ota_op --corner C``, schematic).
- sar_dac has a reference plate, REF, a cmim as large as the array (2.18 pF) that samples VCM through a copy of the top switch and its dummy on the same gate lines, whose drivers are doubled. The comparator compares the top plate with REF, so the supply's share on the two inputs cancels, and the kick of the input pair lands on both alike. The reference plate adds its kT/C at the comparator's input, about 3 ps to the noise estimate.
- comp_dac, which stepped VCM through the decisions, now moves both references together, which moves the top plate while REF floats, and reads the threshold as REF less the top plate. model_core and dac_block read the sampling offset against REF.

Results
-------

In the clean-clone CI run at commit 8c3da54 (``bash .ci/run``, extracted core and comparator) the ripple bench read, in LSB for the rising and the falling edge:

==================  ==============  ==============  ==============
placement           tt_1p20V_27C    ss_1p14V_0C     ff_1p26V_70C
==================  ==============  ==============  ==============
10 ns after START   2 / 0           3 / 2           1 / 0
2 ns before HOLD    1 / 0           1 / 0           1 / 0
2 ns before end     1 / 2           1 / 1           1 / 3
1.0 ns before end   1 / 3           1 / 2           1 / 3
0.75 ns before end  1 / 3           2 / 2           1 / 3
0.5 ns before end   1 / 2           1 / 2           1 / 2
MSB decision        0 / 2           1 / 1           0 / 2
middle decision     0 / 1           0 / 0           0 / 1
==================  ==============  ==============  ==============

ripple_shift is 3 LSB at each corner against 4, ripple_pin_step 27.8 mV or more (the filter's 68 pF damps the pin a little) and ripple_placement 0.067 ns at most.
ripple_path on the new circuit at tt_1p20V_27C, 0.5 ns before the end of the sampling, reads +0.98 and -1.03 LSB with no group clean, where it read +2.55 and -2.58 before.

The comparator's threshold moved to -2.0 to -4.2 mV with its reference on the floating plate (the design review's open findings), so every code rose by 5 to 7 LSB, and the model follows it through comp_dac.
The filter's drop costs the OTA headroom at the low-supply hot crossing corners, where ota_saturation now misses (the crossing record).
The six new shots made the ripple bench the largest item of the sign-off run, 57.5 of its 212 core-minutes.
