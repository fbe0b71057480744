DAC sampling while idle
=======================

The control logic raises SAMPLE at the clock edge after the last bit decision, in the same edge that clears the bits, and keeps it high until the next conversion.
The DAC's phase logic is static CMOS with no dynamic node, so a long SAMPLE holds it in the sampling phase with the top switch on, the bottom plates on HELD and every reference switch off.

We checked the change in a scratch deck of sample_hold, sar_dac and the comparator at ff_1p26V_70C and ss_1p14V_0C.
It converts 0.85 V to 1023, raises SAMPLE with the bits cleared, and then holds 0.6 V after 100 ns and after 3 us of idle.
SAMPLE was also moved 0.5 ns before and after the bits and 20 ns after them.

- A sampling switch and a reference switch are never on together. The lower of the two gate drives stays under 0.09 V in every case.
- With SAMPLE and the bits on the same edge the top plate stays between 0.21 and 0.40 V. When SAMPLE comes 0.5 ns or more after the bits, the cleared bits pull the top plate to -0.13 V before the top switch closes, which is still short of junction conduction.
- The bottom plates of the last code are connected to HELD while the sample-and-hold tracks, so HELD jumps to 0.52 V at ff (0.75 V with SAMPLE 0.5 ns before the bits) and settles in track long before the next HOLD.
- The code of the next shot carries no history. Its top plate after sampling differs by 4 uV at ff and 2 uV at ss (under 0.01 LSB) between 100 ns and 3 us of idle.
- The sampling edge sags samp_supply by 0.13 V at ff and 0.09 V at ss, and it is back within 3 mV of VDD when the next sampling ends 140 ns later.
- The step of HELD at HOLD lifts samp_supply through the sampling gates by about 13 mV at ss, which decays with the 40 ns filter and does not show in the sampled value above.
