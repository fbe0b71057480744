Early START against the CLK edge
================================

The phase bench and chain's 30 ns shot place START just before a rising CLK edge, so that the logic sees STARTED at that edge and HOLD comes as early as it can.

What was seen
-------------

With START 2 ns before the edge, the phase bench read HOLD 82.3 ns after START at all three corners on the core without the ramp bound.
With the bound merged, the same placement at ss_1p14V_0C gave HOLD 102.3 ns after START, and chain's 30 ns shot ended after the transient, so its DONE was never found (``signoff sim signoff/brevflight.toml phase chain --corner ss_1p14V_0C``, commit 2ce5678).

Cause
-----

STARTED comes 2.15 ns after START at ss_1p14V_0C through the Schmitt trigger, the mux, the gating flip-flop and its buffers, against 1.1 ns at ff_1p26V_70C.
The gating strip's longer wiring with the NOR3 added enough delay at ss that STARTED missed the edge, and the shot took the latest phase instead.

Fix
---

Both benches fire the early START 3 ns before the edge.
The phase bench prints how long before the edge STARTED rises (0.85 ns at ss, 1.48 ns at tt and 1.89 ns at ff) and fails its figures unless the early HOLD comes within 90 ns of START and the late one after it.
The earliest HOLD that the logic can give is about 2 ns sooner at ss than the bench's, and that placement was not run.
The held values of the two phases differ by under 0.7 LSB for a 16.5 ns move of HOLD, so we expect the 2 ns to matter far less than 1 LSB.
