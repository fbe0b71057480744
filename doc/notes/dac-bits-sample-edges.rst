DAC bits on the edges of SAMPLE
===============================

The first logic cleared B on the edge after DONE, where SAMPLE rises.
In the DAC each bottom plate goes to VREFN one gate after its bit falls, while the sampling switches close two inverters after SAMPLE, so the top plate dips for that gate delay.
After the shot without STOP (code 1023) shot10 shows the top plate at 0.266 V at DONE and 0.201 V 20 ns later at tt_1p20V_27C, and 0.271 V and 0.158 V at ff_1p26V_70C (``signoff sim signoff/brevflight.toml shot10 --corner C``, extracted core, logic of commit ca672b0).
The lowest level after DONE was 0.158 V at ff and 0.232 V at ss_1p14V_0C, far above the -0.1 V that the over-range rows allow, and they now read the top plate up to DONE + 40 ns.

While SAMPLE is high the bottom plates are off the references, so B's value does not matter then, and we tried to move its change off that edge.

- B kept the last code through idle and loaded the MSB trial at TRACK, where SAMPLE falls. hold_settle then read 1.20 LSB at tt_1p20V_27C against 0.5 (0.125 with the first logic). After the 1023 shot nine of B's output buffers switch on that edge, and their edge current dips VDD as the DAC's sampling switches open, the mechanism of the note on the supply kick at the end of the DAC's sampling.
- B kept the last code through idle and fell to 0 at SETTLE, a cycle before SAMPLE falls. hold_settle read 0.131 LSB at tt, but history read 1 LSB at tt (557 after the 2 ns shot, 556 after the 30 ns shot), where the first logic read 0.
- B fell to 0 on the edge that leaves IDLE, two cycles before HOLD. history again read 1 LSB at tt (557 and 556).

In both later cases the number of buffers that switch depends on the last code, and their kick lands while the integrator or the sample-and-hold of the next shot holds its charge.
We went back to clearing B on the edge where SAMPLE rises and CLR falls, which comes before any START can open the gating. history then read 0 LSB at all three corners and hold_settle 0.125, 0.270 and 0.093 LSB at tt, ss and ff (``signoff sim`` of history and shot10 at each corner, extracted core, logic of this change).
A kick there lands while the integrator is held in reset and the sample-and-hold tracks it.
The system testbench checks that B only clears as SAMPLE rises and, as SAMPLE falls, only goes from 0 to the MSB trial.
