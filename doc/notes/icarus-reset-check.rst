Reset check of the control testbench in Icarus
==============================================

The first run of the control logic testbench in Icarus Verilog 13.0 reported an unknown output on every clock edge after reset, while every output printed as 0 or 1.
Icarus returns 1 from ``$isunknown`` of a concatenation even when no bit is X or Z, which a three-signal test reproduced.
The testbench now gathers the 28 output bits into one vector and compares its XOR reduction with ``1'bx``, which is X exactly when some bit is X or Z.
The same run showed that RST_N set low by a variable initialiser gives no falling edge at time zero, so the asynchronous reset never fired and the registers stayed X.
The testbench now drives RST_N from unknown to low 0.5 ns after time zero, as a pad would.
Both were seen in tests/logic/tb_brevflight_ctrl.sv, which runs at no corner.
