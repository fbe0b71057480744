Idle part of the power bench's period
=====================================

The power bench simulated a whole 1 us period after its START, and took 1226 s of CPU at tt_1p20V_27C (run.sp to run.log of ``signoff sim`` on a copy of the deck at commit 52c9372, beside other runs).
Almost all of that time goes to the logic's kit cells, whose clock tree switches at every CLK edge in idle too.
The last 500 ns of the period are idle and repeat every CLK period, so we take the shot's energy from START to 100 ns after CLR falls and count the rest of the period at the idle power of the next 100 ns, five whole CLK periods.

In the same 1.2 us run, the whole-period average read 0.50001 mW and the split reading 0.50055 mW, and the idle supply power read 0.45224 mW over 600 to 700 ns against 0.45121 mW over 650 to 1150 ns.
With START at 200 ns and 750 ns of transient the bench read 0.50019 mW in 952 s of CPU at tt_1p20V_27C.
The reset synchroniser lets CLR fall as late as 210 ns after the fixture's RST_N at 150 ns, so START moved to 240 ns, the shot's window to 240 to 690 ns and the idle window to 690 to 790 ns.
The bench fails when DONE has not come by 640 ns, because the split would then cut a conversion.
