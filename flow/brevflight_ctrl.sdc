# Constraints of the control logic, brevflight_ctrl, at 50 MHz.
# The flow reads this file at synthesis and again after the clock tree (flow/post_cts.tcl),
# and flow/figures.tcl reads it on the final layout. It names ports and leaf pins only,
# so it holds on the flat netlist at every stage.
# ORFS takes the synthesis target from the first "set clk_period" line.
set clk_period 20.0

# CLOCKS
create_clock -name CLK -period $clk_period [get_ports CLK]

# gclk = CLK & gate_open: the latch-based clock gate of the sequencer, the SAR register, the
# STOPPED and repeat_caught synchronisers and the latch that holds CLR half a cycle longer.
# It takes no generated clock: no divider sits behind the gate, the timer traces gclk's
# latency through the gate's clock input alone, and it keeps the gate's own setup and hold
# checks against gate_open, which a generated clock on the gate's output would remove.

# CMP_CLK = !CLK & decide_open: the comparator's clock, high in the low half of CLK while
# the SAR decides. It leaves the block as a forwarded clock, a generated clock on its port,
# and the comparator's decision CMP and the DAC bits B count from it.
# The port carries a clock, not data, so it has no output delay, and the timer lists it as
# an unconstrained endpoint.
create_generated_clock -name cmp_clk -source [get_ports CLK] -combinational -invert [get_ports CMP_CLK]

# START clocks the flip-flops that catch a START pulse which the gating ignores (OVERRUN).
# A 4 ns pulse once a microsecond is the narrowest that the benches give.
create_clock -name start -period 1000.0 -waveform {0.0 4.0} [get_ports START]

# Each register sees its clock after the built tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Jitter of CLK and the margin of the kit's models.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on-chip variation, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# Inputs reach the block with 200 ps edges. The analog outputs drive an sg13g2_buf_2 each,
# about 3 fF, and the code outputs the sg13g2_buf_4 ahead of each output pad, about 4 fF,
# each through about 10 fF of wire, as in the wire loads of the whole converter's netlist.
set_input_transition 0.2 [all_inputs]
set analog_outputs [get_ports {HOLD INT_RST CLR SAMPLE CMP_CLK B[*]}]
set pad_outputs [get_ports {CODE[*] DONE NORET OVERRUN}]
set_load 0.013 $analog_outputs
set_load 0.014 $pad_outputs

# ASYNCHRONOUS INPUTS
# Each keeps a bound from its pin to its first register, with no hold check, because it
# changes at any phase of CLK and the logic synchronises it or reads it only once it is
# steady. The bound is 2 ns, so a STARTED that comes 3 ns before a CLK edge (the phase
# bench's early START) is caught by that edge.
set async_bound 2.0
# STARTED: the gating's START flip-flop, synchronised by started_meta and started_sync on CLK.
# STOPPED: the gating's STOP flip-flop, synchronised by stopped_meta and stopped_sync on gclk
# and read two cycles after HOLD, when STOP has long settled.
set async_inputs [get_ports {STARTED STOPPED}]
set_input_delay 0.0 -clock CLK $async_inputs
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# RST_N reaches only the reset synchroniser (released_meta and released on CLK), which clears
# at once and releases on a CLK edge, so the pin has no timing. The synchronised reset is
# timed like data, with recovery and removal at every register it clears.
set_input_delay 0.0 -clock CLK [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# START's catching flip-flops against CLK: repeat_caught and blocked_caught are synchronised
# on gclk and CLK and cleared by their own synchronisers, and start_seen is cleared by CLR.
# The crossings to and from CLK keep a bound of one CLK period and no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks start] -to [get_clocks CLK]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks CLK] -to [get_clocks start]
# (hold checks of the two crossings above)
set_false_path -hold -from [get_clocks start] -to [get_clocks CLK]
set_false_path -hold -from [get_clocks CLK] -to [get_clocks start]

# COMPARATOR AND DAC
# CMP is not synchronised: the comparator decides after CMP_CLK rises at the falling CLK
# edge, its output latch holds the decision through the reset, and the SAR register reads
# it at the next rising edge of gclk, half a period later. The comparator takes up to 5 ns
# of that half period, and never changes CMP within 0.5 ns of its clock.
set_input_delay -max 5.0 -clock cmp_clk [get_ports CMP]
set_input_delay -min 0.5 -clock cmp_clk [get_ports CMP]
# B switches the DAC at the rising edge of gclk; the DAC and the comparator's input need
# 5 ns of the high half of CLK to settle before CMP_CLK rises.
set_output_delay -max 5.0 -clock cmp_clk [get_ports {B[*]}]
set_output_delay -min 0.0 -clock cmp_clk [get_ports {B[*]}]

# OTHER OUTPUTS
# HOLD, INT_RST, CLR and SAMPLE switch the sample-and-hold, the integrator and the DAC,
# which the benches see within a quarter period (5 ns) of the CLK edge, tree included.
# CODE, DONE, NORET and OVERRUN go to output pads; the pads and the board take the other
# half period.
set_output_delay -max [expr {$clk_period - 5.0}] -clock CLK [get_ports {HOLD INT_RST CLR SAMPLE}]
set_output_delay -min 0.0 -clock CLK [get_ports {HOLD INT_RST CLR SAMPLE}]
set_output_delay -max [expr {$clk_period / 2}] -clock CLK $pad_outputs
set_output_delay -min 0.0 -clock CLK $pad_outputs
