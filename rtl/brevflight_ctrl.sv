// Conversion sequencer and SAR register of the brevflight time-to-digital converter.
// The 100 ps precision sets the tick of the co-simulation. ngspice can step back by a few
// picoseconds after a rejected time step, which a finer tick reports as a time reversal.
`timescale 1ns/100ps

module brevflight_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,      // pin, only for OVERRUN
    input  logic       STARTED,    // gating START flip-flop, asynchronous
    input  logic       STOPPED,    // gating STOP flip-flop, asynchronous
    input  logic       CMP,
    output logic       HOLD,
    output logic       INT_RST,
    output logic       CLR,
    output logic       SAMPLE,
    output logic [9:0] B,
    output logic       CMP_CLK,
    output logic [9:0] CODE,
    output logic       DONE,
    output logic       NORET,
    output logic       OVERRUN
);

    typedef enum logic [2:0] {
        IDLE,
        RECOVER,
        WAIT,
        SETTLE,
        TRACK,
        CONVERT,
        FINISH
    } state_t;

    state_t     state;
    logic [9:0] trial;        // one-hot bit under decision
    logic       decide;
    logic       started_meta, started_sync;
    logic       busy;         // HOLD to the idle return
    logic       start_caught, start_meta, start_sync;
    logic       stopped_meta, stopped_sync;
    logic       gate_enable, gate_open, gclk;
    logic       decide_open;

    // STARTED SYNCHRONISER, FREE CLOCK
    // STARTED is synchronised rather than the pin, because a 4 ns START pulse
    // falls between two CLK edges in most shots.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            started_meta <= 1'b0;
            started_sync <= 1'b0;
        end else begin
            started_meta <= STARTED;
            started_sync <= started_meta;
        end

    // CLOCK GATE
    // The latch is transparent while CLK is low, so gclk has no glitch.
    assign gate_enable = started_sync | (state != IDLE);

    always_latch
        if (!RST_N)
            gate_open <= 1'b0;
        else if (!CLK)
            gate_open <= gate_enable;

    assign gclk = CLK & gate_open;

    // START WHILE BUSY
    // A START pulse can fall between two CLK edges, so its edge is caught by a
    // flip-flop of its own, which is held clear while the sequencer is not busy.
    always_ff @(posedge START or negedge busy)
        if (!busy)
            start_caught <= 1'b0;
        else
            start_caught <= 1'b1;

    // PIN SYNCHRONISERS, GATED CLOCK
    // Both chains are flushed before they are read, at HOLD and after it.
    always_ff @(posedge gclk or negedge RST_N)
        if (!RST_N) begin
            start_meta   <= 1'b0;
            start_sync   <= 1'b0;
            stopped_meta <= 1'b0;
            stopped_sync <= 1'b0;
        end else begin
            start_meta   <= start_caught;
            start_sync   <= start_meta;
            stopped_meta <= STOPPED;
            stopped_sync <= stopped_meta;
        end

    // SEQUENCER
    // Reset leaves the sequencer in FINISH with CLR and INT_RST high, so the
    // first clock after RST_N releases the gating and the integrator.
    always_ff @(posedge gclk or negedge RST_N)
        if (!RST_N) begin
            state   <= FINISH;
            busy    <= 1'b0;
            HOLD    <= 1'b0;
            INT_RST <= 1'b1;
            CLR     <= 1'b1;
            SAMPLE  <= 1'b1;
            decide  <= 1'b0;
            trial   <= '0;
            B       <= '0;
            CODE    <= '0;
            DONE    <= 1'b0;
            NORET   <= 1'b0;
            OVERRUN <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (started_sync)
                        state <= RECOVER;

                // One cycle more before HOLD, so the sample-and-hold has recovered
                // from the ramp when it opens, 60 ns after the longest interval.
                RECOVER:
                    state <= WAIT;

                WAIT: begin
                    busy    <= 1'b1;
                    HOLD    <= 1'b1;
                    DONE    <= 1'b0;
                    OVERRUN <= 1'b0;
                    state   <= SETTLE;
                end

                // Second cycle of the DAC's sampling.
                SETTLE:
                    state <= TRACK;

                TRACK: begin
                    SAMPLE <= 1'b0;
                    decide <= 1'b1;
                    trial  <= 10'b10_0000_0000;
                    B      <= 10'b10_0000_0000;
                    NORET  <= !stopped_sync;   // STOPPED as it was at the HOLD edge
                    state  <= CONVERT;
                end

                // The sample-and-hold returns to track one cycle after the DAC
                // has sampled, so it settles long before the next START. The
                // integrator and the gating are reset only then, because the
                // reset's slew moves PBIAS, which the hold amplifier shares.
                CONVERT: begin
                    if (trial[9]) begin
                        HOLD    <= 1'b0;
                        INT_RST <= 1'b1;
                        CLR     <= 1'b1;
                    end
                    B <= (B & ~trial) | (CMP ? trial : '0) | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        CODE   <= (B & ~trial) | (CMP ? trial : '0);
                        DONE   <= 1'b1;
                        decide <= 1'b0;
                        state  <= FINISH;
                    end
                end

                // The DAC tracks HELD with its top plate at VCM while idle, so a
                // sampling never starts from the charge of the previous code.
                FINISH: begin
                    busy    <= 1'b0;
                    INT_RST <= 1'b0;
                    CLR     <= 1'b0;
                    SAMPLE  <= 1'b1;
                    B       <= '0;
                    state   <= IDLE;
                end

                default:
                    state <= FINISH;
            endcase

            if (busy && start_sync)
                OVERRUN <= 1'b1;
        end

    // COMPARATOR CLOCK
    // A latch transparent while CLK is high holds the decision enable, so
    // CMP_CLK follows the low half of CLK without a glitch at either edge.
    always_latch
        if (!RST_N)
            decide_open <= 1'b0;
        else if (CLK)
            decide_open <= decide;

    assign CMP_CLK = !CLK & decide_open;

endmodule

// Flat ports for d_cosim, one input and one output vector in a fixed order.
module brevflight_ctrl_cosim (
    input  logic [5:0]  in_bits,
    output logic [27:0] out_bits
);

    brevflight_ctrl core (
        .CLK     (in_bits[5]),
        .RST_N   (in_bits[4]),
        .START   (in_bits[3]),
        .STARTED (in_bits[2]),
        .STOPPED (in_bits[1]),
        .CMP     (in_bits[0]),
        .HOLD    (out_bits[27]),
        .INT_RST (out_bits[26]),
        .CLR     (out_bits[25]),
        .SAMPLE  (out_bits[24]),
        .CMP_CLK (out_bits[23]),
        .B       (out_bits[22:13]),
        .CODE    (out_bits[12:3]),
        .DONE    (out_bits[2]),
        .NORET   (out_bits[1]),
        .OVERRUN (out_bits[0])
    );

endmodule
