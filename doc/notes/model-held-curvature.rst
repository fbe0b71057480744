Curvature of the model's held voltage
=====================================

The model first took its slope and pedestal from the 2 ns and 30 ns shots of its core bench, a straight line through two points.
The transistors' transfer bows: the 29-point sweep of "Linearity between the chain's intervals" lies about 0.5 LSB below that line at 10 and 20 ns at tt_1p20V_27C and about 0.8 LSB below it at ss_1p14V_0C.
The model therefore read the middle of the range high, 283 and 558 against the chain's 282 and 556 at tt, and model_agreement sat at its limit of 2 LSB.
model_inl (0.12 to 0.14 LSB) saw only the DAC's weights.

Fix
---

benches/model_core.sp converts a third interval, 16 ns at the chain's usual phase (HOLD 90.1 ns after START), which is none of the five intervals that the agreement compares.
The bench fits pedestal + slope x t + curvature x t^2 exactly through the 2, 16 and 30 ns held voltages, and the model adds the square term when HOLD rises.
The three held voltages must be measured and must rise with the interval, or the bench stops.

Runs
----

``signoff sim signoff/brevflight.toml model --corner C`` on the extracted core, before (commit ca672b0) and after the curvature and the sampling offset from the core bench (the note "Sampling offset on the real HELD").

==============  ====================  ====================  ====================
figure          tt_1p20V_27C          ss_1p14V_0C           ff_1p26V_70C
==============  ====================  ====================  ====================
curvature       1.45 uV/ns^2          1.83 uV/ns^2          1.66 uV/ns^2
codes before    63 145 283 558 833    57 131 255 503 751    not run
codes after     63 145 282 557 833    57 131 255 503 751    69 161 314 620 927
chain (tt)      63 145 282 556 832
inl_lsb         0.121, then 0.434     0.116, then 0.463     0.523
==============  ====================  ====================  ====================

model_agreement fell from 2 to 1 LSB at tt.
Against the 29 codes of each corner in that sweep (every whole ns from 2 to 30 ns), the model's dense sweep read within 1 LSB at ss and ff and at every tt interval but 28 ns (2 LSB).
Before the curvature it read 2 LSB high at 20, 22, 24 and 28 ns at tt and at 19 ns at ss.
The sweep was made on an earlier commit, whose five chain codes at tt equal today's, so this comparison is a cross-check and no row.
The model still reads the same code as the transistors or one above, because about 1 LSB of the chain's offset is still missing from the model (the note "Sampling offset on the real HELD").
