Settling of the hold step
=========================

With a 90 uA second stage, a 0.5 V step at the start of hold (track level VCM, held level 0.85 V) slewed at 24 mV/ns and overshot by 57 mV, leaving 3.6 mV of error 40 ns after HOLD at tt_1p20V_27C (development transient of the sample_hold driving sar_dac).
The overshoot does not depend on the nulling resistor, because it comes from the recovery of the first-stage output after the second stage has slewed.
The second stage now carries 120 uA, which slews the hold load at about 40 mV/ns and leaves 0.33 mV (tt), 0.73 mV (ss_1p14V_0C) and 0.08 mV (ff_1p26V_70C) after 40 ns.
Note that this misses 0.25 mV at the two slow corners, and that the OTA now draws 150 uA, or 0.18 mW at 1.2 V.
