// Unit test: prbs_gen against a serial x^7 + x^6 + 1 register, and prbs_check on clean and damaged words.
`timescale 1ps / 1ps
module test_prbs;
    logic        ck = 1'b0;
    logic        reset = 1'b1;
    wire  [15:0] word;

    logic [15:0] check_word = 16'd0;
    logic        seed = 1'b0, count = 1'b0, clear = 1'b0;
    wire  [4:0]  word_errors;
    wire  [31:0] errors, bits;

    prbs_gen generator (.ck, .reset, .word);
    prbs_check prbs_checker (.ck, .reset, .word(check_word), .seed, .count, .clear, .word_errors, .errors, .bits);

    always #500 ck = ~ck;

    // Serial reference: b[n] = b[n-7] ^ b[n-6], seeded with ones
    logic [6:0] reference = 7'h7F;           // bit 0 is b[n-7]

    function automatic logic [15:0] reference_word();
        logic [15:0] result;
        for (int i = 0; i < 16; i++) begin
            result[i] = reference[0] ^ reference[1];
            reference = {result[i], reference[6:1]};
        end
        return result;
    endfunction

    logic [15:0] words [254];
    int          mismatches = 0;
    int          ones = 0;

    initial begin
        #1200 reset = 1'b0;

        // GENERATOR
        for (int w = 0; w < 254; w++) begin
            @(posedge ck); #1;
            words[w] = word;
            if (word !== reference_word())
                mismatches++;
        end
        if (mismatches == 0)
            $display("pass: logic_prbs_gen_serial_reference (254 words)");
        else
            $display("fail: logic_prbs_gen_serial_reference: %0d of 254 words differ", mismatches);

        // Known first words, typed in from the x^7 + x^6 + 1 sequence 0000001 0000011 0000101 ...
        if (words[0] === 16'h3040 && words[1] === 16'h4F14)
            $display("pass: logic_prbs_gen_first_words");
        else
            $display("fail: logic_prbs_gen_first_words: %h %h, expected 3040 4f14", words[0], words[1]);

        // Period 127 bits, so the word sequence repeats after 127 words and 64 of 127 bits are ones
        mismatches = 0;
        for (int w = 0; w < 127; w++)
            if (words[w] !== words[w + 127])
                mismatches++;
        for (int n = 0; n < 127; n++)
            ones += words[n / 16][n % 16];
        if (mismatches == 0 && ones == 64 && words[0] !== words[1])
            $display("pass: logic_prbs_gen_period");
        else
            $display("fail: logic_prbs_gen_period: %0d words differ a period apart, %0d ones in 127 bits", mismatches, ones);

        // CHECKER: seed on one word, then 100 clean words
        @(negedge ck);
        check_word = words[10];
        seed = 1'b1;
        clear = 1'b1;
        @(negedge ck);
        seed = 1'b0;
        clear = 1'b0;
        count = 1'b1;
        for (int w = 11; w < 111; w++) begin
            check_word = words[w % 127];
            @(negedge ck);
        end
        count = 1'b0;
        if (errors == 0 && bits == 1600)
            $display("pass: logic_prbs_check_clean");
        else
            $display("fail: logic_prbs_check_clean: %0d errors in %0d bits, expected 0 in 1600", errors, bits);

        // One wrong bit, then three in one word, each counted once
        count = 1'b1;
        for (int w = 111; w < 131; w++) begin
            check_word = words[w % 127];
            if (w == 115)
                check_word = check_word ^ 16'h0100;
            if (w == 120)
                check_word = check_word ^ 16'h8031;
            @(negedge ck);
        end
        count = 1'b0;
        if (errors == 5 && bits == 1920)
            $display("pass: logic_prbs_check_counts_errors");
        else
            $display("fail: logic_prbs_check_counts_errors: %0d errors in %0d bits, expected 5 in 1920", errors, bits);

        // A stream one bit late is garbage to the seeded checker
        clear = 1'b1;
        @(negedge ck);
        clear = 1'b0;
        count = 1'b1;
        for (int w = 131; w < 151; w++) begin
            check_word = {words[w % 127][14:0], words[(w - 1) % 127][15]};
            @(negedge ck);
        end
        count = 1'b0;
        if (errors > 100)
            $display("pass: logic_prbs_check_slipped_stream (%0d errors)", errors);
        else
            $display("fail: logic_prbs_check_slipped_stream: only %0d errors in 320 bits", errors);
        $finish;
    end
endmodule
