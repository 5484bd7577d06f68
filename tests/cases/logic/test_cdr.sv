// Unit test: cdr votes, gains, integral held in words without votes, hold, reversals, pairings and the probe.
`timescale 1ps / 1ps
module test_cdr;
    logic        ck = 1'b0;
    logic        reset = 1'b1;
    logic [15:0] raw_data = 16'd0, raw_edge = 16'd0;
    logic        hold = 1'b0, tracking = 1'b0, clear = 1'b0, load = 1'b0;
    logic [5:0]  load_code = 6'd0;
    logic [5:0]  probe = 6'd0;
    logic        keep = 1'b0;
    logic [1:0]  pairing = 2'd0;
    wire  [5:0]  code;
    wire  [7:0]  fraction;
    wire  [15:0] integral;
    wire signed [5:0] balance;
    wire  [2:0][5:0] balances;
    wire         voted, reversal;

    cdr dut (.ck, .reset, .raw_data, .raw_edge, .hold, .tracking, .clear, .load, .load_code, .probe, .keep, .pairing,
             .code, .fraction, .integral, .balance, .balances, .voted, .reversal);

    always #500 ck = ~ck;

    // Alternating data: every bit is a transition. An edge sample equal to the bit
    // before it means the clock was early, equal to the bit after it late.
    localparam logic [15:0] ALTERNATE = 16'hAAAA;   // bit 0 is 0, after a last bit 1
    localparam logic [15:0] EARLY = 16'h5555;       // edge n equals data bit n-1
    localparam logic [15:0] LATE = 16'hAAAA;        // edge n equals data bit n

    int reversals = 0;
    logic [13:0] phase_before;

    task automatic words(input int count, input logic [15:0] data, input logic [15:0] edges);
        repeat (count) begin
            raw_data = data;
            raw_edge = edges;
            @(negedge ck);
            reversals += reversal;
        end
    endtask

    task automatic start_at(input logic [5:0] start_code);
        load_code = start_code;
        load = 1'b1;
        raw_data = ALTERNATE;
        @(negedge ck);
        load = 1'b0;
    endtask

    // One word of data 0xCCCC after another; the balance of the second word
    task automatic expect_balance(input string name, input logic [1:0] pairing_value, input logic [15:0] edges,
                                  input logic signed [5:0] expected);
        pairing = pairing_value;
        words(2, 16'hCCCC, edges);
        if (balance === expected && $signed(balances[pairing_value]) === expected)
            $display("pass: %s (%0d)", name, balance);
        else
            $display("fail: %s: balance %0d, expected %0d", name, balance, expected);
    endtask

    task automatic expect_phase(input string name, input logic [5:0] expected_code, input logic [7:0] expected_fraction);
        if (code === expected_code && fraction === expected_fraction)
            $display("pass: %s", name);
        else
            $display("fail: %s: code %0d fraction %0d, expected %0d and %0d", name, code, fraction,
                     expected_code, expected_fraction);
    endtask

    initial begin
        #1200 reset = 1'b0;
        @(negedge ck);

        // Acquisition: 10 early words from 20. Proportional 10 codes; integral 16 a word, added
        // each word, so 16 * (1 + ... + 10) = 880 / 4096 code = 0.215 code, fraction 55.
        start_at(6'd20);
        words(10, ALTERNATE, EARLY);
        expect_phase("logic_cdr_acquisition_early", 6'd30, 8'd55);

        // Late votes move the code down: 880 / 4096 below 10 codes lower, from 20
        start_at(6'd20);
        words(10, ALTERNATE, LATE);
        expect_phase("logic_cdr_acquisition_late", 6'd9, 8'd201);

        // Tracking: 16 early words at 1/8 code, 16 * 512 + 16 * 136 = 10368 / 4096 code
        start_at(6'd0);
        tracking = 1'b1;
        words(16, ALTERNATE, EARLY);
        expect_phase("logic_cdr_tracking_gain", 6'd2, 8'd136);

        // Thousands of words without a transition leave the phase and the integral alone (S2)
        phase_before = {code, fraction};
        words(3000, 16'hFFFF, 16'h0000);
        if ({code, fraction} === phase_before && integral === 16'd256)
            $display("pass: logic_cdr_integral_held_without_votes (3000 words)");
        else
            $display("fail: logic_cdr_integral_held_without_votes: phase moved from %h to %h, integral %0d",
                     phase_before, {code, fraction}, integral);

        // A balanced word (one early, one late vote) moves the phase by the integral alone, 256 / 4096 code
        words(1, 16'hFF00, 16'h0101);
        if ({code, fraction} === phase_before + 14'd16 && balance === 6'sd0 && voted)
            $display("pass: logic_cdr_integral_in_balanced_word");
        else
            $display("fail: logic_cdr_integral_in_balanced_word: phase %h, expected %h", {code, fraction},
                     phase_before + 14'd16);

        // Hold
        phase_before = {code, fraction};
        hold = 1'b1;
        words(50, ALTERNATE, EARLY);
        hold = 1'b0;
        if ({code, fraction} === phase_before)
            $display("pass: logic_cdr_hold");
        else
            $display("fail: logic_cdr_hold: phase moved");

        // Dither: alternate early and late words, each after the first a reversal
        start_at(6'd40);
        clear = 1'b1;
        @(negedge ck);
        clear = 1'b0;
        tracking = 1'b0;
        reversals = 0;
        for (int i = 0; i < 10; i++)
            words(1, ALTERNATE, i % 2 ? LATE : EARLY);
        if (reversals == 9 && code >= 6'd39 && code <= 6'd41)
            $display("pass: logic_cdr_reversals");
        else
            $display("fail: logic_cdr_reversals: %0d reversals, code %0d", reversals, code);

        // The code wraps from 63 to 0 going up
        start_at(6'd63);
        clear = 1'b1;
        @(negedge ck);
        clear = 1'b0;
        words(2, ALTERNATE, EARLY);
        if (code === 6'd1)
            $display("pass: logic_cdr_wraps");
        else
            $display("fail: logic_cdr_wraps: code %0d, expected 1", code);

        // Pairings on data 0011 repeated, held: edges equal to data n (A), n-2 (B), n-1 (C).
        // Each edge n is judged against data n-1 and n (0), n-2 and n-1 (1), or edge n-1 against n and n+1 (2).
        hold = 1'b1;
        expect_balance("logic_cdr_pairing_normal_a", 2'd0, 16'hCCCC, -6'sd8);
        expect_balance("logic_cdr_pairing_earlier_a", 2'd1, 16'hCCCC, -6'sd8);
        expect_balance("logic_cdr_pairing_later_a", 2'd2, 16'hCCCC, 6'sd8);
        expect_balance("logic_cdr_pairing_normal_b", 2'd0, 16'h3333, 6'sd8);
        expect_balance("logic_cdr_pairing_earlier_b", 2'd1, 16'h3333, 6'sd8);
        expect_balance("logic_cdr_pairing_later_b", 2'd2, 16'h3333, -6'sd8);
        expect_balance("logic_cdr_pairing_normal_c", 2'd0, 16'h9999, 6'sd8);
        expect_balance("logic_cdr_pairing_earlier_c", 2'd1, 16'h9999, -6'sd8);
        expect_balance("logic_cdr_pairing_later_c", 2'd2, 16'h9999, 6'sd8);
        pairing = 2'd0;

        // The probe adds to the held code and leaves the phase
        start_at(6'd62);
        probe = 6'd4;
        @(negedge ck);
        if (code === 6'd2) begin
            probe = 6'd0;
            @(negedge ck);
            if (code === 6'd62)
                $display("pass: logic_cdr_probe");
            else
                $display("fail: logic_cdr_probe: code %0d after the probe, expected 62", code);
        end else begin
            $display("fail: logic_cdr_probe: code %0d with the probe, expected 2", code);
            probe = 6'd0;
        end

        // A kept probe of -8 codes moves the phase: 62 to 54, with the fraction kept
        probe = -6'sd8;
        @(negedge ck);
        keep = 1'b1;
        @(negedge ck);
        keep = 1'b0;
        probe = 6'd0;
        @(negedge ck);
        if (code === 6'd54 && fraction === 8'd0)
            $display("pass: logic_cdr_probe_kept");
        else
            $display("fail: logic_cdr_probe_kept: code %0d fraction %0d, expected 54 and 0", code, fraction);
        hold = 1'b0;
        $finish;
    end
endmodule
