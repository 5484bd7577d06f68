// Unit test: the training scan centres the longest error-free run on the circle of 16 offsets, then checks the pairing.
`timescale 1ps / 1ps
module test_training_scan;
    logic        ck = 1'b0, reset = 1'b1, restart = 1'b0;
    logic [15:0] clean_offsets = 16'd0;      // offsets the link passes without errors
    // Early less late votes a word with the edge code probed late and early, or on the eye's centre
    logic signed [5:0] late_votes = 6'sd0, early_votes = 6'sd0, centre_votes = 6'sd0;
    logic        on_centre = 1'b0;           // the edge on the eye's centre until a relock
    logic        stays_on_centre = 1'b0;     // a relock that does not help
    wire  [4:0]  offset;
    wire  [5:0]  probe;
    wire         keep_probe;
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
    assign balance = probe == 6'd0 ? 6'sd0 : on_centre ? centre_votes : !probe[5] ? late_votes : early_votes;

    int latest_probe, earliest_probe, relocks;

    training dut (
        .ck, .reset, .restart, .bias_wait(16'd2), .round_trip(16'd4), .align_timeout(16'd8),
        .offset_setting(5'd8), .pairing_setting(2'd0), .skip_offset_cal(1'b1), .skip_acquire(1'b1),
        .skip_scan(1'b0), .skip_align(1'b1), .cal_start, .cal_done(1'b0), .cal_failed(8'd0), .reversal(1'b0),
        .balance, .cdr_hold, .cdr_tracking, .cdr_clear, .offset, .probe, .keep_probe, .pairing, .sel_freeze, .sel_recentre,
        .word_errors, .check_seed, .check_count, .check_clear,
        .align_found(1'b0), .align_position(5'd0), .pattern_request, .alignment_load, .alignment_value,
        .aligned, .state, .error_code, .done, .failed, .word_valid,
        .scan_clean, .scan_first, .scan_last, .scan_found
    );

    always #500 ck = ~ck;

    // The probe must reach 4 codes each way, the edge code be held meanwhile, and a relock move it 8 codes earlier
    always @(negedge ck)
        if (probe != 6'd0) begin
            latest_probe = $signed(probe) > latest_probe ? $signed(probe) : latest_probe;
            earliest_probe = $signed(probe) < earliest_probe ? $signed(probe) : earliest_probe;
            if (!cdr_hold)
                $display("fail: logic_scan_probe_unheld: the edge code was not held during the probe");
        end

    always @(posedge ck)
        if (keep_probe) begin
            relocks++;
            if (probe != -6'sd8)
                $display("fail: logic_scan_relock_step: %0d codes, not -8", $signed(probe));
            if (!stays_on_centre)
                on_centre <= 1'b0;
        end

    task automatic scan(input string name, input logic [15:0] pattern, input logic signed [5:0] late,
                        input logic signed [5:0] early, input logic signed [5:0] centre, input int expected_relocks,
                        input int expected_offset, input int expected_pairing, input int expected_error);
        clean_offsets = pattern;
        late_votes = late;
        early_votes = early;
        centre_votes = centre;
        on_centre = centre != 6'sd0;
        latest_probe = 0;
        earliest_probe = 0;
        relocks = 0;
        @(negedge ck);
        restart = 1'b1;
        @(negedge ck);
        restart = 1'b0;
        for (int w = 0; w < 2000 && !done && !failed; w++)
            @(negedge ck);
        if (expected_error == 0 && done && offset == 5'(expected_offset) && pairing == 2'(expected_pairing) &&
            scan_clean == pattern && latest_probe == 4 && earliest_probe == (expected_relocks ? -8 : -4) &&
            probe == 6'd0 && relocks == expected_relocks)
            $display("pass: %s (offset %0d, pairing %0d, relocks %0d)", name, offset, pairing, relocks);
        else if (expected_error != 0 && failed && error_code == 4'(expected_error))
            $display("pass: %s (error %0d)", name, error_code);
        else
            $display("fail: %s: done %b error %0d offset %0d pairing %0d probe %0d..%0d relocks %0d map %b, expected offset %0d pairing %0d error %0d",
                     name, done, error_code, offset, pairing, earliest_probe, latest_probe, relocks, scan_clean,
                     expected_offset, expected_pairing, expected_error);
    endtask

    initial begin
        #1700 reset = 1'b0;
        // Offset k is bit k; late votes probed late and early votes probed early keep the pairing (0)
        scan("logic_scan_longer_second_run", 16'b1111_1110_0011_1110, -6'sd8, 6'sd8, 6'sd0, 0, 12, 0, 0);
        scan("logic_scan_first_of_equal_runs", 16'b0011_1100_0011_1100, -6'sd8, 6'sd8, 6'sd0, 0, 3, 0, 0);
        scan("logic_scan_every_offset_clean", 16'hFFFF, -6'sd8, 6'sd8, 6'sd0, 0, 8, 0, 0);
        scan("logic_scan_run_at_the_top", 16'b1110_0000_0000_0000, -6'sd8, 6'sd8, 6'sd0, 0, 14, 0, 0);
        scan("logic_scan_run_at_the_bottom", 16'b0000_0000_0000_0111, -6'sd8, 6'sd8, 6'sd0, 0, 1, 0, 0);
        // Runs across 15/0: the centre wraps past 15
        scan("logic_scan_straddle_centre_15", 16'b1110_0000_0000_0011, -6'sd8, 6'sd8, 6'sd0, 0, 15, 0, 0);
        scan("logic_scan_straddle_centre_0", 16'b1100_0000_0000_0111, -6'sd8, 6'sd8, 6'sd0, 0, 0, 0, 0);
        scan("logic_scan_straddle_centre_2", 16'b1000_0000_0011_1111, -6'sd8, 6'sd8, 6'sd0, 0, 2, 0, 0);
        // A joined run against a straight one: equal keeps the straight (first), longer takes the joined
        scan("logic_scan_straddle_equal_to_straight", 16'b1100_0011_1100_0011, -6'sd8, 6'sd8, 6'sd0, 0, 7, 0, 0);
        scan("logic_scan_straddle_longer_than_straight", 16'b1110_0011_1100_0011, -6'sd8, 6'sd8, 6'sd0, 0, 15, 0, 0);
        scan("logic_scan_straight_longer_than_straddle", 16'b1100_0111_1100_0001, -6'sd8, 6'sd8, 6'sd0, 0, 8, 0, 0);
        scan("logic_scan_no_clean_offset", 16'd0, -6'sd8, 6'sd8, 6'sd0, 0, 0, 0, 7);
        // Pairing: early votes probed late pair each edge with the earlier data (1), late votes
        // probed early with the later data (2), whatever the offset
        scan("logic_pairing_data_late", 16'b0000_0000_0000_1110, 6'sd6, 6'sd0, 6'sd0, 0, 2, 1, 0);
        scan("logic_pairing_data_early", 16'b1111_1110_0000_0000, 6'sd0, -6'sd6, 6'sd0, 0, 12, 2, 0);
        // No clear vote: an offset past 8 takes the earlier data, below 8 the later
        scan("logic_pairing_no_vote_late_offset", 16'b1111_1110_0000_0000, 6'sd0, 6'sd0, 6'sd0, 0, 12, 1, 0);
        scan("logic_pairing_no_vote_early_offset", 16'b0000_0000_0000_1110, 6'sd0, 6'sd0, 6'sd0, 0, 2, 2, 0);
        // A majority of 96 votes each way keeps the pairing, 64 is no majority
        scan("logic_pairing_votes_past_the_limit", 16'b1111_1110_0000_0000, -6'sd3, 6'sd3, 6'sd0, 0, 12, 0, 0);
        scan("logic_pairing_votes_at_the_limit", 16'b1111_1110_0000_0000, -6'sd2, 6'sd2, 6'sd0, 0, 12, 1, 0);
        // Edge on the eye's centre, early or late both ways: the edge moves 8 codes earlier and the
        // offset 8 up, so the data code stays; a relock that does not help is not repeated
        scan("logic_relock_early_both_ways", 16'b1111_1110_0000_0000, -6'sd8, 6'sd8, 6'sd7, 1, 4, 0, 0);
        scan("logic_relock_late_both_ways", 16'b0000_0000_0000_1110, -6'sd8, 6'sd8, -6'sd7, 1, 10, 0, 0);
        stays_on_centre = 1'b1;
        scan("logic_relock_once", 16'b1111_1110_0000_0000, -6'sd8, 6'sd8, 6'sd7, 1, 4, 1, 0);
        stays_on_centre = 1'b0;
        $finish;
    end
endmodule
