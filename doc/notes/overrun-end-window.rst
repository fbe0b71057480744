OVERRUN at the end of a conversion
==================================

The first logic lost a START from the CLK edge before DONE until CLR fell (the note on a START at the end of a conversion).
The gating ignored it because CLR was high, and its catching flip-flop was cleared when busy fell at FINISH, before the synchroniser on the gated clock had seen it.

The gating takes exactly one START between CLR falling and CLR rising again, so every other START in that time, and every START while CLR is high, must raise OVERRUN.
The logic now catches them with two flip-flops on the START pin, each cleared only by its own synchroniser:

- repeat_caught takes a START while start_seen is set or STARTED is synchronised. start_seen follows the gating's START flip-flop: set by a START, held clear by CLR. These STARTs belong to the running shot and are synchronised on gclk, which runs from two cycles after STARTED until CLR falls.
- blocked_caught takes a START while CLR is high and for half a cycle after it falls (clear_late, CLR held by a latch until the falling CLK edge). These belong to the shot that has just ended and are synchronised on the free CLK, because gclk stops in the cycle after CLR falls.

OVERRUN is cleared on the edge where a conversion leaves IDLE, two edges after the first one that sees STARTED.

The half cycle after CLR falls is needed because the gating lets go of its START flip-flop some time after CLR falls at the pin.
A START between the two is ignored by the gating but no longer finds CLR high.
The system testbench delays CLR to the model's gating by 0.5 ns, and without the half cycle the STARTs 0.1 and 0.25 ns after CLR fell were lost without OVERRUN.
A START in that half cycle that the gating did take starts a conversion and is caught as blocked as well.
Its flag reaches OVERRUN on the third or fourth gated edge after CLR fell, which is the edge that leaves IDLE or the one in RECOVER, so a blocked flag seen on those two edges is dropped.

We first tried one catching flip-flop for both kinds.
Cleared as a conversion leaves IDLE, it raised OVERRUN for a START 0.1 to 9.9 ns after CLR fell that had started the conversion, and kept it through that conversion's DONE.
Cleared at HOLD, as before, it also lost a second START 0.2 ns and 5 ns after the first, whose flag arrived before HOLD.
Each gave 8 failures of the system testbench as it then stood, so the two kinds got their own flip-flops.

A START in the gap before the gating lets go sets start_seen, although it starts nothing.
Left so, the next shot's own START counted as a second one and raised OVERRUN for a conversion that had lost nothing.
blocked_lost clears start_seen when a blocked START reaches OVERRUN with no STARTED synchronised, two or three cycles after CLR falls.
A START before then still counts as a second one, so its conversion reads OVERRUN although it converted.
The system testbench keeps that case (STARTs 10 ns before CLR falls, 0.1 ns after it and 25 ns after that) as a listed miss. The START is never lost, and the flag errs on the safe side.

Outside reset every START now either starts a conversion or raises OVERRUN in the 219 shots of the system testbench, which include STARTs from 19 ns before to 19.9 ns after CLR falls.
While the logic is in reset, until the second rising CLK edge after RST_N rises, a START raises nothing. From then until CLR falls on the third edge it raises OVERRUN.
