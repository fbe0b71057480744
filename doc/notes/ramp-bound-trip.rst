Ramp bound trip level
=====================

The ramp bound closes the gating window once the integrator output passes a fixed level, so a shot without a STOP holds HELD just above full scale instead of near VDD.
The first sizing aimed the comparator's own trip at the HELD target and left out what happens after the window closes.

Trial
-----

The VREFP device of the pair was 1.65 times as wide as the RAMP device, which put the static trip at 0.880 V at ss_1p14V_0C and 0.905 V at ff_1p26V_70C in a small deck of the comparator alone (ramp at 12.3 and 15 mV/ns, 25 mismatch samples, sigma 4.2 to 5.2 mV).
A development copy of shot10 with the schematic core, with its second shot at 30 ns and its third STOP 60 ns after START, then read:

============================  ============  ============
figure                        ss_1p14V_0C   ff_1p26V_70C
============================  ============  ============
ramp when the bound fired     0.937 V       0.959 V
highest ramp afterwards       1.002 V       1.036 V
HELD at the end of sampling   1.000 V       about 1.06 V
held_max_v                    1.050 V       1.086 V
held_headroom_v               0.090 V       0.174 V
top_min_v                     -0.044 V      -0.076 V
============================  ============  ============

The top plate stayed above -0.1 V, but HELD came within 0.1 V of VDD at ss_1p14V_0C.

Cause
-----

The integrator output goes on rising for about 5 ns after the sink is steered away, while the amplifier takes up the charge that the sink has already drawn from SUM. That adds 60 to 75 mV on top of the comparator's own delay of about 4 ns.
The hold amplifier also overshoots by 50 to 65 mV on the step from VCM to the held level before it settles, and held_max_v includes that peak.

Fix
---

The RAMP device is now twice as wide as the VREFP device (4 um against 2 um, 1 um fingers) and the tail has the W/L of the bias diode, which puts the static trip near 0.815 V and the ramp near 0.86 V (schematic) to 0.89 V (extracted) when the bound fires.
The static trip lies below full scale, which is harmless because the ramp always passes it at 12 mV/ns or more, so the window never closes before HELD is past full scale.
A STOP that comes after the bound has fired would itself have left HELD above full scale.
