Ripple bench and the co-simulated logic
=======================================

The first ripple bench ran a clean shot and then each placed shot as a transient of its own, with alterparam and reset in its control block.
At tt_1p20V_27C every shot after the first gave no DONE within its 510 ns, because the Icarus side of the co-simulation does not start again after a reset.
The bench now runs all its shots in one transient, 400 ns apart, with the ripple written as a piecewise-linear source by scripts/ripple_wave.py.
The ripple keeps its 5 MHz square form around each shot and changes phase in the idle time between shots, so each placed edge lands where the deck measures that shot's own HOLD, SAMPLE and comparator clock.
