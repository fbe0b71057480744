`timescale 1ns/1ps

module tb_brevflight_system;

    localparam real PERIOD = 20.0;
    localparam real FIRST_EDGE = 10.1;
    localparam real HOLD_AFTER_EDGE = 4 * PERIOD;     // from the first CLK edge that sees STARTED
    localparam real SAMPLE_AFTER_EDGE = 6 * PERIOD;
    localparam real DONE_AFTER_EDGE = 16 * PERIOD;
    localparam int  SHOT_EDGES = 40;                  // CLK edges a shot may take to DONE
    localparam int  WATCHDOG_EDGES = 40000;
    localparam int  PRINTED_FAILURES = 40;
    localparam real GATING_RELEASE = 0.5;             // CLR falling at the pin to the gating's release

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       START = 1'b0;
    logic       FE_OUT = 1'b0;
    logic       STOP_EXT = 1'b0;
    logic       EXT_SEL = 1'b0;
    logic       STARTED, STOPPED, CMP;
    logic       HOLD, INT_RST, CLR, SAMPLE, CMP_CLK;
    logic [9:0] B, CODE;
    logic       DONE, NORET, OVERRUN;
    logic       clear_at_gating;

    int checks = 0;
    int failures = 0;
    int misses = 0;
    int shots = 0;

    brevflight_ctrl logic_under_test (
        .CLK, .RST_N, .START, .STARTED, .STOPPED, .CMP,
        .HOLD, .INT_RST, .CLR, .SAMPLE, .B, .CMP_CLK,
        .CODE, .DONE, .NORET, .OVERRUN
    );

    // The logic bench gives the model tests/cases/model_params_typical.txt by +model_params.
    // Its held rate of 15.5 mV/ns lies within the drawn core's 12 to 16 mV/ns, its droop of
    // -0.3 mV/us has the size that the droop bench reads (the sign is assumed), and VREFP, VREFN
    // and VCM are those of the benches' fixture. The pedestal, both offsets and the attenuation are assumed
    // round values. The DAC weights lie a few tenths of a unit off binary, so that a bit-order
    // slip in the logic moves the code. No measured set is needed, because CODE is compared
    // with the model's own code.
    //
    // The gating sees CLR through the output driver and lets go of its START flip-flop some
    // time after CLR falls at the pin, which the model leaves out, so the bench delays CLR.
    assign #(GATING_RELEASE) clear_at_gating = CLR;

    brevflight_model analog (
        .START, .FE_OUT, .STOP_EXT, .EXT_SEL, .CLK,
        .HOLD, .INT_RST, .CLR(clear_at_gating), .SAMPLE, .B, .CMP_CLK,
        .STARTED, .STOPPED, .CMP
    );

    // CLOCK AS IN THE TRANSISTOR BENCHES
    initial begin
        #(FIRST_EDGE);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    // WATCHDOG
    // The run is bounded by CLK edges. A stuck run prints no summary and stops with an error.
    int clock_edges = 0;

    always @(posedge CLK) begin
        clock_edges++;
        if (clock_edges > WATCHDOG_EDGES)
            $fatal(1, "tb_brevflight_system: watchdog, %0d CLK edges", clock_edges);
    end

    // CHECK HELPERS
    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= PRINTED_FAILURES)
                $display("FAIL at %0.3f ns, shot %0d: %s", $realtime, shots, what);
            if (failures == PRINTED_FAILURES)
                $display("FAIL: further failures are counted, not printed");
        end
    endtask

    // LISTED MISSES
    // A known fault of the logic that the notes describe. It is run and printed in every run,
    // and counted apart from the failures.
    task automatic listed_miss(input bit condition, input string what);
        if (condition)
            $display("listed miss passes now at %0.3f ns, shot %0d: %s", $realtime, shots, what);
        else begin
            misses++;
            $display("MISS at %0.3f ns, shot %0d: %s", $realtime, shots, what);
        end
    endtask

    function automatic bit near(input real value, input real target);
        return (value > target - 0.01) && (value < target + 0.01);
    endfunction

    // UNKNOWN OUTPUTS
    // Icarus returns 1 from $isunknown of a concatenation even when every bit is known, so the
    // outputs are reduced with ^ instead, which gives X exactly when a bit is X or Z.
    logic [27:0] outputs;
    bit          reset_seen = 1'b0;

    assign outputs = {HOLD, INT_RST, CLR, SAMPLE, CMP_CLK, B, CODE, DONE, NORET, OVERRUN};

    function automatic bit all_known(input logic [27:0] bits);
        return (^bits) !== 1'bx;
    endfunction

    function automatic string output_text();
        return $sformatf("HOLD %b INT_RST %b CLR %b SAMPLE %b CMP_CLK %b B %b CODE %b DONE %b NORET %b OVERRUN %b",
                         HOLD, INT_RST, CLR, SAMPLE, CMP_CLK, B, CODE, DONE, NORET, OVERRUN);
    endfunction

    // One check 1 ns after every CLK edge from the first assertion of RST_N to the end.
    always @(CLK)
        if (reset_seen) begin
            #1;
            check(all_known(outputs), {"every output known, ", output_text()});
        end

    task automatic check_reset_values(input string when);
        check(all_known(outputs), {"every output known in reset, ", when, ", ", output_text()});
        check(HOLD === 1'b0 && CMP_CLK === 1'b0, {"HOLD and CMP_CLK low in reset, ", when});
        check(INT_RST === 1'b1 && CLR === 1'b1, {"INT_RST and CLR high in reset, ", when});
        check(SAMPLE === 1'b1, {"SAMPLE high in reset, ", when});
        check(B === 10'd0 && CODE === 10'd0, {"B and CODE cleared in reset, ", when});
        check(DONE === 1'b0 && NORET === 1'b0 && OVERRUN === 1'b0, {"DONE, NORET and OVERRUN low in reset, ", when});
    endtask

    // EDGE TIMES
    realtime start_at, first_edge_at, stopped_at, hold_at, sample_fall_at, done_at;
    bit      first_edge_pending = 1'b0;
    int      sample_falls = 0;           // SAMPLE falling while HOLD is high, once a conversion
    logic    overrun_after_hold, done_after_hold;

    always @(posedge CLK)
        if (first_edge_pending && STARTED === 1'b1) begin
            first_edge_at = $realtime;
            first_edge_pending = 1'b0;
        end

    always @(posedge STOPPED)
        stopped_at = $realtime;

    always @(posedge HOLD) begin
        hold_at = $realtime;
        #0.1;
        overrun_after_hold = OVERRUN;
        done_after_hold = DONE;
    end

    always @(negedge SAMPLE)
        if (HOLD === 1'b1) begin
            sample_fall_at = $realtime;
            sample_falls++;
        end

    always @(posedge DONE)
        done_at = $realtime;

    realtime clr_fall_at;

    always @(negedge CLR)
        clr_fall_at = $realtime;

    // B ON THE SAMPLE EDGES
    // As SAMPLE rises B may only clear, and as SAMPLE falls only B9 may rise, from 0 to the
    // MSB trial, because every switching buffer of B dips VDD as the DAC's sampling switches
    // open.
    realtime    b_change_at = -1.0, sample_change_at = -1.0;
    logic [9:0] b_before = '0, b_now = '0;

    function automatic bit b_step_allowed();
        if (SAMPLE === 1'b1)
            return b_now === 10'd0;
        return b_before === 10'd0 && b_now === 10'b10_0000_0000;
    endfunction

    always @(B) begin
        b_before = b_now;
        b_now = B;
        b_change_at = $realtime;
        if (RST_N === 1'b1 && logic_under_test.released === 1'b1 && b_change_at == sample_change_at)
            check(b_step_allowed(), $sformatf("B from %b to %b as SAMPLE went to %b", b_before, b_now, SAMPLE));
    end

    always @(SAMPLE) begin
        sample_change_at = $realtime;
        if (RST_N === 1'b1 && logic_under_test.released === 1'b1 && b_change_at == sample_change_at)
            check(b_step_allowed(), $sformatf("SAMPLE to %b as B went from %b to %b", SAMPLE, b_before, b_now));
    end

    // PULSES
    task automatic pulse_stop(input bit external, input real width_ns);
        if (external) begin
            STOP_EXT = 1'b1;
            #(width_ns) STOP_EXT = 1'b0;
        end else begin
            FE_OUT = 1'b1;
            #(width_ns) FE_OUT = 1'b0;
        end
    endtask

    task automatic pulse_start(input real width_ns);
        START = 1'b1;
        #(width_ns) START = 1'b0;
    endtask

    // IDLE WAIT
    // Waits for CLR to fall and three more CLK edges, at most SHOT_EDGES edges in all. A START
    // that the gating ignored until CLR fell has reached OVERRUN by then.
    task automatic wait_idle(output bit idle);
        int edges = 0;
        while (CLR !== 1'b0 && edges < SHOT_EDGES) begin
            @(posedge CLK);
            edges++;
            #1.0;
        end
        idle = (CLR === 1'b0);
        repeat (3) @(posedge CLK);
        #1.0;
    endtask

    // CODE OF EACH INTERVAL
    // Every shot whose STOP came before HOLD must read the same code for the same interval,
    // whatever its phase, START width, STOP input or extra pulses.
    localparam int INTERVAL_STEPS = 10000;   // 10 ps steps up to 100 ns

    int code_of_interval [INTERVAL_STEPS];
    bit interval_seen [INTERVAL_STEPS];

    // DONE, BOUNDED BY CLK EDGES
    task automatic wait_done(input realtime after, output bit done_seen);
        int edges = 0;
        done_seen = 1'b0;
        while (!done_seen && edges < SHOT_EDGES) begin
            @(posedge CLK);
            edges++;
            #0.1;
            done_seen = (DONE === 1'b1 && done_at > after);
        end
    endtask

    // SEQUENCE OF ONE CONVERSION
    // From the START at start_at, whose first CLK edge that saw STARTED is first_edge_at.
    task automatic check_sequence(input int falls_before, input string what);
        check(hold_at > start_at && near(hold_at - first_edge_at, HOLD_AFTER_EDGE),
              $sformatf("HOLD %0.2f ns after the first CLK edge that saw STARTED, 80 expected, %s",
                        hold_at - first_edge_at, what));
        check(near(sample_fall_at - first_edge_at, SAMPLE_AFTER_EDGE) && sample_falls == falls_before + 1,
              $sformatf("one SAMPLE fall in hold, %0.2f ns after that edge, 120 expected, %s",
                        sample_fall_at - first_edge_at, what));
        check(near(done_at - first_edge_at, DONE_AFTER_EDGE),
              $sformatf("DONE %0.2f ns after that edge, 320 expected, %s", done_at - first_edge_at, what));
        check(done_at - start_at > DONE_AFTER_EDGE && done_at - start_at < DONE_AFTER_EDGE + PERIOD + 1.0,
              $sformatf("DONE %0.2f ns after START, 320 to 341 expected, %s", done_at - start_at, what));
        check(done_after_hold === 1'b0, {"DONE cleared at HOLD, ", what});
    endtask

    task automatic check_idle_outputs(input string what);
        check(STARTED === 1'b0 && STOPPED === 1'b0, {"gating cleared after the shot, ", what});
        check(B === 10'd0 && SAMPLE === 1'b1 && HOLD === 1'b0 && INT_RST === 1'b0,
              {"B cleared, SAMPLE high, HOLD and INT_RST low while idle, ", what});
    endtask

    // SHOT
    // START comes phase_ns after a rising CLK edge (before it when negative). STOP goes to the
    // input that EXT_SEL selects, interval_ns after START or never when negative, and a decoy
    // pulse goes to the other input decoy_ns after START. early_stop_ns puts a STOP on the
    // selected input that long before START, and second_start_ns a second START after it,
    // which must come before CLR falls.
    //
    // OVERRUN is judged by where the second START falls:
    //   none                                  low at HOLD, at DONE and while idle
    //   up to 2 cycles before DONE            high at DONE and while idle
    //   2 cycles before DONE to CLR falling   high while idle, because its synchroniser
    //                                         brings it after DONE
    typedef enum { NO_SECOND, EARLY, LATE } second_start_t;

    task automatic shot(input real phase_ns, input real width_ns, input real interval_ns,
                        input bit ext_sel, input real decoy_ns, input real early_stop_ns,
                        input real second_start_ns, input real second_width_ns,
                        input string label);
        bit         done_seen, idle, stop_in_time;
        realtime    second_at;
        second_start_t second;
        int         falls_before;
        logic [9:0] expected;
        int         key;
        string      what;

        shots++;
        what = $sformatf("%s (phase %0.2f ns, width %0.1f ns, interval %0.2f ns)",
                         label, phase_ns, width_ns, interval_ns);

        EXT_SEL = ext_sel;
        @(posedge CLK);
        #(2 * PERIOD + phase_ns - early_stop_ns);
        if (early_stop_ns > 0.0) begin
            fork
                pulse_stop(ext_sel, 4.0);
            join_none
            #(early_stop_ns);
        end

        start_at = $realtime;
        second_at = start_at + second_start_ns;
        first_edge_pending = 1'b1;
        falls_before = sample_falls;
        fork
            pulse_start(width_ns);
            if (interval_ns >= 0.0) begin
                #(interval_ns);
                pulse_stop(ext_sel, 4.0);
            end
            if (decoy_ns >= 0.0) begin
                #(decoy_ns);
                pulse_stop(!ext_sel, 4.0);
            end
            if (second_start_ns > 0.0) begin
                #(second_start_ns);
                pulse_start(second_width_ns);
            end
        join_none

        wait_done(start_at, done_seen);
        check(done_seen, {"DONE within 40 CLK edges, ", what});

        if (done_seen) begin
            stop_in_time = stopped_at > start_at && stopped_at < hold_at;
            expected = analog.expected_code[9:0];
            check_sequence(falls_before, what);

            // RESULT
            check(CODE === expected,
                  $sformatf("CODE %0d, model %0d, %s", CODE, analog.expected_code, what));
            check(NORET === !stop_in_time, $sformatf("NORET %b, %b expected, %s", NORET, !stop_in_time, what));
            if (second_start_ns <= 0.0)
                second = NO_SECOND;
            else if (second_at < done_at - 2 * PERIOD)
                second = EARLY;
            else
                second = LATE;
            check(second_at < done_at + PERIOD, {"second START before CLR falls, as the shot task needs, ", what});
            if (second == NO_SECOND)
                check(overrun_after_hold === 1'b0, {"OVERRUN cleared at HOLD, ", what});
            if (second != LATE)
                check(OVERRUN === (second == EARLY),
                      $sformatf("OVERRUN %b at DONE, %b expected, %s", OVERRUN, second == EARLY, what));
            if (!stop_in_time)
                check(CODE === 10'd1023, $sformatf("CODE %0d without STOP before HOLD, 1023 expected, %s", CODE, what));
            if (stop_in_time) begin
                key = $rtoi(interval_ns * 100.0 + 0.5);
                if (interval_seen[key])
                    check(CODE === code_of_interval[key],
                          $sformatf("CODE %0d, %0d in the first shot of this interval, %s",
                                    CODE, code_of_interval[key], what));
                else begin
                    code_of_interval[key] = CODE;
                    interval_seen[key] = 1'b1;
                end
            end
        end

        // RETURN TO IDLE
        wait_idle(idle);
        check(idle, {"CLR low again after DONE, ", what});
        check_idle_outputs(what);
        if (done_seen) begin
            check(DONE === 1'b1 && CODE === expected, {"DONE and CODE kept while idle, ", what});
            check(OVERRUN === (second != NO_SECOND),
                  $sformatf("OVERRUN %b while idle, %b expected, %s", OVERRUN, second != NO_SECOND, what));
        end
    endtask

    task automatic plain_shot(input real phase_ns, input real width_ns, input real interval_ns,
                              input string label);
        shot(phase_ns, width_ns, interval_ns, 1'b1, -1.0, 0.0, -1.0, 0.0, label);
    endtask

    // START AROUND CLR FALLING
    typedef enum { NONE, SECOND, THIRD, EITHER } start_taken_t;

    // A 12 ns shot, then a second START offset_ns after CLR falls at the pin (before it when
    // negative) with a STOP interval_ns after it. Until the gating lets go, GATING_RELEASE after
    // that, it ignores the START, which must then start nothing and raise OVERRUN. After it the
    // START must start a conversion that reads its own code, with OVERRUN low throughout.
    // Exactly at the release either is right, never neither. A third START repeat_ns after the
    // second, when positive, must raise that conversion's OVERRUN, and one lost_ns before CLR
    // falls, when positive, must raise OVERRUN before that conversion begins.
    task automatic start_around_clear(input real offset_ns, input real interval_ns, input real repeat_ns,
                                      input real lost_ns);
        bit         done_seen, converted, overrun_seen, idle;
        realtime    clear_at, second_at;
        start_taken_t taken;
        int         edges, falls_before;
        logic [9:0] expected;
        string      what;

        shots++;
        what = $sformatf("START %0.2f ns from CLR falling, interval %0.2f ns, another %0.1f ns later, one %0.1f ns before",
                         offset_ns, interval_ns, repeat_ns, lost_ns);
        EXT_SEL = 1'b1;
        @(posedge CLK);
        #(2 * PERIOD + 4.0);
        start_at = $realtime;
        first_edge_pending = 1'b1;
        fork
            pulse_start(4.0);
            begin #(12.0); pulse_stop(1'b1, 4.0); end
        join_none
        wait_done(start_at, done_seen);
        check(done_seen && CODE === analog.expected_code[9:0],
              {"first shot read its code before the START around CLR falling, ", what});

        // SECOND START
        // CLR falls on the CLK edge after DONE.
        clear_at = done_at + PERIOD;
        if (lost_ns > 0.0) begin
            #(clear_at - lost_ns - $realtime);
            fork
                pulse_start(4.0);
            join_none
        end
        #(clear_at + offset_ns - $realtime);
        second_at = $realtime;
        if (offset_ns > GATING_RELEASE)
            taken = SECOND;
        else if (offset_ns == GATING_RELEASE)
            taken = EITHER;
        else if (repeat_ns > 0.0)
            taken = THIRD;
        else
            taken = NONE;
        start_at = (taken == THIRD) ? second_at + repeat_ns : second_at;
        first_edge_pending = 1'b1;
        falls_before = sample_falls;
        fork
            pulse_start(4.0);
            begin #(start_at - second_at + interval_ns); pulse_stop(1'b1, 4.0); end
            if (repeat_ns > 0.0) begin
                #(repeat_ns);
                pulse_start(4.0);
            end
        join_none

        converted = 1'b0;
        overrun_seen = 1'b0;
        edges = 0;
        while (!converted && edges < SHOT_EDGES) begin
            @(posedge CLK);
            edges++;
            #0.1;
            overrun_seen |= (OVERRUN === 1'b1);
            converted = (DONE === 1'b1 && done_at > second_at);
        end
        check(near(clr_fall_at, clear_at), $sformatf("CLR fell %0.2f ns after DONE, 20 expected, %s",
                                                     clr_fall_at - done_at, what));
        check(converted || overrun_seen, {"the START converted or raised OVERRUN, ", what});
        case (taken)
            NONE:
                check(!converted && overrun_seen && OVERRUN === 1'b1,
                      $sformatf("converted %b, OVERRUN %b, ignored with OVERRUN expected, %s", converted, OVERRUN, what));
            SECOND:
                if (repeat_ns > 0.0)
                    check(converted && OVERRUN === 1'b1,
                          $sformatf("converted %b, OVERRUN %b at DONE, converted with OVERRUN expected, %s",
                                    converted, OVERRUN, what));
                else
                    check(converted && overrun_seen == (lost_ns > 0.0) && OVERRUN === 1'b0,
                          $sformatf("converted %b, OVERRUN seen %b, %b at DONE, converted with OVERRUN low expected, %s",
                                    converted, overrun_seen, OVERRUN, what));
            // The ignored START stays counted as a shot's first until blocked_lost clears it,
            // two or three cycles after CLR falls (the note on OVERRUN at the end of a conversion).
            THIRD: begin
                check(converted && overrun_seen,
                      $sformatf("converted %b, OVERRUN seen %b, ignored with OVERRUN and the next converted expected, %s",
                                converted, overrun_seen, what));
                if (start_at < clear_at + 3 * PERIOD)
                    listed_miss(OVERRUN === 1'b0,
                                $sformatf("OVERRUN %b at the DONE of a START after an ignored one, 0 expected, %s",
                                          OVERRUN, what));
                else
                    check(OVERRUN === 1'b0,
                          $sformatf("OVERRUN %b at the DONE of a START after an ignored one, 0 expected, %s",
                                    OVERRUN, what));
            end
            default:
                ;
        endcase
        if (lost_ns > 0.0)
            check(overrun_seen, {"OVERRUN raised by the START before CLR fell, ", what});
        if (converted) begin
            expected = analog.expected_code[9:0];
            check_sequence(falls_before, what);
            check(CODE === expected && NORET === 1'b0,
                  $sformatf("CODE %0d NORET %b, model %0d with NORET low, %s", CODE, NORET, expected, what));
        end

        wait_idle(idle);
        check(idle, {"CLR low again, ", what});
        check_idle_outputs(what);
        if (taken != THIRD)
            check(OVERRUN === (!converted || repeat_ns > 0.0),
                  $sformatf("OVERRUN %b while idle, %b expected, %s", OVERRUN, !converted || repeat_ns > 0.0, what));
    endtask

    // RESET IN A CONVERSION
    // RST_N falls after the given number of CMP_CLK pulses (none: while HOLD is high, before
    // the DAC has sampled) and is released on a falling CLK edge.
    task automatic reset_in_conversion(input int decisions, input string when);
        bit idle;

        shots++;
        EXT_SEL = 1'b1;
        @(posedge CLK);
        #7.0;
        fork
            pulse_start(4.0);
            begin #(12.0); pulse_stop(1'b1, 4.0); end
        join_none
        if (decisions == 0)
            @(posedge HOLD);
        else
            repeat (decisions) @(posedge CMP_CLK);
        #3.0;
        RST_N = 1'b0;
        #0.1;
        check_reset_values(when);
        repeat (3) @(posedge CLK);
        #1.0;
        check_reset_values({when, ", three CLK edges later"});
        check(STARTED === 1'b0 && STOPPED === 1'b0, {"gating cleared by CLR in reset, ", when});
        @(negedge CLK);
        RST_N = 1'b1;
        repeat (3) @(posedge CLK);
        #1.0;
        check(CLR === 1'b0 && INT_RST === 1'b0, {"CLR and INT_RST low three CLK edges after the reset, ", when});
        wait_idle(idle);
    endtask

    // RESET RELEASE
    // RST_N falls while idle and rises phase_ns after a rising CLK edge. CLR and INT_RST must stay
    // high past the first rising edge after the release and be low after the third. With
    // clear_held, CLR's register is held at 1 through the first gated edge, as if it had left
    // reset one edge later than the others, and the sequencer must still release it on the next.
    // A START start_ns after the release, when not negative, is ignored by the gating, and must
    // raise OVERRUN when expect_overrun is set.
    task automatic reset_release(input real phase_ns, input bit clear_held, input real start_ns,
                                 input bit expect_overrun, input string when);
        bit      idle;
        realtime release_at;

        @(posedge CLK);
        #3.0;
        RST_N = 1'b0;
        #0.1;
        check_reset_values(when);
        repeat (2) @(posedge CLK);
        #(phase_ns);
        RST_N = 1'b1;
        release_at = $realtime;
        if (clear_held)
            force logic_under_test.clear = 1'b1;
        if (start_ns >= 0.0)
            fork
                begin #(start_ns); pulse_start(4.0); end
            join_none
        @(posedge CLK);
        #1.0;
        check(CLR === 1'b1 && INT_RST === 1'b1 && OVERRUN === 1'b0 && DONE === 1'b0,
              {"CLR and INT_RST high, DONE and OVERRUN low, one CLK edge after the release, ", when});
        repeat (2) @(posedge CLK);
        #1.0;
        if (clear_held) begin
            release logic_under_test.clear;
            check(CLR === 1'b1, {"CLR held through the first gated edge, ", when});
            @(posedge CLK);
            #1.0;
        end
        check(CLR === 1'b0 && INT_RST === 1'b0,
              $sformatf("CLR and INT_RST low %0.1f ns after the release, %s", $realtime - release_at, when));
        wait_idle(idle);
        if (start_ns >= 0.0)
            check(STARTED === 1'b0 && DONE === 1'b0 && OVERRUN === expect_overrun,
                  $sformatf("STARTED %b, DONE %b, OVERRUN %b, %b expected, %s",
                            STARTED, DONE, OVERRUN, expect_overrun, when));
    endtask

    // SEQUENCE OF SHOTS
    initial begin
        static real phases [21] = '{-10.1, -9.9, -7.5, -5.0, -3.0, -1.0, -0.6, -0.45, -0.25, -0.1, -0.02,
                                    0.02, 0.1, 0.25, 0.5, 1.0, 2.0, 3.5, 5.0, 7.5, 9.9};
        static real release_phases [21] = '{0.0, 0.02, 0.1, 0.35, 1.0, 2.0, 3.5, 5.0, 7.0, 9.0, 9.9,
                                            10.0, 10.1, 11.0, 13.0, 15.0, 17.0, 18.5, 19.5, 19.9, 19.98};
        static real clear_offsets [15] = '{-19.0, -10.0, -1.0, -0.1, 0.0, 0.1, 0.25, 0.5, 0.6, 1.0, 5.0, 9.9,
                                           10.1, 15.0, 19.9};
        static real short_intervals [3] = '{0.5, 1.0, 1.5};
        static real long_intervals [6] = '{30.5, 32.0, 35.0, 45.0, 60.0, 70.0};
        real interval;

        // POWER-UP RESET
        // RST_N starts unknown and falls 0.5 ns after time zero, so the asynchronous reset
        // sees an edge. It is released on the rising CLK edge at 150.1 ns, as in the
        // transistor benches.
        #0.5;
        RST_N = 1'b0;
        reset_seen = 1'b1;
        #0.1;
        check_reset_values("power-up");
        #99.4;
        check_reset_values("power-up, 100 ns");
        #50.0;
        RST_N = 1'b1;
        repeat (3) @(posedge CLK);
        #1.0;
        check(CLR === 1'b0 && INT_RST === 1'b0, "CLR and INT_RST low three CLK edges after the power-up reset");
        repeat (3) @(posedge CLK);

        // INTERVALS ACROSS THE RANGE AND PAST BOTH ENDS
        foreach (short_intervals[i])
            plain_shot(-9.0 + 3.1 * i, 4.0, short_intervals[i], "below the range");
        for (int i = 0; i <= 56; i++) begin
            interval = 2.0 + 0.5 * i;
            plain_shot(-10.0 + (7.3 * i) - 20.0 * $floor((7.3 * i) / 20.0), 4.0, interval, "in the range");
        end
        plain_shot(3.0, 4.0, 2.25, "in the range");
        plain_shot(-4.0, 4.0, 29.75, "in the range");
        foreach (long_intervals[i])
            plain_shot(5.0 - 3.3 * i, 4.0, long_intervals[i], "above the range");

        // PHASES AGAINST CLK
        // Both sides of the point where STARTED meets a rising edge (START 0.35 ns before it).
        foreach (phases[i]) begin
            plain_shot(phases[i], 4.0, 10.0, "phase, 4 ns START");
            plain_shot(phases[i], 1.0, 10.0, "phase, 1 ns START");
        end
        plain_shot(-0.1, 1.0, 30.0, "phase, 1 ns START");
        plain_shot(0.1, 1.0, 30.0, "phase, 1 ns START");
        plain_shot(-0.1, 4.0, 2.0, "phase, 4 ns START");
        plain_shot(0.1, 4.0, 2.0, "phase, 4 ns START");
        plain_shot(-3.0, 25.0, 10.0, "START wider than a CLK period");
        plain_shot(6.0, 25.0, 30.0, "START wider than a CLK period");

        // NO STOP
        // START 4 ns after an edge puts HOLD 96 ns after START.
        plain_shot(4.0, 4.0, -1.0, "no STOP");
        plain_shot(4.0, 4.0, 20.0, "after no STOP");
        plain_shot(4.0, 4.0, 91.0, "STOP 5 ns before HOLD");
        plain_shot(4.0, 4.0, 95.0, "STOP 1 ns before HOLD");
        plain_shot(4.0, 4.0, 97.0, "STOP 1 ns after HOLD");
        plain_shot(4.0, 4.0, 101.0, "STOP 5 ns after HOLD");
        plain_shot(-2.0, 4.0, 150.0, "STOP after HOLD");
        plain_shot(-2.0, 4.0, 20.0, "after a STOP after HOLD");

        // STOP INPUT SELECT
        // The decoy lands on the input that is not selected, before the selected STOP.
        shot(2.0, 4.0, 20.0, 1'b1, 6.0, 0.0, -1.0, 0.0, "STOP_EXT selected, FE_OUT decoy");
        shot(-6.0, 4.0, 2.5, 1'b1, 0.5, 0.0, -1.0, 0.0, "STOP_EXT selected, FE_OUT decoy");
        shot(2.0, 4.0, -1.0, 1'b1, 10.0, 0.0, -1.0, 0.0, "STOP_EXT selected, FE_OUT decoy alone");
        shot(2.0, 4.0, 20.0, 1'b0, 6.0, 0.0, -1.0, 0.0, "FE_OUT selected, STOP_EXT decoy");
        shot(-6.0, 4.0, 2.5, 1'b0, 0.5, 0.0, -1.0, 0.0, "FE_OUT selected, STOP_EXT decoy");
        shot(2.0, 4.0, -1.0, 1'b0, 10.0, 0.0, -1.0, 0.0, "FE_OUT selected, STOP_EXT decoy alone");
        shot(8.0, 4.0, 15.0, 1'b0, -1.0, 0.0, -1.0, 0.0, "FE_OUT selected");

        // STOP BEFORE START
        shot(1.0, 4.0, -1.0, 1'b1, -1.0, 10.0, -1.0, 0.0, "STOP before START alone");
        shot(1.0, 4.0, 12.0, 1'b1, -1.0, 10.0, -1.0, 0.0, "STOP before START");
        shot(-5.0, 1.0, 12.0, 1'b0, -1.0, 5.0, -1.0, 0.0, "STOP before START");
        plain_shot(9.0, 4.0, 12.0, "reference");

        // START WHILE BUSY
        // Second STARTs from just after the first to the tenth decision, one of them across a
        // CLK edge, and one 2 to 1 cycles before DONE. START 4 ns after an edge puts DONE 336 ns
        // after it. The pair at -0.3 ns puts the second START on the edge before the first one's
        // STARTED is seen.
        shot(3.0, 4.0, 10.0, 1'b1, -1.0, 0.0, 120.0, 4.0, "START while busy");
        plain_shot(3.0, 4.0, 11.0, "after an overrun");
        shot(-8.0, 4.0, 18.0, 1'b1, -1.0, 0.0, 200.0, 1.0, "START while busy");
        shot(-8.0, 4.0, 18.0, 1'b1, -1.0, 0.0, 290.0, 4.0, "START while busy, 38 ns before DONE");
        plain_shot(-8.0, 4.0, 18.0, "after an overrun");
        shot(4.0, 1.0, 25.0, 1'b1, -1.0, 0.0, 200.0 - 4.0 - 0.5, 1.0, "START while busy across a CLK edge");
        shot(4.0, 4.0, -1.0, 1'b1, -1.0, 0.0, 150.0, 4.0, "START while busy, no STOP");
        plain_shot(4.0, 4.0, 25.0, "after an overrun");
        shot(4.0, 4.0, 14.0, 1'b1, -1.0, 0.0, 40.0, 4.0, "START before HOLD");
        plain_shot(4.0, 4.0, 14.0, "after a START before HOLD");
        shot(4.0, 1.0, 14.0, 1'b1, -1.0, 0.0, 5.0, 1.0, "START 5 ns after the first");
        shot(-0.3, 0.1, 14.0, 1'b1, -1.0, 0.0, 0.2, 0.1, "START 0.2 ns after the first");
        plain_shot(4.0, 4.0, 14.0, "after a START just after the first");

        // START AT THE END OF A CONVERSION
        // Until CLR falls, one cycle after DONE, and the gating has let go, it ignores START.
        shot(4.0, 4.0, 22.0, 1'b1, -1.0, 0.0, 326.0, 4.0, "START 10 ns before DONE");
        plain_shot(4.0, 4.0, 22.0, "after a START 10 ns before DONE");
        shot(4.0, 4.0, 22.0, 1'b1, -1.0, 0.0, 346.0, 4.0, "START 10 ns after DONE");
        plain_shot(4.0, 4.0, 22.0, "after a START 10 ns after DONE");
        foreach (clear_offsets[i]) begin
            start_around_clear(clear_offsets[i], 6.0 + i, -1.0, -1.0);
            plain_shot(4.0, 4.0, 22.0, "after a START around CLR falling");
        end
        // A further START of the conversion that a START just after the release began, with
        // and without a START lost before CLR fell.
        start_around_clear(5.0, 12.0, 45.0, -1.0);
        start_around_clear(5.0, 12.0, 5.0, -1.0);
        start_around_clear(15.0, 12.0, 10.0, -1.0);
        start_around_clear(2.0, 12.0, 45.0, 10.0);
        start_around_clear(0.1, 12.0, 25.0, 10.0);
        start_around_clear(0.1, 12.0, 80.0, -1.0);
        plain_shot(4.0, 4.0, 22.0, "after a further START");
        start_around_clear(0.1, 9.0, -1.0, -1.0);
        shot(4.0, 1.0, 14.0, 1'b1, -1.0, 0.0, 5.0, 1.0, "START 5 ns after the first, after an ignored START");

        // RESET IN A CONVERSION
        reset_in_conversion(3, "after three decisions");
        plain_shot(-1.0, 4.0, 16.0, "after a reset");
        reset_in_conversion(0, "in hold");
        plain_shot(6.0, 4.0, 16.0, "after a reset");

        // RESET RELEASED AT EVERY PHASE OF CLK
        // Every fifth shot has no STOP, so NORET must rise.
        foreach (release_phases[i]) begin
            reset_release(release_phases[i], 1'b0, -1.0, 1'b0,
                          $sformatf("release %0.2f ns after a rising CLK edge", release_phases[i]));
            plain_shot(-9.5 + 0.9 * i, 4.0, (i % 5 == 4) ? -1.0 : 2.0 + 1.4 * i, "after a reset release");
        end
        reset_release(5.0, 1'b1, -1.0, 1'b0, "release with CLR's register one gated edge late");
        plain_shot(2.0, 4.0, 20.0, "after a late release of CLR");

        // START AFTER THE RELEASE
        // Released 5 ns after an edge, the logic leaves reset on the second edge, 35 ns later,
        // and CLR falls on the third, 55 ns later.
        reset_release(5.0, 1'b0, 30.0, 1'b0, "START 30 ns after the release, still in reset");
        plain_shot(2.0, 4.0, 20.0, "after a START in reset");
        reset_release(5.0, 1'b0, 45.0, 1'b1, "START 45 ns after the release, CLR still high");
        plain_shot(2.0, 4.0, 20.0, "after a START before CLR fell");

        check(analog.late_decisions == 0,
              $sformatf("%0d comparator decisions read before they were made", analog.late_decisions));

        $display("tb_brevflight_system: %0d shots, %0d checks, %0d failures, %0d listed misses",
                 shots, checks, failures, misses);
        $finish;
    end

endmodule
