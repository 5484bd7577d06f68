// Unit test: acquisition that sees no reversal within its limit tries the offset half a UI away once, then stops.
`timescale 1ps / 1ps
module test_training_acquire;
    logic        ck = 1'b0, reset = 1'b1, restart = 1'b0;
    logic [1:0]  mode = 2'd0;                // reversals: 0 never, 1 at offset 0 only, 2 always
    wire  [4:0]  offset;
    wire  [5:0]  probe;
    wire         keep_probe;
    wire  [1:0]  pairing;
    wire  [4:0]  word_errors;
    wire  [3:0]  state, error_code;
    wire  [15:0] scan_clean;
    wire  [4:0]  scan_first, scan_last;
    wire  [5:0]  alignment_value;
    wire         cal_start, cdr_hold, cdr_tracking, cdr_clear, buffer_start;
    wire         check_seed, check_count, check_clear, pattern_request, alignment_load, aligned;
    wire         done, failed, word_valid, scan_found;
    logic        reversal;

    localparam logic [3:0] ACQUIRE = 4'd4;
    localparam logic [3:0] SCAN = 4'd5;

    // Offsets 2..12 clean; late votes in the probe keep the pairing
    assign word_errors = offset >= 5'd2 && offset <= 5'd12 ? 5'd0 : 5'd1;
    assign reversal = state == ACQUIRE && (mode == 2'd2 || (mode == 2'd1 && offset == 5'd0));

    training dut (
        .ck, .reset, .restart, .bias_wait(16'd2), .round_trip(16'd4), .align_timeout(16'd8),
        .offset_setting(5'd8), .pairing_setting(2'd0), .code_steps({16{5'd8}}), .edge_weight(4'd0), .skip_offset_cal(1'b1), .skip_acquire(1'b0),
        .skip_scan(1'b0), .skip_align(1'b1), .cal_start, .cal_done(1'b0), .cal_failed(8'd0), .reversal,
        .balances({6'd0, 6'd0, state == 4'd9 ? ($signed(probe) > 0 ? -6'sd8 : 6'sd8) : 6'sd0}), .cdr_hold, .cdr_tracking, .cdr_clear, .offset, .probe, .keep_probe, .pairing,
        .buffer_start, .word_errors, .check_seed, .check_count, .check_clear,
        .align_found(1'b0), .align_position(6'd24), .alignment_kept(1'b0), .kept_alignment(6'd24), .pattern_request, .alignment_load, .alignment_value,
        .aligned, .state, .error_code, .done, .failed, .word_valid,
        .scan_clean, .scan_first, .scan_last, .scan_found
    );

    always #500 ck = ~ck;

    int acquire_words;
    int scan_offset;

    always @(negedge ck) begin
        if (state == ACQUIRE)
            acquire_words++;
        if (state == SCAN && scan_offset < 0)
            scan_offset = offset;
    end

    task automatic run(input string name, input logic [1:0] reversal_mode, input int expected_acquire_words,
                       input int expected_scan_offset, input int expected_error);
        mode = reversal_mode;
        @(negedge ck);
        restart = 1'b1;
        @(negedge ck);
        restart = 1'b0;
        acquire_words = 0;
        scan_offset = -1;
        for (int w = 0; w < 3000 && !done && !failed; w++)
            @(negedge ck);
        if (expected_error == 0 && done && offset == 5'd7 &&
            acquire_words >= expected_acquire_words && acquire_words <= expected_acquire_words + 10 &&
            scan_offset == expected_scan_offset)
            $display("pass: %s (%0d words acquiring, offset %0d while settling)", name, acquire_words, scan_offset);
        else if (expected_error != 0 && failed && error_code == 4'(expected_error) &&
                 acquire_words >= expected_acquire_words && acquire_words <= expected_acquire_words + 10)
            $display("pass: %s (error %0d after %0d words acquiring)", name, error_code, acquire_words);
        else
            $display("fail: %s: done %b error %0d offset %0d, %0d words acquiring, offset %0d while settling",
                     name, done, error_code, offset, acquire_words, scan_offset);
    endtask

    initial begin
        #1700 reset = 1'b0;
        // Reversals every word: 8 words at offset 8
        run("logic_acquire_first_try", 2'd2, 8, 8, 0);
        // Reversals only half a UI away: the limit of 128 words, then 8 words at offset 0
        run("logic_acquire_retry_half_ui", 2'd1, 136, 0, 0);
        // No reversal at all: two limits, then error 5
        run("logic_acquire_no_reversal", 2'd0, 258, 0, 5);
        $finish;
    end
endmodule
