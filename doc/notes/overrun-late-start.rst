START at the end of a conversion
================================

The system testbench of the logic sends a second START at several points of a conversion, with the logic around the real-number model.
A START between HOLD and two cycles before DONE raises OVERRUN by DONE, as intended.
A START in the cycle that ends one cycle before DONE raises OVERRUN one cycle after DONE, when CLR falls, because its edge reaches OVERRUN through two synchroniser stages on the gated clock.
A START in the last cycle before DONE or in the cycle after it, until CLR falls, raises no OVERRUN and starts no conversion, so it is lost without a trace (STARTs 10 ns before and 10 ns after DONE).

The cause is the clear of start_caught.
It is held clear by busy, which falls on the FINISH edge, and the gated clock stops half a cycle later.
An edge caught less than two gated edges before FINISH has not reached start_sync when start_caught is cleared, and the gating ignores the START as well, because CLR stays high until FINISH.

The fix has not been applied, because it changes the sequence after FINISH.
We would keep start_caught set until its edge has passed both synchroniser stages, keep the gated clock running for those edges after FINISH, and set OVERRUN from start_sync alone.
start_caught must still be armed only while busy, so that a START after CLR falls starts a conversion and raises nothing.
The datasheet should then say that OVERRUN is valid from CLR falling, one cycle after DONE.
Until then the testbench prints both lost STARTs as listed misses, which it counts apart from its failures.

A START between the first START and HOLD raises no OVERRUN either, because busy starts at HOLD, and the gating ignores it, because STARTED is already set.
The datasheet does not say whether such a START counts as one while the conversion is busy, so the testbench judges the code of that shot and the next one, but not OVERRUN.

The fix was later applied in another form (the note on OVERRUN at the end of a conversion).
