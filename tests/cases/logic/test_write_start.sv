// Unit test: the rx_deser write start rule, the entries a start moves and the gearbox correction.
`timescale 1ps / 1ps
module test_write_start;
    logic        ck = 1'b0, reset = 1'b1;
    logic [5:0]  edge_code = 6'd0;
    logic [5:0]  dclk_phase = 6'd0;
    logic        start = 1'b0;
    logic        load = 1'b0, forget = 1'b0;
    logic [5:0]  load_value = 6'd0;
    wire  [5:0]  data_code;
    wire  [7:0]  wraps, start_entry, start_fill;
    wire  [1:0]  wphase;
    wire         moved_valid, kept, slip;
    wire signed [7:0] moved;
    wire  [5:0]  alignment;

    data_phase phase (.ck, .reset, .edge_code, .offset(5'd0), .dclk_phase, .start,
                      .data_code, .wraps, .wphase, .start_entry, .start_fill, .moved_valid, .moved);
    word_alignment word_alignment (.ck, .reset, .load, .load_value, .forget, .correct(moved_valid),
                                   .entries(moved), .alignment, .kept, .slip);

    always #500 ck = ~ck;

    int wrong;
    int last_moved;

    always @(posedge ck)
        if (moved_valid)
            last_moved <= int'(moved);

    // The code reaches data_code one word after edge_code
    task automatic go_to(input int code);
        @(negedge ck);
        edge_code = 6'(code);
        @(negedge ck);
        @(negedge ck);
    endtask

    task automatic pulse_start();
        @(negedge ck);
        start = 1'b1;
        @(negedge ck);
        start = 1'b0;
        @(negedge ck);
        @(negedge ck);
    endtask

    // Steps of one code from the present code, count codes up (or down when negative)
    task automatic walk(input int count);
        int code = int'(edge_code);
        for (int i = 0; i < (count < 0 ? -count : count); i++) begin
            code = ((code + (count < 0 ? -1 : 1)) % 64 + 64) % 64;
            @(negedge ck);
            edge_code = 6'(code);
        end
        @(negedge ck);
        @(negedge ck);
    endtask

    // Known answers: data code, dclk phase, P, fill in codes
    int cases [8][4] = '{'{0, 0, 3, 96}, '{15, 0, 3, 81}, '{16, 0, 0, 144}, '{31, 0, 0, 129},
                         '{32, 0, 1, 128}, '{63, 0, 2, 97}, '{40, 37, 3, 83}, '{20, 50, 3, 90}};
    int taps;

    initial begin
        #1700 reset = 1'b0;
        @(negedge ck);

        // START RULE at eight known points
        wrong = 0;
        for (int i = 0; i < 8; i++) begin
            dclk_phase = 6'(cases[i][1]);
            go_to(cases[i][0]);
            pulse_start();
            if (int'(wphase) != cases[i][2] || int'(start_fill) != cases[i][3]) begin
                wrong++;
                $display("code %0d phase %0d: P %0d fill %0d, expected %0d and %0d", cases[i][0], cases[i][1],
                         wphase, start_fill, cases[i][2], cases[i][3]);
            end
        end
        if (wrong == 0)
            $display("pass: logic_write_start_rule_known");
        else
            $display("fail: logic_write_start_rule_known: %0d of 8 wrong", wrong);

        // Every code at dclk phase 21: dclk samples the tap 16 to 31 codes after it rises
        wrong = 0;
        dclk_phase = 6'd21;
        for (int c = 0; c < 64; c++) begin
            go_to(c);
            pulse_start();
            taps = ((c + 21 - 16 * int'(wphase)) % 64 + 64) % 64;
            if (taps < 16 || taps > 31)
                wrong++;
        end
        if (wrong == 0)
            $display("pass: logic_write_start_rule_every_code");
        else
            $display("fail: logic_write_start_rule_every_code: %0d of 64 codes sample the tap outside 16..31", wrong);

        // ENTRIES MOVED: from code 20 (u = 4, entry 0) 94 codes up to code 50 after one wrap
        // (u = 98, entry 1), then 130 down to code 48 after two wraps back (u = -32, entry -1)
        wrong = 0;
        dclk_phase = 6'd0;
        go_to(20);
        pulse_start();
        if (start_entry != 8'd0)
            wrong++;
        @(negedge ck);
        load_value = 6'd20;
        load = 1'b1;
        @(negedge ck);
        load = 1'b0;
        walk(94);
        pulse_start();
        if (data_code != 6'd50 || wraps != 8'd1 || start_entry != 8'd1 || last_moved != 1 || alignment != 6'd24)
            wrong++;
        $display("later: code %0d wraps %0d entry %0d moved %0d alignment %0d", data_code, $signed(wraps),
                 $signed(start_entry), last_moved, alignment);
        walk(-130);
        pulse_start();
        if (data_code != 6'd48 || wraps != 8'hFF || start_entry != 8'hFF || last_moved != -2 || alignment != 6'd16)
            wrong++;
        $display("earlier: code %0d wraps %0d entry %0d moved %0d alignment %0d", data_code, $signed(wraps),
                 $signed(start_entry), last_moved, alignment);
        if (wrong == 0 && kept && !slip)
            $display("pass: logic_write_start_entries_and_correction");
        else
            $display("fail: logic_write_start_entries_and_correction: %0d wrong, kept %b slip %b", wrong, kept, slip);

        // A correction beyond 0..47 drops the kept alignment and flags a slip; without one nothing moves
        wrong = 0;
        @(negedge ck);
        load_value = 6'd44;
        load = 1'b1;
        @(negedge ck);
        load = 1'b0;
        walk(70);
        pulse_start();
        if (last_moved != 1 || alignment != 6'd44 || kept || !slip)
            wrong++;
        walk(70);
        pulse_start();
        if (last_moved != 1 || alignment != 6'd44 || kept)
            wrong++;
        @(negedge ck);
        load_value = 6'd5;
        load = 1'b1;
        @(negedge ck);
        load = 1'b0;
        walk(-150);
        pulse_start();
        if (last_moved != -2 && last_moved != -3)
            wrong++;
        if (alignment != 6'd5 || kept || !slip)
            wrong++;
        if (wrong == 0)
            $display("pass: logic_write_start_correction_limits");
        else
            $display("fail: logic_write_start_correction_limits: %0d wrong, alignment %0d kept %b slip %b moved %0d",
                     wrong, alignment, kept, slip, last_moved);

        // Forgetting on a stopped training: no correction afterwards
        wrong = 0;
        @(negedge ck);
        load_value = 6'd30;
        load = 1'b1;
        @(negedge ck);
        load = 1'b0;
        forget = 1'b1;
        @(negedge ck);
        forget = 1'b0;
        walk(64);
        pulse_start();
        if (alignment != 6'd30 || kept)
            wrong++;
        if (wrong == 0)
            $display("pass: logic_write_start_forget");
        else
            $display("fail: logic_write_start_forget: alignment %0d kept %b", alignment, kept);
        $finish;
    end
endmodule
