// Unit test: capture select rule for every transition phase, and its hysteresis while the code drifts.
`timescale 1ps / 1ps
module test_capture_select;
    logic       ck = 1'b0;
    logic       reset = 1'b1;
    logic [5:0] data_code = 6'd0;
    logic [5:0] sel_phase = 6'd5;
    logic [5:0] clock_to_q = 6'd8;
    logic [5:0] guard = 6'd16;
    logic       freeze = 1'b0, recentre = 1'b0, override = 1'b0;
    logic [1:0] override_sel = 2'd0;
    wire  [1:0] sel;
    wire        step_up, step_down;

    capture_select dut (.ck, .reset, .data_code, .sel_phase, .clock_to_q, .guard, .freeze, .recentre,
                        .override, .override_sel, .sel, .step_up, .step_down);

    always #500 ck = ~ck;

    // Capture after the slicer's transition, in codes of 250/64 ps
    function automatic int capture_after(input int code, input int select);
        return ((16 * select - (code + 5 + 8)) % 64 + 64) % 64;
    endfunction

    int outside_rule = 0;
    int ups = 0, downs = 0, outside_guard = 0, steps_while_inside = 0, wrong_way = 0;
    int previous_sel;

    initial begin
        #1200 reset = 1'b0;

        // RULE: capture 24 to 40 codes (94 to 156 ps) after the transition, for every code
        recentre = 1'b1;
        for (int c = 0; c < 64; c++) begin
            @(negedge ck);
            data_code = 6'(c);
            @(negedge ck);
            if (capture_after(c, sel) < 24 || capture_after(c, sel) > 40)
                outside_rule++;
        end
        recentre = 1'b0;
        if (outside_rule == 0)
            $display("pass: logic_capture_select_rule (64 codes)");
        else
            $display("fail: logic_capture_select_rule: %0d codes captured outside 24..40", outside_rule);

        // HYSTERESIS: two turns up, then two down, one code a word. A turn of 64 codes
        // is four steps, so 128 codes take 7 or 8 by where the band starts.
        previous_sel = sel;
        for (int i = 0; i < 256; i++) begin
            @(negedge ck);
            data_code = i < 128 ? data_code + 6'd1 : data_code - 6'd1;
            @(negedge ck);
            ups += step_up;
            downs += step_down;
            wrong_way += i < 128 ? step_down : step_up;
            if (capture_after(data_code, sel) < 16 || capture_after(data_code, sel) > 48)
                outside_guard++;
            if (sel != previous_sel && capture_after(data_code, previous_sel) >= 16
                && capture_after(data_code, previous_sel) <= 48)
                steps_while_inside++;
            previous_sel = sel;
        end
        if (ups >= 7 && ups <= 8 && downs >= 7 && downs <= 8 && wrong_way == 0 && outside_guard == 0
            && steps_while_inside == 0)
            $display("pass: logic_capture_select_hysteresis (%0d steps up, %0d down)", ups, downs);
        else
            $display("fail: logic_capture_select_hysteresis: %0d up, %0d down, %0d the wrong way, %0d outside the guard, %0d early changes",
                     ups, downs, wrong_way, outside_guard, steps_while_inside);

        // FREEZE holds sel through a 16-code move
        @(negedge ck);
        recentre = 1'b1;
        @(negedge ck);
        recentre = 1'b0;
        freeze = 1'b1;
        previous_sel = sel;
        ups = 0;
        downs = 0;
        for (int i = 0; i < 24; i++) begin
            @(negedge ck);
            data_code = data_code + 6'd1;
            ups += step_up;
            downs += step_down;
        end
        freeze = 1'b0;
        if (sel == previous_sel && ups == 0 && downs == 0)
            $display("pass: logic_capture_select_freeze");
        else
            $display("fail: logic_capture_select_freeze: sel moved");
        $finish;
    end
endmodule
