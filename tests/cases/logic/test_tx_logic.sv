// Unit test: tx_logic impedance calibration, clock start, PRBS words, pattern request and register reads.
`timescale 1ps / 1ps
module test_tx_logic;
    logic        ck1 = 1'b0, ck2 = 1'b0, reset = 1'b1;
    logic        pattern_request = 1'b0;
    logic        zcal_dec = 1'b0;
    logic        register_write = 1'b0;
    logic [5:0]  register_address = 6'd0;
    logic [15:0] register_write_data = 16'd0;
    wire  [7:0]  serial_data;
    wire  [15:0] word_sent, register_read_data;
    wire  [3:0]  zp, zn, zcal_zp, zcal_zn;
    wire         zcal_leg, zcal_ck, clock_run, clock_parked, half_rate;

    tx_logic dut (.ck1, .ck2, .reset, .serial_data, .word_sent, .user_word(16'h1234), .pattern_request,
                  .zp, .zn, .zcal_zp, .zcal_zn, .zcal_leg, .zcal_ck, .zcal_dec, .clock_run, .idle(1'b0),
                  .clock_parked, .half_rate, .register_write, .register_address, .register_write_data,
                  .register_read_data);

    always #250 ck2 = ~ck2;
    always #500 ck1 = ~ck1;

    // Replica: pull-up target 6, pull-down target 9; dec high when the leg is stronger
    always @(posedge zcal_ck)
        #20 zcal_dec <= zcal_leg ? zcal_zn > 4'd9 : zcal_zp > 4'd6;

    int   words = 0;
    int   early_codes = 0;
    int   zcal_words;
    int   clock_words;
    int   prbs_wrong = 0;
    logic [6:0] reference = 7'h7F;           // bit 0 is b[n-7]
    logic [15:0] expected;

    function automatic logic [15:0] reference_word();
        logic [15:0] result;
        for (int i = 0; i < 16; i++) begin
            result[i] = reference[0] ^ reference[1];
            reference = {result[i], reference[6:1]};
        end
        return result;
    endfunction

    initial begin
        #1700 reset = 1'b0;

        // CALIBRATION, THEN THE CLOCK
        zcal_words = -1;
        clock_words = -1;
        while (clock_words < 0 && words < 1000) begin
            @(posedge ck1);
            #5;
            words++;
            if (zcal_words < 0 && (zp != 4'd8 || zn != 4'd8))
                early_codes++;
            if (zcal_words < 0 && dut.zcal_done)
                zcal_words = words;
            if (clock_run)
                clock_words = words;
            if (clock_run == clock_parked)
                early_codes++;
        end
        #600;
        if (zp == 4'd6 && zn == 4'd9 && early_codes == 0 && clock_words > zcal_words + 8)
            $display("pass: logic_tx_zcal_then_clock (codes at %0d words, clock at %0d)", zcal_words, clock_words);
        else
            $display("fail: logic_tx_zcal_then_clock: zp %0d zn %0d, %0d early changes, zcal %0d clock %0d",
                     zp, zn, early_codes, zcal_words, clock_words);

        // IMPEDANCE REGISTER, READ ONE CYCLE AFTER ITS ADDRESS
        @(negedge ck1);
        register_address = 6'h03;
        @(negedge ck1);
        if (register_read_data == 16'h0096)
            $display("pass: logic_tx_register_read");
        else
            $display("fail: logic_tx_register_read: %h, expected 0096", register_read_data);

        // PRBS7 WORDS FROM RESET: the word sent n words after reset is the nth reference word
        reset = 1'b1;
        #2000;
        reset = 1'b0;
        do begin
            @(posedge ck1);
            #5;
        end while (word_sent == 16'd0);
        for (int w = 0; w < 300; w++) begin
            if (word_sent !== reference_word())
                prbs_wrong++;
            @(posedge ck1);
            #5;
        end
        if (prbs_wrong == 0)
            $display("pass: logic_tx_prbs_words (300)");
        else
            $display("fail: logic_tx_prbs_words: %0d of 300 wrong", prbs_wrong);

        // PATTERN REQUEST: the alignment word within 4 words, PRBS back in step after it
        #130 pattern_request = 1'b1;
        for (int w = 0; w < 4; w++) begin
            @(posedge ck1);
            void'(reference_word());
        end
        #5;
        prbs_wrong = word_sent != 16'h1ACF;
        repeat (20) begin
            @(posedge ck1);
            void'(reference_word());
            #5;
            prbs_wrong += word_sent != 16'h1ACF;
        end
        #130 pattern_request = 1'b0;
        for (int w = 0; w < 4; w++) begin
            @(posedge ck1);
            void'(reference_word());
        end
        for (int w = 0; w < 20; w++) begin
            #5;
            expected = reference_word();
            prbs_wrong += word_sent != expected;
            @(posedge ck1);
        end
        if (prbs_wrong == 0)
            $display("pass: logic_tx_pattern_request");
        else
            $display("fail: logic_tx_pattern_request: %0d words wrong", prbs_wrong);
        $finish;
    end
endmodule
