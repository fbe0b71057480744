# brevflight

brevflight is the time-to-digital back end of a short-range pulsed LiDAR receiver that watches rooms for falls in elder care.
It turns the interval between the laser's START edge and the returning STOP edge into a 10-bit code at 28 codes/ns over 2 to 30 ns (about 0.3 to 4.5 m).
A gated 20 uA current charges an integrator for exactly the interval, a flip-around sample-and-hold keeps the result, and a 10-bit SAR ADC with a binary cmim DAC digitises it.
It is transistor-level IP on IHP SG13G2 with 1.2 V sg13_lv devices, for a supply of 1.14 to 1.26 V and 0 to 70 C.

```
 FE_OUT ---[schmitt]--+
                      +--[stop_mux]--- STOP ---+
 STOP_EXT -[schmitt]--+     EXT_SEL            |
                                               v
 START ----[schmitt]--[stop_mux]---------> [gating] --SUM--> [integrator] --> [sample_hold] --> [sar_dac] --> [comparator]
                         IREF -->[bias]       |                  ^ INT_RST        ^ HOLD          ^ SAMPLE, B[9:0]   | CMP
                                              | STARTED, STOPPED |                |               |                  v
                                              +------------------+----------------+---------------+-------------> [control logic]
                                                                                             CODE[9:0], DONE, NORET, OVERRUN
```

Bias, gating, the integrator, the sample-and-hold and the ramp bound are drawn as one cell, t2v_core (22,654 um2 by signoff's area figure, doc/t2v_core.png), with both OTA input pairs and the sink mirror in common-centroid rows and SUM and the hold amplifier's TOP shielded by VSS.
The bias and both amplifiers run from VDDA, which circuits/supply_filter.spice takes from VDD through 15 ohm with 68 pF to VSS, and the comparator compares the DAC's top plate with a reference plate of the array's size that samples VCM with it. Both keep a supply edge in the last ns of the DAC's sampling from moving the code (the note on supply ripple in the last ns of the DAC's sampling).
Every bench of the whole converter simulates the cell's extracted netlist (capacitance only), and signoff/t2v_core.toml signs the cell off on its own with DRC, LVS and a short bench of the core.

## Results

From `bash .ci/run` (build/signoff/brevflight/spec in a fresh clone at commit 583aef9, with an empty HOME, on two cores of this machine). That commit changed only documents after commit 8c3da54, and a run at 8c3da54 printed the same table.
The corner is where the row has the least margin.
The netlist column says which drawn cells the bench simulates extracted (t2v_core and the comparator), every other block from its schematic, or that it is the real-number model with parameters from block benches, the logic's RTL around the model, or the routed logic.

| row | limit | worst | corner | netlist | signoff's verdict |
| --- | --- | --- | --- | --- | --- |
| function_tt | at least 200, at most 500 code | 288 | tt_1p20V_27C | extracted core and comparator | met on the schematic |
| function | at least 200, at most 500 code | 261 | ss_1p14V_0C | extracted core and comparator | met on the schematic |
| monotonic | at least 1  | 1 | tt_1p20V_27C | extracted core and comparator | met on the schematic |
| fit_error_tt | at most 3 LSB | 0.675 | tt_1p20V_27C | extracted core and comparator | met on the schematic |
| fit_error | at most 6 LSB | 0.741 | ss_1p14V_0C | extracted core and comparator | met on the schematic |
| slope | at least 23.8, at most 32.2 codes/ns | 24.779 | ss_1p14V_0C | extracted core and comparator | met on the schematic |
| code_min | at least 16 code | 63 | ss_1p14V_0C | extracted core and comparator | met on the schematic |
| code_max | at most 1007 code | 931 | ff_1p26V_70C | extracted core and comparator | met on the schematic |
| code_min_mismatch | at least 16 code | 46.2804 | ss_1p14V_0C, 3sigma of 10 samples | extracted core and comparator | met on the schematic |
| code_max_mismatch | at most 1007 code | 951.681 | ff_1p26V_70C, 3sigma of 10 samples | extracted core and comparator | met on the schematic |
| ripple_shift | at most 4 LSB | 3 | tt_1p20V_27C | extracted core and comparator | met on the schematic |
| droop | at most 0.7 mV | 0.3038 | ff_1p26V_70C | extracted core and comparator | met on the schematic |
| ext_stop | at most 6 LSB | 1 | tt_1p20V_27C | extracted core and comparator | met on the schematic |
| power | at most 1 mW | 0.523291 | tt_1p20V_27C | extracted core and comparator | met on the schematic |
| stability_integrator | at least 60 deg | 98.3045 | ff_1p26V_70C | schematic | met on the schematic |
| stability_hold | at least 60 deg | 74.4375 | ff_1p26V_70C | schematic | met on the schematic |
| model_agreement | at most 2 LSB | 0 | tt_1p20V_27C | model, block benches on the extracted core and comparator | met on the schematic |
| model_inl | at most 1.5 (stretch) LSB | 0.528 | ss_1p14V_0C | model, block benches on the extracted core and comparator | met on the schematic (stretch) |
| time_noise | at most 40 (stretch) ps | 33.2899 | ff_1p26V_70C | schematic core, extracted comparator | met on the schematic (stretch) |
| logic_bench | at most 0 count | 0 | tt_1p20V_27C | RTL and model | met |
| flow_setup_slack | at least 0 ns | 1.6492 | tt_1p20V_27C | routed logic | met on the schematic |
| flow_hold_slack | at least 0 ns | 0.1106 | tt_1p20V_27C | routed logic | met on the schematic |
| flow_violations | at most 0 count | 0 | tt_1p20V_27C | routed logic | met on the schematic |
| ripple_pin_step | at least 19 mV | 27.763 | ff_1p26V_70C | extracted core and comparator | met on the schematic |
| ripple_placement | at most 0.5 ns | 0.067 | ss_1p14V_0C | extracted core and comparator | met on the schematic |
| history | at most 1 LSB | 0 | tt_1p20V_27C | extracted core and comparator | met on the schematic |
| phase_shift | at most 1 LSB | 1 | ff_1p26V_70C | extracted core and comparator | met on the schematic |
| late_start_earliest | at least 1 count | 1 | tt_1p20V_27C | extracted core and comparator | met on the schematic |
| late_start_latest | at least 1 count | 1 | tt_1p20V_27C | extracted core and comparator | met on the schematic |
| overrange_top_plate | at least -0.1 V | -0.019192 | ss_1p14V_0C | extracted core and comparator | met on the schematic |
| overrange_held | at least 0.1 V | 0.142367 | ss_1p14V_0C | extracted core and comparator | met on the schematic |
| late_stop_top_plate | at least -0.1 V | -0.0191327 | ss_1p14V_0C | extracted core and comparator | met on the schematic |
| late_stop_held | at least 0.1 V | 0.142119 | ss_1p14V_0C | extracted core and comparator | met on the schematic |
| hold_settle | at most 0.5 LSB | 0.1616 | tt_1p20V_27C | extracted core and comparator | met on the schematic |
| reset_level | at most 1 LSB | 0.0096 | ff_1p26V_70C | extracted core and comparator | met on the schematic |
| sum_headroom | at least 0.28 V | 0.292662 | ff_1p26V_70C | extracted core and comparator | met on the schematic |
| stability_track | at least 60 deg | 66.2498 | ff_1p26V_70C | schematic | met on the schematic |
| ota_gain | at least 60 dB | 60.4603 | ff_1p26V_70C | schematic | met on the schematic |
| ota_saturation | at least 50 mV | 58.4579 | ss_1p14V_0C | schematic | met on the schematic |
| model_dnl | at most 0.5 LSB | 0.224 | tt_1p20V_27C | model, block benches on the extracted core and comparator | met on the schematic |
| model_agreement_tt | at most 1 LSB | 0 | tt_1p20V_27C | model, block benches on the extracted core and comparator | met on the schematic |
| model_missing_codes | at most 0 code | 0 | ff_1p26V_70C | model, block benches on the extracted core and comparator | met on the schematic |
| time_noise_tt | at most 25 ps | 26.9152 | tt_1p20V_27C | schematic core, extracted comparator | missed on the schematic |
| dac_dnl_mismatch | at most 1 LSB | 0.377515 | tt_1p20V_27C, 3sigma of 10 samples | extracted comparator | met on the schematic |
| flow_recovery_slack | at least 0 ns | 17.5248 | tt_1p20V_27C | routed logic | met on the schematic |
| flow_removal_slack | at least 0 ns | 0.2788 | tt_1p20V_27C | routed logic | met on the schematic |

The same CI run signed off the drawn core alone (`signoff run signoff/t2v_core.toml`, SIGNOFF PASS): zero DRC errors, an LVS match, held_rate from 12.01 to 16.00 mV/ns at the three corners (11.9 to 16.1), and the planted fault ota_pair_gate_swapped caught.
It signed off the drawn comparator alone too (`signoff run signoff/comparator.toml`, SIGNOFF PASS): zero DRC errors, an LVS match and decision_delay from 1.63 to 3.33 ns (0.5 to 5).
The planted faults of the whole converter were caught: comparator_inputs_swapped by function_tt, dac_bit1_unit_short (bit 1 of the DAC one unit short) by model_missing_codes, and noret_late_sample (NORET read from the first stage of its synchroniser) by logic_bench.
The whole converter's run ends in SIGNOFF OPEN, because the project row time_noise_tt (at most 25 ps at tt) reads 26.92 ps and stands in signoff/pending after three recorded attempts. Every other row is met at every corner.
One listed miss of the logic testbench remains, which fails no check (the design review's open findings).
signoff prints "met on the schematic" for every row but logic_bench, because the blocks around the drawn cells are schematics; the netlist column gives what each bench simulated.

The ripple bench places edges of both polarities 10 ns after START, 2 ns before HOLD, 2, 1.0, 0.75 and 0.5 ns before the DAC stops sampling, at the MSB decision and at a middle decision.
ripple_shift is the largest move of the 20 ns code over these placements, 3 LSB at each corner: at tt_1p20V_27C from the falling edges 0.75 and 1.0 ns before the end of the sampling, at ff_1p26V_70C from the falling edges 2, 1.0 and 0.75 ns before it, and at ss_1p14V_0C from the rising edge 10 ns after START.

The slope and the core's held rate pull against each other (DR-26 in the design review).
In this run the code slope keeps 4.1% inside its lower limit at ss_1p14V_0C (24.78 codes/ns against 23.8).
The core's held rate keeps 0.7% inside its upper limit at ff_1p26V_70C (16.00 mV/ns against 16.1) and 0.9% inside its lower limit at ss_1p14V_0C (12.01 against 11.9).

A code does not depend on where START falls against CLK.
The phase bench converts 30 ns with START 3 ns before a rising CLK edge, so that HOLD comes 83 ns after START, and with START 0.5 ns after one, so that HOLD comes 100 ns after START.
In this run the two codes differ by 0 LSB at tt_1p20V_27C and ss_1p14V_0C and by 1 LSB at ff_1p26V_70C (row phase_shift), and the held voltages by at most 0.65 LSB.
chain fires its 30 ns shot at the same early phase and its other shots 10 ns before an edge.

A shot without STOP, or with a STOP beyond full scale, is ended by the ramp bound, so HELD stays at least 0.14 V below VDD and the DAC's top plate no lower than -0.02 V while it converts (rows overrange_held, overrange_top_plate, late_stop_held and late_stop_top_plate). It reads 1023, and NORET rises only when no STOP came.

CI's time: `bash .ci/run` took 6753 s (112.6 minutes) of wall time and 223.6 core-minutes (13347 s user and 71 s system time, `/usr/bin/time`) on a fresh clone with an empty HOME, on two cores of this 8-core machine (`taskset -c 0,1`, so `JOBS` in the Makefile was 2).
The sign-off run's spec check took 6295 s and its planted faults 290 s, and the comparator's and t2v_core's own runs 494 s and 120 s. `make all` (the flow with two threads, its netlist and both layouts) took about 3 minutes when run alone on this machine.
The runs that cost most, summed from the run folders' time stamps (one thread a run, and up to four runs shared the two cores, so the sum reads a little long):

| bench | runs | minutes |
| --- | --- | --- |
| ripple | 3 | 64.5 |
| chain | 3 | 22.1 |
| power | 1 | 19.8 |
| model | 3 | 19.8 |
| ends_short | 10 | 15.3 |
| history | 3 | 15.2 |
| shot10 | 3 | 14.7 |
| ends_long | 10 | 14.0 |
| comp_block (signoff/comparator.toml) | 3 | 13.5 |
| phase | 3 | 12.1 |
| all others, the four planted faults among them | 35 | 24.6 |
| sum | 77 | 235.6 |

A 2-core machine finished inside 120 minutes with 7.4 minutes to spare (13 minutes in the same measurement at commit 8c3da54, 6417 s and 212.2 core-minutes), and the run is over the 150 core-minutes that the design review aims at (DR-15). The ripple bench's seventeen shots and the extracted comparator in every whole-chip bench cost most of it.
The power bench is over the 15 core-minutes that the plan allows it (the note on the clock tree's delay buffers).
The whole-chip benches run with ngspice's truncation factor at 5 instead of the 1 that ngspice sets for decks with XSPICE devices (the note on the time step of the whole-chip benches), which took about a third off each of them.

## Real-number model

model/brevflight_model.sv models the analog path as its equations.
The held voltage is the pedestal plus the slope times the ramp's time plus the curvature times its square, plus the droop rate times the time from HOLD to the end of the DAC's sampling.
The SAR compares it, MSB first, against the DAC's bit weights, with the top plate at the reference plate + sampling offset + attenuation x (DAC level - held voltage) and a comparator threshold that is a line in the DAC level (the note on the comparator threshold on the DAC's top plate).
The model takes START, FE_OUT, STOP_EXT, EXT_SEL, CLK and the logic's outputs at its ports, so the RTL drives it exactly as it drives the transistors, and it flags a comparator decision that the logic reads before it is made.

The sign-off bench model (benches/model.py) takes the parameters from block benches at the corner that it runs at, through the corner's models and the extracted t2v_core:

| parameter | block bench |
| --- | --- |
| slope, curvature, pedestal | benches/model_core.sp: START and FE_OUT through schmitt and stop_mux, t2v_core with sar_dac on HELD, the logic's HOLD, SAMPLE, INT_RST and CLR order, 2 and 16 ns at the chain's usual HOLD delay and 30 ns at its earliest, HELD where SAMPLE has fallen by a tenth, a parabola through the three |
| droop | the same run, 1 us of hold after the 30 ns shot, read as the droop bench reads it |
| sampling offset | the same run, the top plate less the reference plate 19 ns after SAMPLE falls with every bit at 0, less attenuation x (VREFN - HELD), mean of the 2 and 16 ns shots |
| comparator threshold | benches/comp_dac.sp: sar_dac at codes 128 and 896 with the comparator clocked between its reference and top plates, both references stepped together through the decisions, a line in the DAC level through the two thresholds |
| bit weights, attenuation | benches/dac_block.sp, each bit switched in turn |

It then runs the RTL around the model in Icarus (benches/tb_model_codes.sv) on the chain's five shots and on a sweep of 6273 intervals from 2 to 30 ns, eight a code, and prints model.inl_lsb, model.dnl_lsb and model.missing_codes from the code transitions against their best-fit line.
At tt_1p20V_27C it also runs the transistor chain and prints model.agreement_lsb, the largest difference of the five codes.
The 16 ns shot is none of the five, so the curvature is never fitted on the intervals that the agreement compares.
model_inl shows the bow of the held voltage through that curvature, where a straight line through the 2 and 30 ns shots had left it only the DAC's weights.
Figures from this bench are the model's, from block parameters of the extracted core and schematic blocks.

## Logic testbenches

Two Icarus testbenches check the control logic, and tests/logic/run_logic.py compiles and runs both for `make logic` and for the sign-off bench logic.
It prints the sum of their failures as `failures = N`, and exits with an error when a testbench does not compile, does not finish or leaves no count to read.
tb_brevflight_ctrl drives the logic through a behavioural stand-in for the gating and the comparator.
tb_brevflight_system joins the logic to the real-number model of the analog path, with the typical parameter set in tests/cases/ and CLK and RST_N as in the transistor benches.
Its 219 shots cover intervals from 0.5 to 70 ns, START at 21 phases against CLK and 1, 4 and 25 ns wide, STOP on either input with a pulse on the other, STOP before START and around HOLD, no STOP, a second START while busy, RST_N falling in a conversion, RST_N released at 21 phases of one CLK period (one exactly on the rising edge, one with CLR's register leaving reset an edge late), each release followed by a shot, and STARTs from 19 ns before to 19.9 ns after CLR falls, with the gating letting go 0.5 ns after CLR at the pin.
Every CODE must equal the model's own code for that shot, HOLD, SAMPLE and DONE must come on their CLK edges after the first edge that sees STARTED, and NORET and OVERRUN must follow the sequence.
Every output must be known from the first assertion of RST_N on.
Outside reset every START starts a conversion or raises OVERRUN.
One listed miss remains, printed and not counted among the failures: a START that the gating ignores just after CLR falls counts as a shot's first START for two or three cycles, so a START in that time raises OVERRUN for the conversion that it starts (the note on OVERRUN at the end of a conversion).

## The flow of the control logic

`make flow` takes rtl/brevflight_ctrl.sv through the stock ORFS flow (`$FLOW_HOME`, platform ihp-sg13g2, sg13g2_stdcell) into build/flow, with two threads.
flow/run.sh runs ORFS up to `finish` with flow/config.mk and flow/brevflight_ctrl.sdc: 50 MHz, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty as its two corners, a 5% derate early and late, 30% core utilisation and a placement density of 0.6.
Timing is repaired after the clock tree with the SDC read again on the built tree (flow/post_cts.tcl), with 0.1 ns of hold margin.
It then runs the kit's KLayout DRC deck (main and extra rules) on 6_final.gds into build/flow/drc.
The density rules are left out: they hold for a whole chip after its fill, and the block has no metal fill.
`make gates` writes the final netlist with its supply pins (flow/gates_verilog.tcl), and Yosys's write_spice turns it into build/flow/brevflight_ctrl_gates.spice (flow/gates_spice.tcl).
Each kit cell is read as a blackbox with the ports of its subcircuit in the kit's SPICE, so the instances follow the kit's port order, and flow/brevflight_ctrl_gates.v gives the subcircuit the power bench's port order.
The netlist holds the clock tree, the port buffers and every other cell that the flow added; filler cells, which hold no device, are left out.
The clock tree has no delay buffers to balance the free CLK against gclk, which cost the power bench 10 core-minutes (the note on the clock tree's delay buffers).
The power bench simulates it as brevflight_ctrl_gates.

The flow bench (`signoff sim signoff/brevflight.toml flow`) runs `python3 flow/figures.py`, which prints five figures:

- `setup_slack_ns`: the worst setup slack of 6_final.odb with the flow's extracted parasitics (6_final.spef), over two openroad sessions, one with the slow and one with the fast Liberty (flow/figures.tcl). It counts setup, recovery, clock-gate, latch, output and bounded input paths. The decide_open latch takes its input while it is transparent, so it always borrows, and the timer gives it a slack of exactly 0; it counts with the time that it may still borrow (its margin against its closing edge), and a latch that borrows more than it may counts with its negative slack.
- `hold_slack_ns`: the worst hold slack over the same two sessions (hold, removal, clock-gate, latch and output hold).
- `recovery_slack_ns` and `removal_slack_ns`: the worst recovery and removal slack over both sessions at every asynchronous pin of a register on CLK or gclk, which the synchronised reset drives. The reset synchroniser's own pins, which RST_N drives, and pins that synthesis tied are left out, and a pin without both checks stops the bench.
- `violations`: the detailed router's violations (5_route_drc.rpt) plus the markers of the kit's DRC deck on 6_final.gds, density rules aside.

It exits non-zero, with no figure, if a database, report or parasitics file is missing, the DRC report is older than the GDS, a number can't be read or an openroad session fails.
It also holds the netlist that signoff hands it for brevflight_ctrl_gates to the layout, cell kind by cell kind, so the power figure is that of the layout that was timed.
tests/test_flow_figures.py tests the report readers on hand-written reports in tests/cases/ and the timing script on a small netlist.

The SDC names every input without a clock with its reason.
STARTED and STOPPED are synchronised by two flip-flops each, so each keeps a 2 ns bound from its pin and no hold check.
RST_N reaches only the two-flop reset synchroniser on CLK and has no timing. The synchronised reset is timed like data, with recovery and removal checks at every register and latch.
START clocks the flip-flops that catch a START which the gating ignores; their crossings to and from CLK keep a bound of one period.
CMP is not synchronised: it is timed against CMP_CLK, which leaves the block as a forwarded clock (a generated clock on its port), with the comparator's 5 ns to decide, and so are the DAC bits B, which must reach the DAC 5 ns before CMP_CLK rises.
gclk, the latch-based gate of CLK, takes no generated clock, so the gate's own setup and hold checks stay (the note on the clock gate's check in the flow).

## Running it

The kit (IHP SG13G2 under `PDK_ROOT`), ngspice 45, Icarus Verilog, Yosys, OpenROAD with the ORFS flow under `FLOW_HOME`, KLayout and `signoff` must be on the machine.
`signoff` is the project's sign-off command and is not part of this repository.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

```
python3 -m pip install numpy pytest matplotlib gdstk
make layout     # draws t2v_core into build/layout/t2v_core.gds and its picture into doc/t2v_core.png
make flow       # the ORFS flow of the control logic and its DRC, into build/flow
make gates      # the flow's final netlist in SPICE, for the power bench
make shot       # one 10 ns shot through the whole converter at tt_1p20V_27C, prints its code and plots it
make plots      # make shot at tt_1p20V_27C, then copies its two pictures into doc/
make check      # pytest, the logic testbenches and signoff run on every configuration in signoff/
make sweep      # every whole nanosecond from 2 to 30 ns at the three corners, outside CI
make crossings  # the short block benches at five crossing corners, outside CI
```

`make shot` also writes build/shot/shot.png (the ramp, HELD and the code against time) and build/shot/timing.png (one conversion's logic and analog traces), both from the waveforms that shot10 leaves in its run folder.

`bash .ci/run` installs what it needs and runs `make check`, as CI does.

## Layout of the repository

| folder | contents |
| --- | --- |
| circuits/ | one block a file, hand-written SPICE subcircuits, and the co-simulation view of the logic |
| rtl/ | the control logic in SystemVerilog |
| model/ | the real-number model of the analog path |
| synth/ | Yosys script of the logic's own synthesis (`make synth`), for a quick look at its cells |
| flow/ | the ORFS flow of the logic: run script, configuration, SDC, the flow bench's figures and the power bench's netlist |
| benches/ | plain ngspice decks, one for each bench of signoff/brevflight.toml |
| sizing/ | gm/ID and delay tables from ngspice sweeps (`make sizing`) |
| layout/ | the script that draws t2v_core from the kit's PCells, one at a time |
| measure/ | line fit, monotonicity, worst-case pick, INL and DNL from a sweep, and the logic log reader |
| signoff/ | the configurations (the whole converter, and t2v_core as a drawn cell), the locked limits and the pending list |
| tests/ | pytest tests, the logic testbench, test cases and planted faults |
| scripts/ | the ripple wave writer, the sweep, the results table below and the shot plots |
| doc/ | design review, datasheet, linearity and crossing records, design notes |
