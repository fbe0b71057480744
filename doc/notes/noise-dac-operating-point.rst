Operating point of the DAC in the noise bench
=============================================

With the sar_dac in its sampling state on the hold output, the operating point of the noise bench failed at ss_1p14V_0C.
Gmin stepping and source stepping both failed, and the transient operating point stopped with a timestep too small, so no figure was printed.
The sampling state has a unique solution (SAMPLE high, conv low), and the solver only needed a start near it.
The bench now sets nodesets on the hold output, the DAC top plate and the DAC sampling and conversion gates, and the operating point converges at every corner without gmin stepping.
