// Unit test: the training scan centres the longest error-free run on the circle of 16 offsets, then checks the pairing.
`timescale 1ps / 1ps
module test_training_scan;
    logic        ck = 1'b0, reset = 1'b1, restart = 1'b0;
    logic [15:0] clean_offsets = 16'd0;      // offsets the link passes without errors
    logic signed [5:0] probe_votes = 6'sd0;  // early less late votes a word while the edge code is probed
    wire  [4:0]  offset;
    wire  [2:0]  probe;
    wire  [1:0]  pairing;
    wire  [4:0]  word_errors;
    wire signed [5:0] balance;
    wire  [3:0]  state, error_code;
    wire  [15:0] scan_clean;
    wire  [4:0]  scan_first, scan_last, alignment_value;
    wire         cal_start, cdr_hold, cdr_tracking, cdr_clear, sel_freeze, sel_recentre;
    wire         check_seed, check_count, check_clear, pattern_request, alignment_load, aligned;
    wire         done, failed, word_valid, scan_found;

    // An offset outside the clean set shows one error in every word
    assign word_errors = offset < 5'd16 && clean_offsets[offset[3:0]] ? 5'd0 : 5'd1;

    // Votes only while the edge code is probed
    assign balance = probe != 3'd0 ? probe_votes : 6'sd0;

    int largest_probe;

    training dut (
        .ck, .reset, .restart, .bias_wait(16'd2), .round_trip(16'd4), .align_timeout(16'd8),
        .offset_setting(5'd8), .pairing_setting(2'd0), .skip_offset_cal(1'b1), .skip_acquire(1'b1),
        .skip_scan(1'b0), .skip_align(1'b1), .cal_start, .cal_done(1'b0), .cal_failed(8'd0), .reversal(1'b0),
        .balance, .cdr_hold, .cdr_tracking, .cdr_clear, .offset, .probe, .pairing, .sel_freeze, .sel_recentre,
        .word_errors, .check_seed, .check_count, .check_clear,
        .align_found(1'b0), .align_position(5'd0), .pattern_request, .alignment_load, .alignment_value,
        .aligned, .state, .error_code, .done, .failed, .word_valid,
        .scan_clean, .scan_first, .scan_last, .scan_found
    );

    always #500 ck = ~ck;

    // The probe must hold 4 codes while it runs and the edge code be held meanwhile
    always @(negedge ck)
        if (probe != 3'd0) begin
            largest_probe = probe > largest_probe ? probe : largest_probe;
            if (!cdr_hold)
                $display("fail: logic_scan_probe_unheld: the edge code was not held during the probe");
        end

    task automatic scan(input string name, input logic [15:0] pattern, input logic signed [5:0] votes,
                        input int expected_offset, input int expected_pairing, input int expected_error);
        clean_offsets = pattern;
        probe_votes = votes;
        largest_probe = 0;
        @(negedge ck);
        restart = 1'b1;
        @(negedge ck);
        restart = 1'b0;
        for (int w = 0; w < 2000 && !done && !failed; w++)
            @(negedge ck);
        if (expected_error == 0 && done && offset == 5'(expected_offset) && pairing == 2'(expected_pairing) &&
            scan_clean == pattern && largest_probe == 4 && probe == 3'd0)
            $display("pass: %s (offset %0d, pairing %0d)", name, offset, pairing);
        else if (expected_error != 0 && failed && error_code == 4'(expected_error))
            $display("pass: %s (error %0d)", name, error_code);
        else
            $display("fail: %s: done %b error %0d offset %0d pairing %0d probe %0d map %b, expected offset %0d pairing %0d error %0d",
                     name, done, error_code, offset, pairing, largest_probe, scan_clean, expected_offset,
                     expected_pairing, expected_error);
    endtask

    initial begin
        #1700 reset = 1'b0;
        // Offset k is bit k; -8 votes a word are late votes, the pairing kept (0)
        scan("logic_scan_longer_second_run", 16'b1111_1110_0011_1110, -6'sd8, 12, 0, 0);
        scan("logic_scan_first_of_equal_runs", 16'b0011_1100_0011_1100, -6'sd8, 3, 0, 0);
        scan("logic_scan_every_offset_clean", 16'hFFFF, -6'sd8, 8, 0, 0);
        scan("logic_scan_run_at_the_top", 16'b1110_0000_0000_0000, -6'sd8, 14, 0, 0);
        scan("logic_scan_run_at_the_bottom", 16'b0000_0000_0000_0111, -6'sd8, 1, 0, 0);
        // Runs across 15/0: the centre wraps past 15
        scan("logic_scan_straddle_centre_15", 16'b1110_0000_0000_0011, -6'sd8, 15, 0, 0);
        scan("logic_scan_straddle_centre_0", 16'b1100_0000_0000_0111, -6'sd8, 0, 0, 0);
        scan("logic_scan_straddle_centre_2", 16'b1000_0000_0011_1111, -6'sd8, 2, 0, 0);
        // A joined run against a straight one: equal keeps the straight (first), longer takes the joined
        scan("logic_scan_straddle_equal_to_straight", 16'b1100_0011_1100_0011, -6'sd8, 7, 0, 0);
        scan("logic_scan_straddle_longer_than_straight", 16'b1110_0011_1100_0011, -6'sd8, 15, 0, 0);
        scan("logic_scan_straight_longer_than_straddle", 16'b1100_0111_1100_0001, -6'sd8, 8, 0, 0);
        scan("logic_scan_no_clean_offset", 16'd0, -6'sd8, 0, 0, 7);
        // Pairing: early votes at an offset past 8 pair each edge with the earlier data (1);
        // balanced votes below 8 with the later data (2); a late sum of 64 keeps it, 32 does not
        scan("logic_pairing_early_votes_late_offset", 16'b1111_1110_0000_0000, 6'sd6, 12, 1, 0);
        scan("logic_pairing_balanced_votes_early_offset", 16'b0000_0000_0000_1110, 6'sd0, 2, 2, 0);
        scan("logic_pairing_late_at_the_limit", 16'b0000_0000_0000_1110, -6'sd2, 2, 0, 0);
        scan("logic_pairing_late_below_the_limit", 16'b1111_1110_0000_0000, -6'sd1, 12, 1, 0);
        $finish;
    end
endmodule
