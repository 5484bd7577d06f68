// Unit test: offset_cal on eight behavioural slicers, with and without noise, in range and past it.
`timescale 1ps / 1ps
module test_offset_cal;
    logic        ck = 1'b0;
    logic        reset = 1'b1;
    logic        start = 1'b0;
    logic [15:0] raw_data = 16'd0, raw_edge = 16'd0;
    logic [1:0]  sel = 2'd0;
    wire  [39:0] trims;
    wire         busy, done;
    wire  [7:0]  failed;

    offset_cal dut (.ck, .reset, .start, .raw_data, .raw_edge, .sel, .trims, .busy, .done, .failed);

    always #500 ck = ~ck;

    localparam int STEP_UV = 2700;           // trim step

    int offsets_uv [8];
    int noise_uv;
    logic [7:0] toggling = 8'd0;             // slicers that alternate their decisions
    logic [7:0] toggle_state = 8'd0;
    int seed = 11;                           // fixed noise seed
    int words;

    function automatic int trim(input int k);
        return int'(trims[5 * k +: 5]);
    endfunction

    // A slicer decides high when its input-referred offset plus its trim shift and noise is above zero
    function automatic logic decide(input int k);
        int noise = noise_uv == 0 ? 0 : $dist_normal(seed, 0, noise_uv);
        if (toggling[k]) begin
            toggle_state[k] = !toggle_state[k];
            return toggle_state[k];
        end
        return offsets_uv[k] + (trim(k) - 16) * STEP_UV + noise > 0;
    endfunction

    task automatic calibrate();
        @(negedge ck);
        start = 1'b1;
        @(negedge ck);
        start = 1'b0;
        words = 1;
        while (!done && words < 1000) begin
            // Raw bit j came from slicer (j + 1 - sel) mod 4 of its group
            for (int j = 0; j < 16; j++) begin
                raw_data[j] = decide((j + 1 - sel + 4) % 4);
                raw_edge[j] = decide(4 + (j + 1 - sel + 4) % 4);
            end
            @(negedge ck);
            words++;
        end
    endtask

    // Residual after trim, in uV
    function automatic int residual(input int k);
        return offsets_uv[k] + (trim(k) - 16) * STEP_UV;
    endfunction

    int bad;

    initial begin
        #1200 reset = 1'b0;

        // QUIET, IN RANGE: each residual within one step below zero
        offsets_uv = '{-30000, -10500, -1000, 400, 5000, 12200, 25000, 39000};
        noise_uv = 0;
        sel = 2'd0;
        calibrate();
        bad = 0;
        for (int k = 0; k < 8; k++)
            if (residual(k) > 0 || residual(k) <= -STEP_UV)
                bad++;
        if (done && bad == 0 && failed == 8'd0 && words <= 256)
            $display("pass: logic_offset_cal_quiet (%0d words)", words);
        else
            $display("fail: logic_offset_cal_quiet: %0d residuals off, failed %b, done %b after %0d words",
                     bad, failed, done, words);

        // NOISY, OFFSETS BETWEEN STEPS: 2 mV rms, every slicer passes within 1.5 steps (S6)
        offsets_uv = '{1350, -1350, 0, 6750, -6750, 20250, -33750, 37800};
        noise_uv = 2000;
        sel = 2'd2;
        calibrate();
        bad = 0;
        for (int k = 0; k < 8; k++)
            if (residual(k) > 3 * STEP_UV / 2 || residual(k) < -3 * STEP_UV / 2)
                bad++;
        if (done && bad == 0 && failed == 8'd0)
            $display("pass: logic_offset_cal_noisy_between_steps");
        else
            $display("fail: logic_offset_cal_noisy_between_steps: %0d residuals off, failed %b", bad, failed);

        // PAST THE RANGE: slicers 2 and 5 stay one-sided at their rails and fail; slicer 0 ends
        // at trim 0 and slicer 1 at 30 with their decisions two-sided, and pass
        offsets_uv = '{43000, -40000, 60000, 0, 1000, -60000, 2000, -3000};
        noise_uv = 0;
        sel = 2'd1;
        calibrate();
        if (done && failed == 8'b0010_0100 && trim(2) == 0 && trim(5) == 31 && trim(0) == 0 && trim(1) == 30)
            $display("pass: logic_offset_cal_failures_at_rails");
        else
            $display("fail: logic_offset_cal_failures_at_rails: failed %b, trims %0d %0d %0d %0d", failed,
                     trim(0), trim(1), trim(2), trim(5));

        // EXACTLY HALF HIGH at every trim: 32 of 64 clears each bit, so the trim ends at 0,
        // and its decisions are two-sided, so the slicer passes
        offsets_uv = '{0, 0, 0, 0, 0, 0, 0, 0};
        toggling = 8'b0000_1000;
        sel = 2'd3;
        calibrate();
        if (done && failed == 8'd0 && trim(3) == 0 && trim(0) == 16)
            $display("pass: logic_offset_cal_half_high_clears");
        else
            $display("fail: logic_offset_cal_half_high_clears: trim %0d, failed %b", trim(3), failed);
        $finish;
    end
endmodule
