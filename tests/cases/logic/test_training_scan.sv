// Unit test: the training scan centres the longest error-free run on the circle of 16 offsets in time, then searches for the crossing and the pairing.
`timescale 1ps / 1ps
module test_training_scan;
    logic        ck = 1'b0, reset = 1'b1, restart = 1'b0;
    logic [15:0] clean_offsets = 16'd0;      // offsets the link passes without errors

    // The link seen by the probe: a crossing this many codes from the held edge code, whose votes
    // turn late past it and early before it in one pairing; the other pairings vote a constant
    int          crossing = 0;
    int          good = 0;
    logic signed [5:0] others = 6'sd0;
    logic signed [5:0] votes = 6'sd8;        // a word's votes in the good pairing
    int          centre_expected = 0;
    logic [15:0][4:0] steps = {16{5'd8}};    // code steps by weight, eighths of a code
    logic [3:0]  weight = 4'd0;              // of the held edge code
    wire  [4:0]  offset;
    wire  [5:0]  probe;
    wire         keep_probe;
    wire  [1:0]  pairing;
    wire  [4:0]  word_errors;
    logic [2:0][5:0] balances;
    wire  [3:0]  state, error_code;
    wire  [15:0] scan_clean;
    wire  [4:0]  scan_first, scan_last;
    wire  [5:0]  alignment_value;
    wire         cal_start, cdr_hold, cdr_tracking, cdr_clear, buffer_start;
    wire         check_seed, check_count, check_clear, pattern_request, alignment_load, aligned;
    wire         done, failed, word_valid, scan_found;

    localparam logic [3:0] PAIR = 4'd9;

    // An offset outside the clean set shows one error in every word
    assign word_errors = offset < 5'd16 && clean_offsets[offset[3:0]] ? 5'd0 : 5'd1;

    always_comb
        for (int p = 0; p < 3; p++)
            if (state != PAIR)
                balances[p] = 6'd0;
            else if (p != good)
                balances[p] = others;
            else
                balances[p] = $signed(probe) > crossing ? -votes : $signed(probe) < crossing ? votes : 6'sd0;

    int latest_probe, earliest_probe, keeps, kept_codes, data_moved;

    training dut (
        .ck, .reset, .restart, .bias_wait(16'd2), .round_trip(16'd4), .align_timeout(16'd8),
        .offset_setting(5'd8), .pairing_setting(2'd0), .code_steps(steps), .edge_weight(weight), .skip_offset_cal(1'b1), .skip_acquire(1'b1),
        .skip_scan(1'b0), .skip_align(1'b1), .cal_start, .cal_done(1'b0), .cal_failed(8'd0), .reversal(1'b0),
        .balances, .cdr_hold, .cdr_tracking, .cdr_clear, .offset, .probe, .keep_probe, .pairing, .buffer_start,
        .word_errors, .check_seed, .check_count, .check_clear,
        .align_found(1'b0), .align_position(6'd24), .alignment_kept(1'b0), .kept_alignment(6'd24), .pattern_request, .alignment_load, .alignment_value,
        .aligned, .state, .error_code, .done, .failed, .word_valid,
        .scan_clean, .scan_first, .scan_last, .scan_found
    );

    always #500 ck = ~ck;

    // The edge code held through the search, the data code kept within 4 codes of the centre
    always @(negedge ck)
        if (state == PAIR && probe != 6'd0) begin
            latest_probe = $signed(probe) > latest_probe ? $signed(probe) : latest_probe;
            earliest_probe = $signed(probe) < earliest_probe ? $signed(probe) : earliest_probe;
            if (!cdr_hold)
                $display("fail: logic_scan_probe_unheld: the edge code was not held during the search");
            if (((int'($signed(probe)) + int'(offset) - centre_expected) & 15) != 4 &&
                ((int'($signed(probe)) + int'(offset) - centre_expected) & 15) != 12)
                data_moved++;
        end

    always @(posedge ck)
        if (keep_probe) begin
            keeps++;
            kept_codes = $signed(probe);
        end

    // position: the search position expected to find the crossing, -1 for none
    task automatic scan(input string name, input logic [15:0] pattern, input int crossing_codes, input int good_pairing,
                        input logic signed [5:0] other_votes, input int centre, input int position,
                        input int expected_pairing, input int expected_error);
        int expected_offset;
        clean_offsets = pattern;
        crossing = crossing_codes;
        good = good_pairing;
        others = other_votes;
        centre_expected = centre;
        expected_offset = position > 0 ? (centre - 4 * position) & 15 : centre;
        latest_probe = 0;
        earliest_probe = 0;
        keeps = 0;
        kept_codes = 0;
        data_moved = 0;
        @(negedge ck);
        restart = 1'b1;
        @(negedge ck);
        restart = 1'b0;
        for (int w = 0; w < 3000 && !done && !failed; w++)
            @(negedge ck);
        if (expected_error == 0 && done && offset == 5'(expected_offset) && pairing == 2'(expected_pairing) &&
            scan_clean == pattern && probe == 6'd0 && data_moved == 0 && earliest_probe == -4 &&
            latest_probe == (position < 0 ? 16 : 4 * position + 4) &&
            keeps == (position > 0 ? 1 : 0) && kept_codes == (position > 0 ? 4 * position : 0))
            $display("pass: %s (offset %0d, pairing %0d, edge moved %0d)", name, offset, pairing, kept_codes);
        else if (expected_error != 0 && failed && error_code == 4'(expected_error))
            $display("pass: %s (error %0d)", name, error_code);
        else
            $display("fail: %s: done %b error %0d offset %0d pairing %0d probe %0d..%0d kept %0d x%0d data moved %0d map %b, expected offset %0d pairing %0d error %0d",
                     name, done, error_code, offset, pairing, earliest_probe, latest_probe, kept_codes, keeps,
                     data_moved, scan_clean, expected_offset, expected_pairing, expected_error);
    endtask

    initial begin
        #1700 reset = 1'b0;
        // Offset k is bit k; the crossing on the held edge code in pairing 0
        scan("logic_scan_longer_second_run", 16'b1111_1110_0011_1110, 0, 0, 6'sd0, 12, 0, 0, 0);
        scan("logic_scan_first_of_equal_runs", 16'b0011_1100_0011_1100, 0, 0, 6'sd0, 3, 0, 0, 0);
        scan("logic_scan_every_offset_clean", 16'hFFFF, 0, 0, 6'sd0, 8, 0, 0, 0);
        scan("logic_scan_run_at_the_top", 16'b1110_0000_0000_0000, 0, 0, 6'sd0, 14, 0, 0, 0);
        scan("logic_scan_run_at_the_bottom", 16'b0000_0000_0000_0111, 0, 0, 6'sd0, 1, 0, 0, 0);
        // Runs across 15/0: the centre wraps past 15
        scan("logic_scan_straddle_centre_15", 16'b1110_0000_0000_0011, 0, 0, 6'sd0, 15, 0, 0, 0);
        scan("logic_scan_straddle_centre_0", 16'b1100_0000_0000_0111, 0, 0, 6'sd0, 0, 0, 0, 0);
        scan("logic_scan_straddle_centre_2", 16'b1000_0000_0011_1111, 0, 0, 6'sd0, 2, 0, 0, 0);
        // A joined run against a straight one: equal keeps the straight (first), longer takes the joined
        scan("logic_scan_straddle_equal_to_straight", 16'b1100_0011_1100_0011, 0, 0, 6'sd0, 7, 0, 0, 0);
        scan("logic_scan_straddle_longer_than_straight", 16'b1110_0011_1100_0011, 0, 0, 6'sd0, 15, 0, 0, 0);
        scan("logic_scan_straight_longer_than_straddle", 16'b1100_0111_1100_0001, 0, 0, 6'sd0, 8, 0, 0, 0);
        scan("logic_scan_no_clean_offset", 16'd0, 0, 0, 6'sd0, 0, 0, 0, 7);
        // The pairing whose votes turn late, then early, whatever the others vote
        scan("logic_pairing_earlier_data", 16'b0000_0000_0000_1110, 0, 1, 6'sd6, 2, 0, 1, 0);
        scan("logic_pairing_later_data", 16'b1111_1110_0000_0000, 0, 2, -6'sd6, 12, 0, 2, 0);
        // The crossing away from the held edge code: found at the position 4 codes apart that brackets
        // it, the edge moved there and the offset down as much, so the data code stays
        scan("logic_search_crossing_3_late", 16'b1111_1110_0000_0000, 3, 0, 6'sd0, 12, 0, 0, 0);
        scan("logic_search_crossing_5_late", 16'b1111_1110_0000_0000, 5, 1, 6'sd6, 12, 1, 1, 0);
        scan("logic_search_crossing_10_late", 16'b0000_0000_0000_1110, 10, 2, 6'sd6, 2, 2, 2, 0);
        scan("logic_search_crossing_14_late", 16'b0000_0000_0000_1110, 14, 0, -6'sd6, 2, 3, 0, 0);
        // No crossing in a UI: the scan's centre, and the pairing by the offset
        scan("logic_search_none_late_offset", 16'b1111_1110_0000_0000, 20, 0, 6'sd0, 12, -1, 1, 0);
        scan("logic_search_none_early_offset", 16'b0000_0000_0000_1110, 20, 0, 6'sd0, 2, -1, 2, 0);
        // A majority is more than 64 votes: 96 each way is one, 64 is none
        votes = 6'sd3;
        scan("logic_search_majority_past_the_limit", 16'b1111_1110_0000_0000, 0, 0, 6'sd0, 12, 0, 0, 0);
        votes = 6'sd2;
        scan("logic_search_majority_at_the_limit", 16'b1111_1110_0000_0000, 0, 0, 6'sd0, 12, -1, 1, 0);
        votes = 6'sd8;
        // Uneven steps, tt's by weight: the run of offsets 3..14 from an edge at weight 8 spans 89 eighths,
        // whose middle is nearest offset 10, not the middle offset 8; from weight 0 it lies at offset 7
        steps = {5'd10, 5'd6, 5'd6, 5'd6, 5'd6, 5'd6, 5'd7, 5'd7, 5'd8, 5'd10, 5'd12, 5'd12, 5'd10, 5'd8, 5'd7, 5'd6};
        weight = 4'd8;
        scan("logic_scan_time_centre_later", 16'b0111_1111_1111_1000, 0, 0, 6'sd0, 10, 0, 0, 0);
        weight = 4'd0;
        scan("logic_scan_time_centre_earlier", 16'b0111_1111_1111_1000, 0, 0, 6'sd0, 7, 0, 0, 0);
        // Across 15/0: offsets 12..5 from weight 0 centre at 1, from weight 8 at 15 (the middle offset is 0)
        scan("logic_scan_time_centre_straddle", 16'b1111_0000_0011_1111, 0, 0, 6'sd0, 1, 0, 0, 0);
        weight = 4'd8;
        scan("logic_scan_time_centre_straddle_back", 16'b1111_0000_0011_1111, 0, 0, 6'sd0, 15, 0, 0, 0);
        // A single clean offset, and a circle clean all round, whatever the steps
        scan("logic_scan_time_centre_one_offset", 16'b0000_0010_0000_0000, 0, 0, 6'sd0, 9, 0, 0, 0);
        scan("logic_scan_time_centre_every_offset", 16'hFFFF, 0, 0, 6'sd0, 8, 0, 0, 0);
        steps = {16{5'd8}};
        weight = 4'd0;
        $finish;
    end
endmodule
