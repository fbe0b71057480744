Operating point of the integrator stability bench
=================================================

With the sar_dac cell on the sample-and-hold output, the operating point of stab_int failed at ss_1p14V_0C (gmin and source stepping both failed), and the bench printed a loop gain of -70 dB.
The DAC sampling logic holds a latch whose state the DC solution cannot settle in this bench, and the sample-and-hold output is at VCM in track, so the DAC does not reach the integrator loop.
The bench now loads the sample-and-hold output with one 2.2 pF cap_cmim in place of the DAC, and a nodeset starts the solution at the ramp levels.
stab_hold keeps the real sar_dac, whose operating point converges at every corner.
