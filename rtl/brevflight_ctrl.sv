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
        CONVERT
    } state_t;

    state_t     state;
    logic [9:0] trial;          // one-hot bit under decision
    logic       decide;
    logic       clear;          // CLR and INT_RST
    logic       released_meta, released;
    logic       started_meta, started_sync;
    logic       start_seen, clear_late, blocked_lost;
    logic       repeat_caught, repeat_meta, repeat_sync;
    logic       blocked_caught, blocked_meta, blocked_sync;
    logic       stopped_meta, stopped_sync;
    logic       gate_enable, gate_open, gclk;
    logic       decide_open;

    // One register drives both, so a late release can never leave one of them set.
    assign CLR     = clear;
    assign INT_RST = clear;

    // RESET SYNCHRONISER, FREE CLOCK
    // Every other register and both latches take their reset from released. RST_N clears
    // it at once, and it rises on a CLK edge, so the flow times the release like data.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            released_meta <= 1'b0;
            released      <= 1'b0;
        end else begin
            released_meta <= 1'b1;
            released      <= released_meta;
        end

    // STARTED SYNCHRONISER, FREE CLOCK
    // STARTED is synchronised rather than the pin, because a 4 ns START pulse
    // falls between two CLK edges in most shots.
    always_ff @(posedge CLK or negedge released)
        if (!released) begin
            started_meta <= 1'b0;
            started_sync <= 1'b0;
        end else begin
            started_meta <= STARTED;
            started_sync <= started_meta;
        end

    // START WHILE THE GATING IGNORES IT
    // The gating takes one START between CLR falling and rising again. start_seen is set by
    // the first of them, so any START while it is set, or once STARTED is synchronised, is
    // one that the gating could not take and belongs to the running shot (repeat_caught). A
    // START while CLR is high, or in the half cycle after CLR falls, before the gating has
    // surely let go, belongs to the shot that has just ended (blocked_caught). Each catcher
    // is cleared only by its own synchroniser: repeat_caught's on gclk, which runs from two
    // cycles after STARTED until CLR falls, and blocked_caught's on the free CLK, because the
    // gated clock stops in the cycle after CLR falls.
    //
    // A START just after CLR falls can set start_seen while the gating still ignores it. It
    // then raises OVERRUN as a blocked START with no conversion after it (blocked_lost), and
    // start_seen is cleared, so that the next shot's own START does not count as a second.
    logic seen_clear, repeat_clear_n, blocked_clear_n;

    assign seen_clear      = clear | blocked_lost;
    assign repeat_clear_n  = released & !repeat_sync;
    assign blocked_clear_n = released & !blocked_sync;

    always_ff @(posedge START or posedge seen_clear)
        if (seen_clear)
            start_seen <= 1'b0;
        else
            start_seen <= 1'b1;

    always_ff @(posedge START or negedge repeat_clear_n)
        if (!repeat_clear_n)
            repeat_caught <= 1'b0;
        else
            repeat_caught <= repeat_caught | start_seen | started_sync;

    always_ff @(posedge START or negedge blocked_clear_n)
        if (!blocked_clear_n)
            blocked_caught <= 1'b0;
        else
            blocked_caught <= blocked_caught | clear | clear_late;

    always_ff @(posedge CLK or negedge released)
        if (!released) begin
            blocked_meta <= 1'b0;
            blocked_sync <= 1'b0;
        end else begin
            blocked_meta <= blocked_caught;
            blocked_sync <= blocked_meta;
        end

    // CLOCK GATE
    // The latch is transparent while CLK is low, so gclk has no glitch. The clock runs
    // while CLR is high, so every release of CLR happens in IDLE on a gated edge.
    // The reset closes the gate through the latch's input, not its reset, because synthesis
    // builds a reset latch from the enable and the reset would then gate CLK.
    assign gate_enable = released
                         & (started_sync | blocked_sync | blocked_lost | clear | (state != IDLE));

    always_latch
        if (!CLK)
            gate_open <= gate_enable;

    assign gclk = CLK & gate_open;

    // CLR, HALF A CYCLE LATE
    // Transparent while gclk is low, as it is in reset, so it needs no reset of its own.
    always_latch
        if (!gclk)
            clear_late <= clear;

    // SYNCHRONISERS, GATED CLOCK
    // STOPPED's is flushed before it is read, two cycles after HOLD.
    always_ff @(posedge gclk or negedge released)
        if (!released) begin
            stopped_meta <= 1'b0;
            stopped_sync <= 1'b0;
            repeat_meta  <= 1'b0;
            repeat_sync  <= 1'b0;
        end else begin
            stopped_meta <= STOPPED;
            stopped_sync <= stopped_meta;
            repeat_meta  <= repeat_caught;
            repeat_sync  <= repeat_meta;
        end

    always_ff @(posedge gclk or negedge released)
        if (!released)
            blocked_lost <= 1'b0;
        else
            blocked_lost <= blocked_sync & !started_sync;

    // SEQUENCER
    // Reset leaves the sequencer in IDLE with CLR and INT_RST high. IDLE releases them on
    // every gated edge, so a register that leaves reset one edge late only delays it.
    always_ff @(posedge gclk or negedge released)
        if (!released) begin
            state   <= IDLE;
            clear   <= 1'b1;
            HOLD    <= 1'b0;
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
                // The DAC tracks HELD with its top plate at VCM while idle, so a
                // sampling never starts from the charge of the previous code. B clears on
                // the edge where SAMPLE rises, before any START can open the gating. On any
                // later edge its buffers kick the supply by an amount that depends on the
                // last code, while the integrator or the sample-and-hold of the next shot
                // holds its charge.
                IDLE: begin
                    clear  <= 1'b0;
                    SAMPLE <= 1'b1;
                    B      <= '0;
                    if (started_sync)
                        state <= RECOVER;
                end

                // One cycle more before HOLD, so the sample-and-hold has recovered
                // from the ramp when it opens, 60 ns after the longest interval.
                RECOVER:
                    state <= WAIT;

                WAIT: begin
                    HOLD  <= 1'b1;
                    DONE  <= 1'b0;
                    state <= SETTLE;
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
                        HOLD  <= 1'b0;
                        clear <= 1'b1;
                        B[9]  <= CMP;
                    end
                    // The bit under trial takes the decision and the next one is tried.
                    for (int bit_index = 0; bit_index < 9; bit_index++)
                        if (trial[bit_index])
                            B[bit_index] <= CMP;
                        else if (trial[bit_index + 1])
                            B[bit_index] <= 1'b1;
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        CODE   <= {B[9:1], CMP};
                        DONE   <= 1'b1;
                        decide <= 1'b0;
                        state  <= IDLE;
                    end
                end

                default:
                    state <= IDLE;
            endcase

            // OVERRUN
            // Cleared as a conversion leaves IDLE. A blocked START is seen by the fourth
            // gated edge after CLR falls at the latest, and a conversion begun by a START in
            // the half cycle after CLR fell leaves IDLE on the third. A blocked START seen on
            // the edge that leaves IDLE or in RECOVER began this conversion, so it is dropped.
            if (state == IDLE && started_sync)
                OVERRUN <= repeat_sync;
            else if (repeat_sync || (blocked_sync && state != RECOVER))
                OVERRUN <= 1'b1;
        end

    // COMPARATOR CLOCK
    // A latch transparent while CLK is high holds the decision enable, so
    // CMP_CLK follows the low half of CLK without a glitch at either edge.
    always_latch
        if (!released)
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
