Release of RST_N against the gated clock
========================================

RST_N comes from a power-on reset and is released at any phase of CLK.
In the first logic every register took RST_N directly, and reset left the sequencer in FINISH with CLR and INT_RST high.
Released while CLK was low just before a rising edge, the clock-gate latch was already transparent, so gclk fired on that edge.
The registers that had left reset went from FINISH to IDLE, while a CLR register still inside its recovery time kept its reset value of 1.
IDLE never wrote CLR, the clock enable was then only the synchronised STARTED, and CLR held the gating's START flip-flop clear, so gclk never ran again and the converter gave no DONE and no OVERRUN until the next RST_N.
The SDC bounded RST_N's spread at 2 ns with no recovery check, and a zero-delay Icarus run releases every register at once, so neither could show it.

The system testbench now holds CLR's register at 1 through the first gated edge after a release (a force on it, as if it had left reset one edge late).
With the first logic the shot after that release gave no DONE within 40 CLK edges and CLR stayed high (the system testbench in Icarus on the RTL of the previous commit, with the force on its CLR register).

Fix
---

- A reset synchroniser on the free CLK (released_meta and released) clears at once and releases on a CLK edge. Every other register and the decision latch take their reset from released, the START pin's flip-flops through CLR.
- The clock-gate latch takes released through its input rather than its reset, because synthesis builds a reset latch from the latch enable, and the reset then gates CLK (the note on the reset of the clock-gate latch).
- CLR and INT_RST come from one register, so a late release cannot split them.
- Reset leaves the sequencer in IDLE with CLR high. The clock runs while CLR is high, and IDLE clears CLR on every gated edge, so a register that misses the first edge only delays the release by one cycle. FINISH is gone.

The release now reaches CLR on the third rising CLK edge after RST_N rises, one edge later than before.
The system testbench releases RST_N at 21 phases across one CLK period, one of them exactly on the rising edge, and follows each release with a shot that must read its model code with DONE and NORET right and OVERRUN low.
With CLR's register held through the first gated edge, CLR falls one edge later and the next shot reads its code.

The flow times released like data.
``signoff sim signoff/brevflight.toml flow`` prints the worst recovery and removal slack over the 49 reset pins on CLK and gclk: 17.85 ns and 0.78 ns at the slow Liberty, 18.98 ns and 0.30 ns at the fast Liberty (routed layout with its extracted parasitics, 5% derate).
The reset synchroniser's own two pins, which RST_N drives, and the two latches whose reset synthesis tied off are the only reset pins without those checks.
