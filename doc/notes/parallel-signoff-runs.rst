Simulations at once in the sign-off run
=======================================

The sign-off run ran at most four simulations at once, after an earlier reading that eight at once cost about 1.4 times the CPU of each run.
With four at once the whole converter's sign-off took 2054 s of wall time for its rows and 713 s for its faults, and CI took 48.7 minutes.

We measured again on this 8-core machine, each figure the CPU time of a run (run.sp to run.log of its run folder):

- comp_block at tt_1p20V_27C alone took 35 s, and six at once beside one or two other simulations 35.6 to 36.8 s.
- ends_short at tt_1p20V_27C alone took 65 to 74 s (two readings), and its ten mismatch samples at once, beside one other simulation, 78 to 92 s each.

A small deck loses nothing, and a whole-chip deck about a fifth, so the sign-off run now takes one simulation a core (JOBS is nproc).
The configurations of the drawn cells run beside the whole converter's with one simulation each, because their DRC, LVS and short benches would otherwise follow it in series.
