`timescale 1ns/1ps

module tb_brevflight_ctrl;

    localparam real PERIOD = 20.0;
    localparam real VREFN = 0.343;
    localparam real FULL_SCALE = 0.512;
    localparam real GATING_DELAY = 0.3;   // START or CLR to the gating outputs
    localparam real COMPARATOR_DELAY = 0.4;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       START = 1'b0;
    logic       STOP = 1'b0;
    logic       STARTED = 1'b0;
    logic       STOPPED = 1'b0;
    logic       CMP = 1'b0;
    logic       HOLD, INT_RST, CLR, SAMPLE, CMP_CLK, DONE, NORET, OVERRUN;
    logic [9:0] B, CODE;

    real vin = 0.0;
    int  passed = 0;
    int  failed = 0;

    brevflight_ctrl dut (.*);

    always #(PERIOD / 2) CLK = !CLK;

    // CHECK HELPERS
    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input real value, input real target);
        return (value > target - 0.01) && (value < target + 0.01);
    endfunction

    // Icarus returns 1 from $isunknown of a concatenation, so the outputs are
    // gathered into one vector and reduced instead.
    function automatic bit has_unknown(input logic [27:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    function automatic logic [9:0] ideal_code(input real level);
        real steps;
        steps = (level - VREFN) / FULL_SCALE * 1024.0;
        if (steps < 0.0)
            return 10'd0;
        if (steps >= 1023.0)
            return 10'd1023;
        return 10'(int'($floor(steps)));
    endfunction

    function automatic real code_level(input int code);
        return VREFN + (code + 0.5) * FULL_SCALE / 1024.0;
    endfunction

    // GATING STAND-IN
    // Both flip-flops are held clear while CLR is high, as in the transistor gating.
    always @(posedge START)
        if (!CLR)
            STARTED <= #(GATING_DELAY) 1'b1;

    always @(posedge STOP)
        if (!CLR && STARTED)
            STOPPED <= #(GATING_DELAY) 1'b1;

    always @(posedge CLR) begin
        STARTED <= #(GATING_DELAY) 1'b0;
        STOPPED <= #(GATING_DELAY) 1'b0;
    end

    // COMPARATOR STAND-IN
    // The output is latched at CMP_CLK and kept until the next decision.
    function automatic real dac_level(input logic [9:0] bits);
        return VREFN + bits / 1024.0 * FULL_SCALE;
    endfunction

    always @(posedge CMP_CLK)
        CMP <= #(COMPARATOR_DELAY) (vin > dac_level(B));

    // EDGE TIMES
    realtime start_time, hold_rise, hold_fall, int_rst_rise, int_rst_fall;
    realtime clr_rise, clr_fall, sample_rise, sample_fall, done_rise, done_fall;
    realtime cmp_clk_rise;
    int      cmp_clk_pulses = 0;
    int      idle_clock_edges = 0;
    logic [9:0] b_after_sample;
    bit      reset_done = 1'b0;

    always @(posedge HOLD)    hold_rise = $realtime;
    always @(negedge HOLD)    hold_fall = $realtime;
    always @(posedge INT_RST) int_rst_rise = $realtime;
    always @(negedge INT_RST) int_rst_fall = $realtime;
    always @(posedge CLR)     clr_rise = $realtime;
    always @(negedge CLR)     clr_fall = $realtime;
    always @(posedge SAMPLE)  sample_rise = $realtime;
    always @(posedge DONE)    done_rise = $realtime;
    always @(negedge DONE)    done_fall = $realtime;

    always @(negedge SAMPLE) begin
        sample_fall = $realtime;
        #1 b_after_sample = B;
    end

    always @(posedge CMP_CLK) begin
        cmp_clk_rise = $realtime;
        cmp_clk_pulses++;
        if (RST_N)
            check(CLK === 1'b0, "CMP_CLK rises only while CLK is low");
    end

    always @(negedge CMP_CLK)
        if (RST_N) begin
            check(CLK === 1'b1, "CMP_CLK falls with the CLK rising edge");
            check(near($realtime - cmp_clk_rise, PERIOD / 2), "CMP_CLK pulse is half a period");
        end

    always @(posedge dut.gclk)
        if (!HOLD && !dut.started_sync && dut.state == dut.IDLE && RST_N)
            idle_clock_edges++;

    // UNKNOWN OUTPUTS
    // Every CLK edge after reset counts as one check, and only the first miss is printed.
    bit unknown_seen = 1'b0;

    always @(CLK)
        if (reset_done) begin
            if (!has_unknown({HOLD, INT_RST, CLR, SAMPLE, B, CMP_CLK, CODE, DONE, NORET, OVERRUN}))
                passed++;
            else if (!unknown_seen) begin
                unknown_seen = 1'b1;
                check(1'b0, $sformatf("outputs carry no X or Z after reset, %b %b %b %b %b %b %b %b %b %b",
                                      HOLD, INT_RST, CLR, SAMPLE, B, CMP_CLK, CODE, DONE, NORET, OVERRUN));
            end else
                failed++;
        end

    // SHOT
    // START is placed at an offset from a rising CLK edge; stop_ns below zero
    // leaves STOP out, and a second START can be sent while busy.
    task automatic shot(input real offset_ns, input real stop_ns, input real level,
                        input real second_start_ns, input real second_width_ns,
                        input bit expect_overrun);
        bit          expect_noret;
        bit          done_was_high;
        logic [9:0]  expected;
        int          pulses_before;

        expect_noret = (stop_ns < 0.0);
        expected = ideal_code(level);

        @(posedge CLK);
        #(offset_ns);
        vin = level;
        done_was_high = DONE;
        pulses_before = cmp_clk_pulses;
        start_time = $realtime;
        fork
            begin
                START = 1'b1;
                #4 START = 1'b0;
            end
            if (stop_ns >= 0.0) begin
                #(stop_ns);
                STOP = 1'b1;
                #4 STOP = 1'b0;
            end
            if (second_start_ns > 0.0) begin
                #(second_start_ns);
                START = 1'b1;
                #(second_width_ns) START = 1'b0;
            end
        join_none

        @(posedge DONE);
        check(DONE === 1'b1, "DONE rises");
        if (done_was_high)
            check(done_fall == hold_rise, "DONE falls when HOLD rises");
        check(hold_rise - start_time >= 80.0 && hold_rise - start_time <= 100.0,
              $sformatf("HOLD %0.2f ns after START, 80 to 100 ns", hold_rise - start_time));
        check(near(int_rst_rise - sample_fall, PERIOD), "INT_RST one cycle after SAMPLE falls");
        check(near(clr_rise - sample_fall, PERIOD), "CLR one cycle after SAMPLE falls");
        check(sample_rise < hold_rise, "SAMPLE already high when HOLD rises");
        check(near(sample_fall - hold_rise, 2 * PERIOD), "SAMPLE falls two cycles after HOLD");
        check(b_after_sample === 10'b10_0000_0000, "B is 1000000000 after SAMPLE");
        check(cmp_clk_pulses - pulses_before == 10,
              $sformatf("%0d CMP_CLK pulses, 10 expected", cmp_clk_pulses - pulses_before));
        check(done_rise - start_time >= 320.0 && done_rise - start_time <= 360.0,
              $sformatf("DONE %0.2f ns after START, 320 to 360 ns", done_rise - start_time));
        check(STARTED === 1'b0, "STARTED cleared by CLR");
        check(CODE === expected,
              $sformatf("CODE %0d for VIN %0.5f V, %0d expected", CODE, level, expected));
        check(NORET === expect_noret, $sformatf("NORET %b, %b expected", NORET, expect_noret));
        check(OVERRUN === expect_overrun,
              $sformatf("OVERRUN %b, %b expected", OVERRUN, expect_overrun));

        check(near(hold_fall - sample_fall, PERIOD), "HOLD falls one cycle after SAMPLE");
        @(negedge CLR) #0.01;
        check(near(clr_fall - done_rise, PERIOD), "CLR falls one cycle after DONE");
        check(int_rst_fall == clr_fall, "INT_RST falls with CLR");
        check(sample_rise == clr_fall && SAMPLE === 1'b1, "SAMPLE rises with CLR falling and stays high");
        check(B === 10'd0, "B cleared when idle");

        idle_clock_edges = 0;
        repeat (5) @(posedge CLK);
        check(idle_clock_edges == 0, "sequencer clock stopped while idle");
        check(DONE === 1'b1 && CODE === expected, "DONE and CODE kept while idle");
    endtask

    // RESET VALUES
    task automatic check_reset(input string when);
        check(!has_unknown({HOLD, INT_RST, CLR, SAMPLE, B, CMP_CLK, CODE, DONE, NORET, OVERRUN}),
              $sformatf("no X or Z output in reset, %s, %b %b %b %b %b %b %b %b %b %b", when,
                        HOLD, INT_RST, CLR, SAMPLE, B, CMP_CLK, CODE, DONE, NORET, OVERRUN));
        check(CLR === 1'b1 && INT_RST === 1'b1, {"CLR and INT_RST high in reset, ", when});
        check(HOLD === 1'b0 && CMP_CLK === 1'b0, {"HOLD and CMP_CLK low in reset, ", when});
        check(SAMPLE === 1'b1, {"SAMPLE high in reset, so the DAC tracks, ", when});
        check(B === 10'd0 && CODE === 10'd0 && DONE === 1'b0 && NORET === 1'b0 && OVERRUN === 1'b0,
              {"B, CODE and flags cleared in reset, ", when});
    endtask

    initial begin
        int offsets_index;
        static real offsets [4] = '{0.5, 7.3, 12.9, 19.6};
        static int codes [10] = '{0, 1, 14, 341, 511, 512, 682, 1007, 1022, 1023};

        // POWER-UP RESET
        // RST_N starts unknown and falls shortly after time zero, as a pad would.
        #0.5 RST_N = 1'b0;
        repeat (3) @(posedge CLK);
        #1 check_reset("power-up");
        // The release passes the reset synchroniser's two flip-flops first.
        @(negedge CLK) RST_N = 1'b1;
        reset_done = 1'b1;
        repeat (2) @(posedge CLK) #1;
        check(CLR === 1'b1 && INT_RST === 1'b1, "CLR and INT_RST high two clocks after reset");
        @(posedge CLK) #1;
        check(CLR === 1'b0 && INT_RST === 1'b0, "CLR and INT_RST fall three clocks after reset");
        repeat (3) @(posedge CLK);

        // CODES ACROSS THE RANGE
        foreach (codes[i]) begin
            offsets_index = i % 4;
            shot(offsets[offsets_index], 10.0 + 2.0 * i, code_level(codes[i]), -1.0, 0.0, 1'b0);
        end
        shot(3.0, 30.0, 0.300, -1.0, 0.0, 1'b0);
        shot(9.0, 2.0, 0.900, -1.0, 0.0, 1'b0);

        // NO STOP
        shot(4.0, -1.0, 0.950, -1.0, 0.0, 1'b0);
        check(NORET === 1'b1, "NORET kept while idle");
        shot(4.0, 20.0, code_level(600), -1.0, 0.0, 1'b0);

        // START WHILE BUSY
        // The first second START straddles a CLK edge, the next falls between two edges.
        shot(2.0, 10.0, code_level(300), 117.0, 4.0, 1'b1);
        shot(2.0, 10.0, code_level(299), 105.0, 4.0, 1'b1);
        shot(2.0, 10.0, code_level(301), -1.0, 0.0, 1'b0);
        shot(2.0, 10.0, code_level(302), 200.0, 30.0, 1'b1);
        @(posedge CLK) #5;
        START = 1'b1;
        #4 START = 1'b0;
        @(posedge HOLD) #0.5;
        check(OVERRUN === 1'b0, "OVERRUN cleared at the next HOLD");
        @(negedge CLR);
        repeat (3) @(posedge CLK);

        // RESET DURING A DECISION
        @(posedge CLK) #5;
        vin = code_level(700);
        START = 1'b1;
        #4 START = 1'b0;
        @(posedge CMP_CLK) #2;
        RST_N = 1'b0;
        reset_done = 1'b0;
        #0.1 check_reset("during a decision");
        repeat (2) @(posedge CLK);
        #1 check_reset("during a decision, after two clocks");
        @(negedge CLK) RST_N = 1'b1;
        reset_done = 1'b1;
        repeat (3) @(posedge CLK);
        shot(11.0, 15.0, code_level(777), -1.0, 0.0, 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "brevflight_ctrl testbench failed");
        $finish;
    end

    // WATCHDOG
    initial begin
        #100us;
        $fatal(1, "watchdog expired");
    end

endmodule
