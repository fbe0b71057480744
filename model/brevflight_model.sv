// Real-number model of the brevflight analog path: discriminators, gating, ramp, hold, DAC and comparator.
`timescale 1ns/1ps

module brevflight_model (
    input  logic       START,
    input  logic       FE_OUT,     // front-end pulse, as a logic level
    input  logic       STOP_EXT,
    input  logic       EXT_SEL,
    input  logic       CLK,
    input  logic       HOLD,
    input  logic       INT_RST,
    input  logic       CLR,
    input  logic       SAMPLE,
    input  logic [9:0] B,
    input  logic       CMP_CLK,
    output logic       STARTED,
    output logic       STOPPED,
    output logic       CMP
);

    // FIXED DELAYS
    // The START and STOP paths are matched, so their delay cancels in the interval. It
    // still decides which CLK edge first sees STARTED, and the comparator's delay decides
    // how much of the low CLK phase is left for the logic.
    localparam real GATE_DELAY_NS = 0.35;
    localparam real DECISION_DELAY_NS = 0.5;

    // PARAMETERS FROM THE BLOCK BENCHES
    real slope_v_per_ns;       // held voltage per ns of ramp, at zero interval
    real curvature_v_per_ns2;  // bow of the held voltage over the interval
    real pedestal_v;           // held voltage at zero interval
    real droop_v_per_ns;       // signed drift of HELD while the hold amplifier holds
    real comp_offset_v;        // INP - INN where the decision changes, every bit at VREFN
    real comp_offset_span_v;   // rise of that threshold with every bit at VREFP
    real sample_offset_v;      // top plate less the reference plate, left by sampling HELD
    real attenuation;          // top-plate step over the bottom-plate step
    real weight [10];          // bit weights in units, 1023 in all
    real vrefp_v, vrefn_v, vcm_v;

    // PARAMETER FILE
    // One "name value" pair a line, as the model bench writes it from its block benches.
    // Each name must appear exactly once.
    function automatic int parameter_index(input string name);
        string names [21];
        names[0] = "slope_v_per_ns";
        names[1] = "pedestal_v";
        names[2] = "droop_v_per_ns";
        names[3] = "comp_offset_v";
        names[4] = "sample_offset_v";
        names[5] = "attenuation";
        names[6] = "vrefp_v";
        names[7] = "vrefn_v";
        names[8] = "vcm_v";
        names[9] = "curvature_v_per_ns2";
        names[10] = "comp_offset_span_v";
        for (int k = 0; k < 10; k++)
            names[11 + k] = $sformatf("weight%0d", k);
        for (int i = 0; i < 21; i++)
            if (name == names[i])
                return i;
        return -1;
    endfunction

    initial begin : load
        real value [21];
        bit [20:0] seen;
        string path, name;
        real number;
        int handle, index;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "brevflight_model: no +model_params=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "brevflight_model: cannot open %s", path);
        seen = '0;
        while ($fscanf(handle, "%s %f\n", name, number) == 2) begin
            index = parameter_index(name);
            if (index < 0 || seen[index])
                $fatal(1, "brevflight_model: unknown or repeated parameter %s in %s", name, path);
            value[index] = number;
            seen[index] = 1'b1;
        end
        if (!$feof(handle))
            $fatal(1, "brevflight_model: unreadable line in %s", path);
        $fclose(handle);
        if (seen != '1)
            $fatal(1, "brevflight_model: parameters missing from %s (%b)", path, seen);

        slope_v_per_ns = value[0];
        pedestal_v = value[1];
        droop_v_per_ns = value[2];
        comp_offset_v = value[3];
        sample_offset_v = value[4];
        attenuation = value[5];
        vrefp_v = value[6];
        vrefn_v = value[7];
        vcm_v = value[8];
        curvature_v_per_ns2 = value[9];
        comp_offset_span_v = value[10];
        for (int k = 0; k < 10; k++)
            weight[k] = value[11 + k];
    end

    // DISCRIMINATORS AND SELECT
    logic stop_selected;
    assign stop_selected = EXT_SEL ? STOP_EXT : FE_OUT;

    // GATING
    // CLR holds both flip-flops clear. STOP counts only once START has, so an early STOP
    // leaves the ramp running. The window follows the pins' edges, and STARTED and STOPPED
    // follow it by the gating's delay.
    logic window_started, window_stopped;

    always @(posedge START or posedge CLR)
        if (CLR)
            window_started <= 1'b0;
        else
            window_started <= 1'b1;

    always @(posedge stop_selected or posedge CLR)
        if (CLR)
            window_stopped <= 1'b0;
        else if (window_started)
            window_stopped <= 1'b1;

    assign #(GATE_DELAY_NS) STARTED = window_started;
    assign #(GATE_DELAY_NS) STOPPED = window_stopped;

    // RAMP
    // The integrator leaves reset once START has arrived and INT_RST is low, and ramps until
    // STOP. Without STOP it runs until HOLD samples it. The ramp bound's level lies above the
    // DAC's full scale, so such a shot reads 1023 either way.
    logic ramp_running;
    real ramp_from_ns, ramp_ns;

    assign ramp_running = window_started && !window_stopped && !INT_RST;

    always @(posedge ramp_running)
        ramp_from_ns = $realtime;

    always @(negedge ramp_running or posedge CLR)
        if (CLR)
            ramp_ns = 0.0;
        else
            ramp_ns += $realtime - ramp_from_ns;

    // HOLD AND SAMPLING
    // held = pedestal + slope * ramp + curvature * ramp^2 + droop * (time from HOLD to the end of sampling)
    real hold_at_ns, ramp_at_hold_ns;
    real held_v;               // HELD as the DAC samples it
    int  expected_code;        // what a settled, noiseless SAR finds from held_v

    always @(posedge HOLD) begin
        hold_at_ns = $realtime;
        ramp_at_hold_ns = ramp_ns + (ramp_running ? $realtime - ramp_from_ns : 0.0);
        held_v = pedestal_v + slope_v_per_ns * ramp_at_hold_ns + curvature_v_per_ns2 * ramp_at_hold_ns * ramp_at_hold_ns;
    end

    always @(negedge SAMPLE)
        if (HOLD) begin
            held_v += droop_v_per_ns * ($realtime - hold_at_ns);
            expected_code = sar_search(held_v);
        end

    // DAC AND COMPARATOR
    // top = VCM + sampling offset + attenuation * (DAC level - HELD), where VCM stands for the
    // reference plate, which samples VCM with the array. CMP keeps the bit under trial when the
    // top plate lies below the reference plate by more than the comparator's threshold, which
    // rises with the share of the array on VREFP:
    // threshold = offset + offset span * (DAC level - VREFN) / (VREFP - VREFN).
    function automatic real dac_level(input logic [9:0] bits);
        real level = vrefn_v;
        for (int k = 0; k < 10; k++)
            if (bits[k])
                level += weight[k] * (vrefp_v - vrefn_v) / 1024.0;
        return level;
    endfunction

    function automatic logic decision(input real held, input logic [9:0] bits);
        real level = dac_level(bits);
        real top = vcm_v + sample_offset_v + attenuation * (level - held);
        real threshold = comp_offset_v + comp_offset_span_v * (level - vrefn_v) / (vrefp_v - vrefn_v);
        return (vcm_v - top) > threshold;
    endfunction

    function automatic int sar_search(input real held);
        logic [9:0] bits = '0;
        for (int k = 9; k >= 0; k--) begin
            bits[k] = 1'b1;
            if (!decision(held, bits))
                bits[k] = 1'b0;
        end
        return bits;
    endfunction

    real decided_at_ns = 0.0;

    always @(posedge CMP_CLK) begin
        decided_at_ns = $realtime + DECISION_DELAY_NS;
        CMP <= #(DECISION_DELAY_NS) decision(held_v, B);
    end

    // LATE DECISIONS
    // The logic reads CMP on the rising CLK edge that ends the comparator's phase.
    int late_decisions = 0;

    always @(posedge CLK)
        if (decided_at_ns > $realtime) begin
            late_decisions++;
            $error("brevflight_model: CMP read %.2f ns before its decision", decided_at_ns - $realtime);
        end

endmodule
