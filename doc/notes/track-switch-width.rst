Wider S2 and the core's held rate
=================================

S2 connects the hold amplifier's output to TOP while the sample-and-hold tracks.
At 0.5 um it has 2.5 to 3.75 kohm of on-resistance, which with about 1 pF at TOP puts a pole near the track loop's crossing (DR-22 in the design review).

Trial
-----

S2 was widened to 4 um in circuits/sample_hold.spice and in layout/t2v_core.py, one finger, with the junction areas of a 4 um device.
``signoff run -j 1 signoff/t2v_core.toml`` on commit 75058c1 with that change passed DRC, LVS, extraction and the planted layout fault, and failed one row.

============  ============  ============  ============  ==============
figure        tt_1p20V_27C  ss_1p14V_0C   ff_1p26V_70C  limit
============  ============  ============  ============  ==============
held_rate     14.18         12.25         16.28         11.9 to 16.1
============  ============  ============  ============  ==============

Cause
-----

The held step at ff_1p26V_70C rose from 15.98 to 16.28 mV/ns, where the row had kept only 0.8% of margin.
core_block takes the held step from 5 ns before START to 110 ns after it (40 ns after HOLD), so it includes the charge that S2 leaves on TOP when it opens, which grows with the width.
That share was not separated from the rest of the change in these runs.

Fix
---

S2 is 4 um wide, and a half-width NMOS dummy with its drain and source on TOP is driven from S2's gate through one inverter.
It takes back the channel charge and the overlap kick that S2 leaves on TOP when it opens.
On the schematic (``signoff sim signoff/t2v_core.toml core_block --schematic``) the held rate at ff_1p26V_70C went from 16.41 mV/ns with the 0.5 um S2 to 16.33 with the wide S2 and its dummy.

The slow corner moved the other way, from 12.90 to 12.37 mV/ns on the schematic.
The held level before START rose from 0.3452 to 0.3503 V there, because with the narrow S2 TOP had not recovered 45 ns after the integrator's reset was released.
The old figure at ss held that error, so the held rate at ss now sits close to its lower limit.
``signoff run signoff/t2v_core.toml`` on the drawn core with S2, its dummy and the longer Rzero of the note "Track loop phase margin" passed, with held_rate at 11.96 (ss), 13.84 (tt) and 15.88 mV/ns (ff).
