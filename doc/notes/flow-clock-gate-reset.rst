Reset of the clock-gate latch in the flow
=========================================

The first logic with a reset synchroniser cleared the clock-gate latch (gate_open) from released, as it clears every register.
The stock ORFS synthesis has no latch with an asynchronous reset in its mapping, so it made the reset part of the latch enable, a NAND of released and CLK in front of the latch.
The timer took that NAND for a clock gate and checked released against CLK there.
released changes just after the rising edge, while CLK is high, so the check's hold side missed by 9.7 ns at the fast Liberty.
The repair after the clock tree could not close it. In two flow runs it left -4.07 and -4.10 ns and inserted 33 and 32 hold buffers on released, 11% more area (``make flow``, log of the repair in flow/post_cts.tcl).

The latch now has no reset.
released enters through its input (gate_enable is released AND the enables), so the latch closes the gate in the first low half of CLK after RST_N falls, and it is timed as an ordinary latch input.
The registers behind the gate are held by their own reset, so a last gclk edge in that half cycle does nothing.
The repair then inserted 10 hold buffers, against 5 before the synchroniser, and the flow bench reads 0.11 ns of hold slack at the fast Liberty.

The decision latch keeps its reset from released.
Synthesis builds it the same way, but that gate is an OR with CLK, whose inferred check released meets, because it changes while CLK is high.
