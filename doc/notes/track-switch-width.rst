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

None yet, and S2 stays at 0.5 um.
The widening needs the held rate and the code slope to be read without the fixed pedestal, or another balance of C_int and the sink, checked against the slope row at ss_1p14V_0C (DR-26).
