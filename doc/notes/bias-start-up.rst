Bias start-up
=============

With every source ramped from zero, the 1 pF that the bench puts across IREF and the 1 pF of the sink gate filter had to charge from the 10 uA reference alone.
A chain run at tt_1p20V_27C showed the 2 ns code of the first shot (START at 150 ns) 3.6 LSB below the line through the other four, and a shot10 run at ss_1p14V_0C showed NBIAS 28 mV below its level at that START.
A filter of 0.25 pF behind 80 kohm started faster but raised the sink's term in the noise estimate from 16 to 25 ps at tt, because the noise on the sink gate goes as kT/C, so the filter stays at 1 pF behind 20 kohm.
The benches start IREF and the bias nodes near their level with an initial condition instead, as the bench reference is on before the converter is powered in the application.
After the sink mirror grew to 6 um by 6 um its gate sits at 0.43 V (tt), 0.46 V (ss_1p14V_0C) and 0.40 V (ff_1p26V_70C), from an operating point of the bias and gating alone, and an initial condition left at 0.51 V put the first 2 ns code of the chain 5 LSB above the line at tt.
The initial condition is now the tt level.
The fixture also holds IREF at the level of a copy of the bias diode until 100 ns. RST_N now rises at 150 ns and the first START comes at 200 ns (see the note on the first shot of the linearity sweep).
