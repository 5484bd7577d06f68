// Unit test: the training scan centres the longest error-free run of offsets, the first of equal runs.
`timescale 1ps / 1ps
module test_training_scan;
    logic        ck = 1'b0, reset = 1'b1, restart = 1'b0;
    logic [16:0] clean_offsets = 17'd0;      // offsets the link passes without errors
    wire  [4:0]  offset;
    wire  [4:0]  word_errors;
    wire  [3:0]  state, error_code;
    wire  [16:0] scan_clean;
    wire  [4:0]  scan_first, scan_last;
    wire  [5:0]  alignment_value;
    wire         cal_start, cdr_hold, cdr_tracking, cdr_clear, buffer_start;
    wire         check_seed, check_count, check_clear, pattern_request, alignment_load, aligned;
    wire         done, failed, word_valid, scan_found;

    // An offset outside the clean set shows one error in every word
    assign word_errors = offset <= 5'd16 && clean_offsets[offset] ? 5'd0 : 5'd1;

    training dut (
        .ck, .reset, .restart, .bias_wait(16'd2), .round_trip(16'd4), .align_timeout(16'd8),
        .offset_setting(5'd8), .skip_offset_cal(1'b1), .skip_acquire(1'b1), .skip_scan(1'b0),
        .skip_align(1'b1), .cal_start, .cal_done(1'b0), .cal_failed(8'd0), .reversal(1'b0),
        .cdr_hold, .cdr_tracking, .cdr_clear, .offset, .buffer_start,
        .word_errors, .check_seed, .check_count, .check_clear,
        .align_found(1'b0), .align_position(6'd24), .alignment_kept(1'b0), .kept_alignment(6'd24), .pattern_request, .alignment_load, .alignment_value,
        .aligned, .state, .error_code, .done, .failed, .word_valid,
        .scan_clean, .scan_first, .scan_last, .scan_found
    );

    always #500 ck = ~ck;

    task automatic scan(input string name, input logic [16:0] pattern, input int expected_offset,
                        input int expected_error);
        clean_offsets = pattern;
        @(negedge ck);
        restart = 1'b1;
        @(negedge ck);
        restart = 1'b0;
        for (int w = 0; w < 2000 && !done && !failed; w++)
            @(negedge ck);
        if (expected_error == 0 && done && offset == 5'(expected_offset) && scan_clean == pattern)
            $display("pass: %s (offset %0d)", name, offset);
        else if (expected_error != 0 && failed && error_code == 4'(expected_error))
            $display("pass: %s (error %0d)", name, error_code);
        else
            $display("fail: %s: done %b error %0d offset %0d map %b, expected offset %0d error %0d", name, done,
                     error_code, offset, scan_clean, expected_offset, expected_error);
    endtask

    initial begin
        #1700 reset = 1'b0;
        // Offset k is bit k
        scan("logic_scan_longer_second_run", 17'b0_1111_1110_0011_1110, 12, 0);
        scan("logic_scan_first_of_equal_runs", 17'b0_0011_1100_0011_1100, 3, 0);
        scan("logic_scan_every_offset_clean", 17'h1FFFF, 8, 0);
        scan("logic_scan_run_at_the_top", 17'b1_1110_0000_0000_0001, 14, 0);
        scan("logic_scan_no_clean_offset", 17'd0, 0, 7);
        $finish;
    end
endmodule
