Bias start-up
=============

With every source ramped from zero, the 1 pF that the bench puts across IREF and the 1 pF of the sink gate filter had to charge from the 10 uA reference alone.
A chain run at tt_1p20V_27C showed the 2 ns code of the first shot (START at 150 ns) 3.6 LSB below the line through the other four, and a shot10 run at ss_1p14V_0C showed NBIAS 28 mV below its level at that START.
A filter of 0.25 pF behind 80 kohm started faster but raised the sink's term in the noise estimate from 16 to 25 ps at tt, because the noise on the sink gate goes as kT/C, so the filter stays at 1 pF behind 20 kohm.
The benches start IREF and the bias nodes near their level with an initial condition instead, as the bench reference is on before the converter is powered in the application.
With that the chain at tt gave a fit error of 0.35 LSB.
