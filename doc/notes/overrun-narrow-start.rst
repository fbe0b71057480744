OVERRUN and narrow START pulses
===============================

The first RTL sampled the START pin with two CLK flip-flops to detect a START while busy.
The Icarus testbench showed that a 4 ns START is seen only when a CLK edge falls inside it, about one shot in five, so most overruns were missed.
The START edge is now caught by a flip-flop clocked by the pin itself, held clear while the sequencer is idle, and its output is synchronised to CLK.
The testbench has a second START placed between two CLK edges, which sets OVERRUN.
