Design review
=============

The plan was reviewed before any circuit existed, by reading the requirements and the plan alone, and the plan was fixed before design work began.
A second set of cases came from a later reading of the plan, with nothing simulated.
Each finding below has a failing case, its severity, the fix and the test or run that covers it.
A finding whose run does not exist yet says so.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - A PMOS-input follower at ss, 1.14 V and 0 C follows only to about 0.47 V, while the held voltage spans 0.35 to 0.85 V.
     - serious
     - The sample-and-hold is the integrator's OTA in flip-around form, so its inputs stay at VCM.
     - chain prints held_20ns_v and held_30ns_v at every corner. The mismatch bench ends runs at ss and ff.
   * - DR-2
     - At ff the cap corner gives 31.1 codes/ns, and with a 40-code pedestal the 30 ns code reaches 1014 to 1022.
     - serious
     - Pedestal of 14 codes (VREFN 0.343 V, VREFP 0.855 V), slope aimed at 27.5 codes/ns at tt.
     - rows code_min and code_max (chain), code_min_mismatch and code_max_mismatch (ends, ten fixed seeds).
   * - DR-3
     - 1 Mohm across IREF takes 5% of the current and puts the ss slope at 23.7 codes/ns.
     - serious
     - The benches put 10 Mohm and 1 pF across IREF, and C_int is trimmed from a whole-chain run at tt.
     - benches/fixture.spice, row slope at every corner.
   * - DR-4
     - A 4 ns START is missed by a two-flop synchroniser at 50 MHz, the gating stays set and a stale ramp is converted.
     - serious
     - The logic synchronises STARTED, never the pin. RST_N holds CLR and INT_RST high.
     - shot10 (4 ns START pulses, the first 50 ns after RST_N), and the Icarus bench's reset test.
   * - DR-5
     - After a long pause the integrator has ramped on leakage, and the first shot reads 1023 with NORET low.
     - serious
     - The integrator stays in reset while idle and STARTED opens it.
     - shot10 prints the integrator output at each START (ramp_start_spread_lsb).
   * - DR-6
     - Shots 1.05 us apart put ripple edges at two offsets only.
     - serious
     - Ripple edges of each polarity are placed at five points of the sequence, each in a short transient of its own, with START on a CLK edge.
     - row ripple_shift, worst of ten placed shots against a clean one (3 LSB at worst, ss_1p14V_0C, in the clean-clone CI run at commit 013861e, extracted core), and row ripple_placement.
   * - DR-7
     - Ten mismatch samples reach only about 1.5 sigma.
     - serious
     - The mismatch rows judge the mean less or plus three sigma.
     - rows code_min_mismatch, code_max_mismatch.
   * - DR-8
     - The DAC loads the hold OTA with 2.2 pF, and an OTA compensated for 1.2 pF falls to 45 degrees.
     - minor
     - The OTA is compensated for the DAC load, and the held step must settle in the two sampling cycles.
     - rows stability_hold and stability_integrator, hold_settle_lsb printed by shot10.
   * - DR-9
     - SUM dips 30 to 45 mV during the ramp and the sink loses that headroom.
     - minor
     - The dip is budgeted and the sink stays saturated through it.
     - chain prints sum_min_v, row fit_error at ss.
   * - DR-10
     - The sink's noise was missing from the noise budget.
     - minor
     - An RC filter on the sink gate, and the noise bench includes the sink and its bias.
     - stretch row time_noise.
   * - DR-11
     - The power bench with the synthesised logic is the longest run, and the whole run is up to 175 core-minutes.
     - minor
     - The logic's clock is gated outside a conversion. The ripple phases run as shots of one transient (see the changes below).
     - the README's record of the CI run at commit 583aef9 (6753 s for ``bash .ci/run`` on two cores) and the power bench's run time there (19.8 core-minutes at tt, beside other runs).
   * - SR-1
     - The supply impedance was not defined. With 10 ohm and 1 nF of decoupling VDD moves only 3.6 mV of a 20 mV ripple edge before the sample, and a circuit that should fail the ripple row passes.
     - serious
     - Every bench feeds VDD through 1 ohm and 1 nH with no decoupling.
     - row ripple_pin_step of the project's configuration (the VDD pin must move at least 19 mV within 1 ns of every placed edge).

Findings after the first whole circuit
--------------------------------------

The plan for the corners, the drawn core, the model and the logic flow was read again against the requirements and the figures of the first whole circuit.
The findings below come from that reading and from the netlists and waveforms of its runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-12
     - A model whose pedestal comes from t2v_core driven directly behaves like the STOP_EXT path (2 LSB from the FE_OUT path at tt) and reads a held voltage that is still settling, so model and chain can differ by 3 LSB.
     - serious
     - The model's core bench passes START and STOP through schmitt and stop_mux, loads HELD with sar_dac, runs the real HOLD, INT_RST and CLR order and reads HELD when SAMPLE falls.
     - the model bench (benches/model.py), whose core deck benches/model_core.sp does exactly this at the HOLD delays of the chain's 2 ns and 30 ns shots, with the whole-chip fixture's IREF start-up. Row model_agreement: 2 LSB at tt_1p20V_27C (`signoff sim signoff/brevflight.toml model`, extracted core), 3 LSB before the IREF start-up was added (the note "Bias start-up in the model's core bench").
   * - DR-13
     - Droop was measured on the schematic sample_hold alone, with no integrator reset during hold. INT_RST drops the integrator output by about 0.46 V one cycle after HOLD, and every fF of coupling onto the hold amplifier's TOP moves HELD by about 0.46 mV.
     - serious
     - The droop bench runs a 30 ns and a 2 ns shot through t2v_core with the real HOLD and INT_RST order and sar_dac on HELD, and measures 1 us from 40 ns after INT_RST rises, one cycle after the DAC stops sampling. TOP and SUM are shielded by VSS in the layout.
     - row droop, on the extracted t2v_core, whose layout keeps TOP and SUM between VSS shields.
   * - DR-14
     - A supply step while the DAC samples moves the 20 ns code by up to 5 LSB at ff, because the sampling switches' drivers and the PMOS switches' wells sit on VDD and PBIAS had no bypass to VDD.
     - serious
     - PBIAS is bypassed to VDD and NBIAS to VSS in the bias block (1 pF each). The last sampling drivers and the PMOS switches' wells of the DAC are fed from VDD through a 20 kohm and 2 pF low-pass.
     - row ripple_shift at every corner, benches/ripple_path.sp (the note "Supply path into the sampled voltage").
   * - DR-15
     - The first CI run used 166 core-minutes, 66 of them in the two-shot mismatch bench, and the drawn core, the model and the flow would take a 2-core machine past 120 minutes.
     - serious
     - The mismatch rows read one-shot benches (ends_short at ss, ends_long at ff), each deck ends 20 ns after its last DONE, and the sign-off run runs at most four simulations at once. The sign-off run should stay under 150 core-minutes.
     - the CI log and the README's record: the clean-clone CI run at commit 583aef9 on two cores took 112.6 minutes of wall time, inside 120, and 223.6 core-minutes, over the 150 aimed at here. The ripple bench's seventeen shots (64.5 core-minutes at three corners) and the extracted comparator in every whole-chip bench cost most of it. The whole-chip benches set ngspice's truncation factor to 5 (the note "Time step of the whole-chip benches").
   * - DR-16
     - A power bench that reads the flow's netlist finds no file in a fresh clone, because benches share no results.
     - serious
     - The flow runs once in the build and the power bench lists its final netlist as a cell.
     - ``make flow`` and ``make gates`` in the build (the README's section on the flow), the flow bench and the power bench in the clean-clone CI run at commit 013861e: flow_setup_slack 0.827 ns, flow_hold_slack 0.111 ns, flow_violations 0, power 0.500 mW with the flow's final netlist.
   * - DR-17
     - Each DAC weight was one cap_cmim with m=2^k, so the mismatch run gave bit 9 the sigma of a single unit (4.5 LSB instead of 0.2).
     - serious
     - Every unit is its own cap_cmim instance through a binary tree of small subcircuits.
     - row dac_dnl_mismatch (dac_block's largest step error at the major carries, mean plus 3 sigma over ten seeds).
   * - DR-18
     - The droop bench skipped a level whose held voltage could not be read and printed 0.
     - serious
     - A level that cannot be measured leaves droop_mv unprinted, so the row fails.
     - benches/droop.sp, row droop.
   * - DR-19
     - The OTA's open-loop gain was about 55 dB against 60 in the budget, its tail left saturation at ss, and HELD moved 1.3 to 1.8 LSB after the DAC stopped sampling at ss and ff.
     - minor
     - Every PMOS on PBIAS runs at 1 uA/um from a 20 uA PBIAS branch, and a long boost device on the first-stage mirror cancels 52 to 80% of the conductance at its output, well short of latching (the note "Gain boost of the OTA"). A folded-mirror OTA with a PMOS second stage and a cascoded first stage with a level shift were tried and not kept (the note "Gain, saturation and settling of the OTA", the note "Cascoded first stage with a level shift"). Most of the hold_settle figure was the logic's edge current dipping VDD at the first reading, which the top-level decoupling removes (the note "Supply kick on the held voltage at the end of the DAC's sampling").
     - rows ota_gain and ota_saturation (benches/ota_op.sp), and row hold_settle (shot10) at every corner once the integrator's reset waits for the end of the DAC's sampling (DR-25, the note "Integrator reset inside the DAC's sampling").
   * - DR-20
     - Probes of inner nets (xdut.sum, xdut.ramp) would vanish under the flat extracted core.
     - minor
     - sum, ramp and nbias are nets of the t2v_core level, labelled in the layout's top cell, and the figures read from them are rows that fail when their measure fails.
     - rows sum_headroom (chain.sum_min_v) and reset_level (shot10.ramp_start_spread_lsb).
   * - DR-21
     - Between conversions the DAC's top plate floated at a level set by the last code, so each sampling started by pushing about 0.9 pC into HELD.
     - serious
     - SAMPLE stays high between conversions and in reset, so the DAC tracks HELD with its top plate at VCM and every sampling starts from the same state.
     - row history (the same 20 ns interval after a 2 ns and after a 30 ns shot, within 1 LSB at every corner), and the logic testbench.

Findings after the drawn core
-----------------------------

A third reading took the netlists and waveforms of the drawn core and ran shots that no bench runs, among them START at other phases of CLK.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-22
     - In track mode the hold amplifier is a follower through S2 (0.5 um, 2.5 to 3.75 kohm) onto about 1 pF at TOP, a pole near the loop's crossing. The loop showed 37 to 43 degrees of phase margin at the fast corners, and TOP rang by 26 mV after a 30 ns ramp.
     - serious
     - S2 is 4 um wide with a half-width charge dummy on TOP, so its pole lies above 300 MHz and its larger charge does not reach the held step. S2 alone left the track loop at 54.5 degrees at ff_1p26V_70C, so the Miller zero resistor of the OTA went from 2.1 to 4.2 kohm (the notes "Wider S2 and the core's held rate" and "Track loop phase margin").
     - row stability_track (benches/stab_track.sp, the loop in track with the integrator driving it and the DAC sampling HELD) at every corner, 66.3 degrees at worst (ff_1p26V_70C) in the CI run at commit 2dbf67c, and held_rate of the drawn core, 12.00 to 15.99 mV/ns in the same run.
   * - DR-23
     - HOLD comes 80.6 to 100.6 ns after START, depending on START's phase against CLK, and the 30 ns code moved by up to 14 LSB over four phases at ss_1p14V_0C, because TOP had not recovered from the ramp at the earliest HOLD.
     - serious
     - The faster track loop of DR-22 settles by the earliest HOLD, so no CLK cycle was added before HOLD.
     - row phase_shift (benches/phase.sp, 30 ns with START 3 ns before a rising CLK edge and 0.5 ns after one) at every corner, 0 to 1 LSB in the CI run at commit 2dbf67c. chain fires its 30 ns shot at the earliest phase, so the fit rows see both (the note "Early START against the CLK edge").
   * - DR-24
     - With no STOP, or a STOP later than about 40 ns, HELD ends near VDD and the SAR's first trial pulls the DAC's top plate to -0.175 V at ss_1p14V_0C and -0.265 V at ff_1p26V_70C, which overstresses the comparator's input devices and forward-biases the top switch's drain junction.
     - serious
     - A continuous-time comparator on the ramp against VREFP (circuits/ramp_bound.spice) closes the gating window through a NOR3 without setting STOPPED, so NORET keeps its meaning. Its static trip lies near 0.82 V, and its delay and the integrator's lag put HELD near 1.0 V, above full scale, so CODE reads 1023 (the notes "Ramp bound trip level", "Ramp bound output side" and "Ramp bound output wiring").
     - rows overrange_top_plate and overrange_held (shot10, no STOP) and late_stop_top_plate and late_stop_held (phase, STOP 60 ns after START) at every corner. In the CI run at commit 2dbf67c the top plate stayed above -0.015 V and HELD at least 0.14 V below VDD, both at ss_1p14V_0C. The bound's wiring moved the 30 ns code up by 3 to 5 LSB on the extracted core (the note "Code shift with the ramp bound strip").
   * - DR-25
     - INT_RST rose 20 ns before SAMPLE fell, so the integrator's reset slewed the ramp and moved PBIAS while the DAC still sampled, and hold_settle read 0.545 LSB at ss_1p14V_0C.
     - minor
     - INT_RST and CLR rise one cycle after SAMPLE falls.
     - row hold_settle at every corner (the note "Integrator reset inside the DAC's sampling"). The later reset costs reset_level at the low-supply hot crossing corners, which is listed under the open findings.
   * - DR-26
     - The code slope keeps 3.5% inside its lower limit at ss_1p14V_0C, while the core's held_rate keeps 0.8% inside its upper limit at ff_1p26V_70C, so neither can move for the other.
     - minor
     - No change for its own sake. The wider S2, its dummy, Rzero and the bound each moved both rows and were checked against both.
     - rows slope and held_rate (signoff/t2v_core.toml). The margins of the final CI run are given in the README.
   * - DR-27
     - ota_op read 57.4 dB at ff_1p14V_70C and 57.7 dB at ss_1p14V_70C against 60, because the output PMOS keeps about 0.24 V at a 0.9 V output.
     - minor
     - More Vsd margin on the output PMOS, checked against the ripple path, and both crossings kept as rows.
     - not covered yet. ``make crossings`` on the current circuits reads 57.7 dB at ss_1p14V_70C and 57.4 dB at ff_1p14V_70C ("Crossing corners"). No sizing of the output stage alone fits: a 288 um / 2 um source reads 61.0 and 60.8 dB there but slows PBIAS at power-up and fails held_rate at ss_1p14V_0C on the drawn core (the notes "Output source at the top of the ramp at low supply" and "PBIAS start-up with a long output source").

The same reading found these sound: the gain boost does not latch (cancellation 0.80 at ff_1p26V_0C, 0.88 with 3 sigma offsets on Mboost and both mirror halves), no node floats in reset, idle or between conversions, the SAMPLE and B switch orders and the S1, S2 and S3 orders are free of races, and the integrator holds its output within 0.2 mV between STOP and HOLD.
These were read from netlists and waveforms and have no bench of their own.

Findings after the specification was built
------------------------------------------

A fourth reading took the converter as signed off at commit ca672b0: the control logic and its constraints, the real-number model and its benches, the ramp bound, the sample-and-hold and the noise breakdown.
Shots that no bench ran were simulated at the three corners and at a crossing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-28
     - RST_N from a power-on reset is released at any phase of CLK. Released just before a rising edge while the clock gate is open, the registers that have left reset go from FINISH to IDLE while a CLR register still inside its recovery time stays at 1. IDLE never wrote CLR, so CLR held the gating clear, STARTED never rose and the gated clock never ran again. Split the other way, one shot read the pedestal with no flag. The SDC held RST_N to a 2 ns spread with no recovery check.
     - serious
     - A two-flop reset synchroniser on the free CLK (asynchronous assert, synchronous release) resets every register and the comparator clock's latch, and closes the clock gate through its input. CLR and INT_RST come from one register, reset leaves the sequencer in IDLE with CLR high, the gated clock runs while CLR is high and IDLE clears CLR on every edge (the notes "Release of RST_N against the gated clock" and "Reset of the clock-gate latch in the flow"). The flow times the synchronised reset with recovery and removal checks at both corners.
     - the system testbench, which releases RST_N at 21 phases of one CLK period, one exactly on the rising edge and one with CLR's register forced to leave reset an edge late, each followed by a checked shot (row logic_bench), and rows flow_recovery_slack and flow_removal_slack: logic_bench 0, flow_recovery_slack 17.52 ns and flow_removal_slack 0.279 ns in the CI run at commit 8c3da54.
   * - DR-29
     - From the CLK edge before DONE until CLR falls a START was lost without OVERRUN, because the gating ignores it while CLR is high and its catching flip-flop was cleared at FINISH before its synchroniser had seen it. A host that fires on DONE lands there every time.
     - serious
     - Two flip-flops on the START pin, each cleared only by its own synchroniser: one for a second START of the running shot on the gated clock, one for a START while CLR is high or in the half cycle after it falls on the free CLK. OVERRUN clears as the next conversion leaves IDLE (the note "OVERRUN at the end of a conversion").
     - the two former listed misses pass in the system testbench, with STARTs from 19 ns before to 19.9 ns after CLR falls. Rows late_start_earliest (history, a START 1 ns after DONE) and late_start_latest (phase, 19 ns after DONE, just before CLR falls) at every corner: 1 at every corner in the same run. One listed miss remains: a START within three cycles of one that the gating ignored just after CLR fell raises OVERRUN for the conversion it starts.
   * - DR-30
     - Slope and pedestal came from the 2 and 30 ns core shots, a line through two points, while the transistors' transfer bows about 0.5 LSB below it in mid-range at tt. The model read mid-range codes high and model_agreement sat at its 2 LSB limit.
     - serious
     - A third core shot at 16 ns, none of the five intervals that the agreement compares, and a curvature term in the held voltage (the note "Curvature of the model's held voltage").
     - rows model_agreement and model_agreement_tt (at most 1 LSB at tt): 0 LSB in the same run, the model and the chain both reading 70, 152, 288, 562 and 837 at tt. model_inl now shows the bow: 0.45 to 0.53 LSB.
   * - DR-31
     - dac_block drives the DAC from an ideal source through 50 ohm, and the chain shows 1.6 to 1.9 LSB of offset where the block benches gave 0.77 LSB. The top switch's charge might split differently on the hold amplifier's output.
     - minor
     - The model takes its sampling offset from the core bench, with sar_dac on the real HELD. It matched dac_block's within 0.035 mV, so the source impedance was not the cause. The rest of the chain's offset lies in the comparator's threshold on the real top plate and in HELD at short intervals (the note "Sampling offset on the real HELD").
     - row model_agreement_tt. The remaining offset is listed under the open findings.
   * - DR-32
     - At FINISH B fell on the edge where SAMPLE rises, and each bottom plate meets VREFN one gate before the sampling switches close, so the top plate could dip after DONE, where the over-range rows did not read.
     - minor
     - The over-range rows read the top plate and HELD up to DONE + 40 ns. The dip was 0.05 to 0.11 V, to 0.158 V at lowest (ff_1p26V_70C). Moving B's change off that edge put a 1 LSB history into the next shot, because the kick of B's buffers depends on the last code, so B still clears on that edge (the note "DAC bits on the edges of SAMPLE").
     - rows overrange_top_plate and late_stop_top_plate over the longer window, and row history: the top plate no lower than -0.019 V (ss_1p14V_0C) and history 0 LSB in the same run.
   * - DR-33
     - The noise estimate read 38.9 ps at tt against the 40 ps stretch limit, 30.0 ps of it from the comparator, and the bench left out the top-plate attenuation and the latch.
     - serious
     - A StrongARM with a 48 um / 0.35 um input pair, 0.44 pF of integrating capacitance on each of p and q and a 0.65 mA tail, drawn with a common-centroid pair, shielded inputs and a guard ring (layout/comparator.py). The noise bench adds the latch, the reset of p and q and the attenuation (the notes on the comparator's noise terms, its kick over the corners and its extracted delay).
     - rows time_noise (stretch) and time_noise_tt (at most 25 ps): time_noise 25.6 to 33.3 ps, time_noise_tt 26.9 ps, missed and pending after three recorded attempts. signoff/comparator.toml signs the drawn cell off with DRC, LVS and decision_delay at the three corners, and every whole-chip bench simulates the extracted comparator.
   * - DR-34
     - A clean-clone CI took 48.7 minutes against an aim of 30, with four simulations at a time on 8 cores, and the DAC fault reran the whole model bench at three corners (21.5 core-minutes).
     - minor
     - One simulation a core (the note "Simulations at once in the sign-off run"), the drawn cells' configurations beside the whole converter's, the DAC fault aimed at model_missing_codes at ff alone, and the power bench's idle time counted from five CLK periods (the note "Idle part of the power bench's period").
     - the README's record of the CI run: 112.6 minutes and 223.6 core-minutes on two cores at commit 583aef9, with the ripple bench's seventeen shots.
   * - DR-35
     - A ripple edge 0.5 to 1 ns before the DAC stopped sampling moved the code 5 to 6 LSB.
     - serious
     - Amplifiers and bias on a filtered supply, comparator against a sampled reference plate.
     - ripple_shift with those edges: 3 LSB at every corner.

The same reading found these sound: the sample-and-hold's switch order (S2 opens first, S1 a buffer later and S3 last, and S3 opens first on release, so S1's signal-dependent charge never reaches the top plate), the ramp bound never cutting a valid code short (the ramp at a full-scale STOP is about 0.79 V against a trip of 0.815 V with 3 sigma offset and the comparator's delay, and CLR clears the START flip-flop long before the integrator's reset releases BOUND), and the model's comparator arithmetic matching the DAC's (weights, attenuation and the signs of both offsets).
These were read from netlists and decks and have no bench of their own.

Changes to the plan
-------------------

The plan was changed in the places below while the first whole circuit was brought up.
No limit was eased by any of them.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failing case
     - change
     - covered by
   * - After a conversion the sample-and-hold went back to track only at DONE. Its amplifier then slewed from the held level back to VCM for about 100 ns and pulled the integrator's reset level 3.5 mV low at the next START (shot10, ss_1p14V_0C).
     - HOLD falls one cycle after SAMPLE, so the sample-and-hold settles during the conversion. CLR and INT_RST fall one cycle after DONE as before.
     - shot10 (ramp_start_spread_lsb), the logic testbench.
   * - ngspice cannot restart the co-simulated logic after a reset, so the ripple bench could not run its placed shots as separate transients in one deck.
     - The ripple bench runs a clean shot and sixteen placed shots in one transient, 400 ns apart, each START on a rising CLK edge. The ripple keeps its 5 MHz square form around each shot and changes phase in the idle time. The deck checks every placed edge against the shot's own HOLD, SAMPLE and comparator clock.
     - rows ripple_shift and ripple_placement, benches/ripple_wave.spice and its generator scripts/ripple_wave.py.
   * - The power bench with two shots, 1 nH in the supply and the default tolerance ran for more than 20 core-minutes without finishing.
     - The power bench averages one 1 us period that starts with a 20 ns shot and feeds VDD through 1 ohm without the 1 nH, which changes no average. It then took 12.6 core-minutes at tt (a direct ngspice run of the deck). A relative tolerance of 1e-3 failed with a time step too small during power-up.
     - row power.
   * - No operating point exists for a circuit with latches whose logic inputs are unknown, and the bench reference takes 300 ns to charge the 1 pF across IREF.
     - Every whole-chip bench powers up from zero in 10 ns, with IREF and the bias nodes started near their level.
     - benches/fixture.spice, the first shot of every bench.
   * - At the longest intervals the sample-and-hold had not recovered from the ramp when HOLD came 70 ns after START, 40 ns after a 30 ns ramp. The sweep bowed by 3.4 LSB at ss_1p14V_0C and 1.9 LSB at ff_1p26V_70C.
     - HOLD rises one CLK cycle later, 80 to 100 ns after START, and DONE about 330 ns after START. A diagnostic deck of eight intervals from 2 to 30 ns (extracted core) then lies within 0.7 LSB of its line at ff_1p26V_70C and 1.2 LSB at ss_1p14V_0C, against 2.0 and 3.4 LSB before.
     - ``make sweep`` ("Linearity between the chain's intervals"), the logic testbench.
   * - The logic's kit buffers draw their edge current through the pin's 1 nH, and VDD dipped by 11 mV at the CLK edge that ends the DAC's sampling. HELD followed by 0.9 mV, which hold_settle read as 2.0 LSB at ff_1p26V_70C.
     - The top level decouples VDD with 77 pF of NMOS gate capacitance (the note "Supply kick on the held voltage at the end of the DAC's sampling").
     - rows hold_settle and ripple_pin_step.
   * - Benches whose first START came at 200 ns read their first shot up to 1.5 LSB off, and idle time turned out to cost about 3% of a one-shot run.
     - Every measured whole-chip bench gives its first START at 300 ns again. ripple drops its warm-up shot and uses its first shot, at 310 ns, as the clean reference.
     - row reset_level (shot10.ramp_start_spread_lsb).
   * - INT_RST and CLR rose one cycle after HOLD, 20 ns before SAMPLE fell, so the integrator's reset slewed the ramp while the DAC still sampled and moved PBIAS under the hold amplifier. hold_settle read 0.545 LSB at ss_1p14V_0C.
     - INT_RST and CLR rise one cycle after SAMPLE falls, with HOLD falling (the note "Integrator reset inside the DAC's sampling").
     - row hold_settle, the droop bench, the logic testbench.

Open findings
-------------

These were seen in the runs of the drawn core and comparator and are not resolved yet.

- The project row time_noise_tt (at most 25 ps at tt) is missed, and stands in signoff/pending. The comparator's term is 9.9 ps, and the other terms alone sum to 24.7 ps, led by the hold amplifier in hold (13.8 ps) and the sink with its mirror (13.6 ps). The row needs those quieter too.
- At the low-supply hot crossing corners ss_1p14V_70C and ff_1p14V_70C the OTA's gain reads 57.3 and 57.0 dB (DR-27), and since the supply filter its saturation margin 44.0 and 47.2 mV against 50. Sizings of the output stage that mend the gain slow PBIAS at power-up and fail held_rate ("Crossing corners" and the notes on the output source).
- The OTA's gain and headroom have little margin at the specification's corners, with the supply filter's 5 mV taken off: 60.46 dB at ff_1p26V_70C and 60.58 dB with 58.5 mV of saturation margin at ss_1p14V_0C. The ten mismatch samples at ff_1p26V_70C, 60.4 to 60.9 dB before the filter, were not run again.
- The comparator's threshold between the reference and top plates is -2.0 mV at ss_1p14V_0C, -3.0 mV at tt_1p20V_27C and -4.2 mV at ff_1p26V_70C with every bit at VREFN, and rises by 0.5 to 1.4 mV to every bit at VREFP, which the model takes as a line (comp_dac in the model bench). With its reference on VCM it had read -0.04 to 1.46 mV, because the kick devices were sized for that input on a low impedance. The offset is untrimmed, and code_min and code_max keep their margins with it. Kick devices sized again for two floating inputs would bring it back, which needs the comparator redrawn.
- The comparator decides in 3.33 ns at ss_1p14V_0C, 1.7 ns inside the 5 ns that the logic's timing allows but over the 3 ns aimed at (the note "Decision delay of the drawn comparator").
- A START that the gating ignores in the half cycle after CLR falls, followed within three cycles by another, makes that conversion read OVERRUN although it converted. The system testbench keeps it as a listed miss.
- The 30 ns code on the extracted core rose by 3 to 5 LSB with the ramp bound. The likely path is the coupling of the ramp and of the bound's nodes into NBIAS, which the extraction gives as 0.8 fF and more and which the layout before the bound did not have. The fit rows are met with it, and no layout fix was tried.
