// Unit test: training's two write starts, the alignment search's half and the kept alignment at a restart.
`timescale 1ps / 1ps
module test_training_align;
    import acaphi_logic_pkg::*;

    logic        ck = 1'b0, reset = 1'b1, restart = 1'b0;
    logic        align_found = 1'b0;
    logic [5:0]  align_position = 6'd24;
    logic        alignment_kept = 1'b0;
    logic [5:0]  kept_alignment = 6'd24;
    wire  [4:0]  offset, scan_first, scan_last;
    wire  [5:0]  alignment_value;
    wire  [3:0]  state, error_code;
    wire  [15:0] scan_clean;
    wire  [5:0]  probe;
    wire         keep_probe;
    wire  [1:0]  pairing;
    logic [2:0][5:0] balances = '0;
    wire         cal_start, cdr_hold, cdr_tracking, cdr_clear, buffer_start;
    wire         check_seed, check_count, check_clear, pattern_request, alignment_load, aligned;
    wire         done, failed, word_valid, scan_found;

    // Offsets 4..12 are clean
    wire [4:0] word_errors = offset >= 5'd4 && offset <= 5'd12 ? 5'd0 : 5'd1;

    training dut (
        .ck, .reset, .restart, .bias_wait(16'd2), .round_trip(16'd4), .align_timeout(16'd8),
        .offset_setting(5'd8), .pairing_setting(2'd0), .code_steps({16{5'd8}}), .edge_weight(4'd0), .skip_offset_cal(1'b1), .skip_acquire(1'b1), .skip_scan(1'b0),
        .skip_align(1'b0), .cal_start, .cal_done(1'b0), .cal_failed(8'd0), .reversal(1'b0),
        .balances, .cdr_hold, .cdr_tracking, .cdr_clear, .offset, .probe, .keep_probe, .pairing, .buffer_start,
        .word_errors, .check_seed, .check_count, .check_clear,
        .align_found, .align_position, .alignment_kept, .kept_alignment, .pattern_request, .alignment_load,
        .alignment_value, .aligned, .state, .error_code, .done, .failed, .word_valid,
        .scan_clean, .scan_first, .scan_last, .scan_found
    );

    always #500 ck = ~ck;

    // Write starts of one training: the state and offset they came with
    int         starts;
    logic [3:0] start_states [4];
    logic [4:0] start_offsets [4];
    logic       scan_seen;

    always @(posedge ck) begin
        #1;
        if (state == 4'd5)
            scan_seen = 1'b1;
        if (buffer_start) begin
            if (starts < 4) begin
                start_states[starts] = state;
                start_offsets[starts] = offset;
            end
            starts++;
        end
    end

    task automatic train(input logic kept, input logic [5:0] kept_value, input logic [5:0] found_at);
        alignment_kept = kept;
        kept_alignment = kept_value;
        align_position = found_at;
        align_found = 1'b1;
        starts = 0;
        scan_seen = 1'b0;
        @(negedge ck);
        restart = 1'b1;
        @(negedge ck);
        restart = 1'b0;
        for (int w = 0; w < 2000 && !done && !failed; w++)
            @(negedge ck);
    endtask

    // ALIGNMENT SEARCH over a stream of repeated alignment words, 64 bits at offset s
    logic [55:0] window;
    wire         found;
    wire  [5:0]  position;
    align_search search (.window, .found, .position);

    int wrong;

    initial begin
        #1700 reset = 1'b0;

        // Two starts: before the decisions are used (leaving start for bias), and in align at the trained offset 8
        train(1'b0, 6'd24, 6'd20);
        if (starts == 2 && start_states[0] == 4'd2 && start_states[1] == 4'd6 && start_offsets[1] == 5'd8 && scan_seen
            && done && alignment_value == 6'd20)
            $display("pass: logic_training_write_starts (bias, then align at offset %0d)", start_offsets[1]);
        else
            $display("fail: logic_training_write_starts: %0d starts, states %0d %0d, offset %0d, done %b, alignment %0d",
                     starts, start_states[0], start_states[1], start_offsets[1], done, alignment_value);

        // Kept alignment: 36 is 16 from the match at 20, so it stays; 37 is not, so the match is taken
        wrong = 0;
        train(1'b1, 6'd36, 6'd20);
        if (!done || alignment_value != 6'd36)
            wrong++;
        train(1'b1, 6'd4, 6'd20);
        if (!done || alignment_value != 6'd4)
            wrong++;
        train(1'b1, 6'd37, 6'd20);
        if (!done || alignment_value != 6'd20)
            wrong++;
        train(1'b0, 6'd36, 6'd20);
        if (!done || alignment_value != 6'd20)
            wrong++;
        if (wrong == 0)
            $display("pass: logic_training_kept_alignment");
        else
            $display("fail: logic_training_kept_alignment: %0d of 4 wrong", wrong);

        // The word repeated from bit s matches at s, s + 16 and s + 32; the search takes the one in 24..39
        wrong = 0;
        for (int s = 0; s < 16; s++) begin
            window = 56'({4{ALIGN_WORD}} << s);
            #1;
            if (!found || position != 6'(s < 8 ? s + 32 : s + 16))
                wrong++;
        end
        if (wrong == 0)
            $display("pass: logic_align_search_window");
        else
            $display("fail: logic_align_search_window: %0d of 16 shifts wrong", wrong);
        $finish;
    end
endmodule
