// Reset testbench: every input known, both dies through reset, unknown output bits counted.
`timescale 1ps / 1ps
module reset_test;
    localparam int WORDS_IN_RESET = 8;
    localparam int WORDS_AFTER_RESET = 8;

    logic        tx_ck1 = 1'b0, tx_ck2 = 1'b0, tx_reset = 1'b1;
    logic        rx_ck1 = 1'b0, rx_ck2 = 1'b0, rx_reset = 1'b1;
    logic [15:0] tx_user_word = 16'd0;
    logic        tx_pattern_request = 1'b0, tx_zcal_dec = 1'b0, tx_idle = 1'b0;
    logic        tx_register_write = 1'b0;
    logic [5:0]  tx_register_address = 6'd0;
    logic [15:0] tx_register_write_data = 16'd0;
    logic [15:0] rx_deser_q = 16'd0;
    logic        rx_idle = 1'b0;
    logic        rx_register_write = 1'b0;
    logic [5:0]  rx_register_address = 6'd0;
    logic [15:0] rx_register_write_data = 16'd0;

    wire [7:0]  tx_serial_data;
    wire [15:0] tx_word_sent;
    wire [3:0]  tx_zp, tx_zn, tx_zcal_zp, tx_zcal_zn;
    wire        tx_zcal_leg, tx_zcal_ck, tx_clock_run, tx_clock_parked, tx_half_rate;
    wire [15:0] tx_register_read_data;
    wire        rx_deser_wstart;
    wire [1:0]  rx_deser_wphase;
    wire        rx_divider_reset;
    wire [17:0] rx_data_i, rx_data_q, rx_edge_i, rx_edge_q;
    wire [5:0]  rx_data_code, rx_edge_code;
    wire [39:0] rx_trims;
    wire        rx_amp_cal, rx_tail_enable, rx_half_rate, rx_pattern_request;
    wire [15:0] rx_word_received;
    wire        rx_word_valid, rx_training_done, rx_training_error;
    wire [15:0] rx_register_read_data;

    acaphi_logic logic_under_test (.*);

    // CLOCKS
    // ck2 at 2 GHz and ck1 at 1 GHz rising together; the RX pair is offset from the TX pair
    always #250 tx_ck2 = ~tx_ck2;
    always #500 tx_ck1 = ~tx_ck1;
    initial begin
        #130;
        forever #250 rx_ck2 = ~rx_ck2;
    end
    initial begin
        #130;
        forever #500 rx_ck1 = ~rx_ck1;
    end

    // Every output of both dies, for the count
    wire [346:0] outputs = {
        tx_serial_data, tx_word_sent, tx_zp, tx_zn, tx_zcal_zp, tx_zcal_zn,
        tx_zcal_leg, tx_zcal_ck, tx_clock_run, tx_clock_parked, tx_half_rate, tx_register_read_data,
        rx_deser_wstart, rx_deser_wphase, rx_divider_reset, rx_data_i, rx_data_q, rx_edge_i, rx_edge_q,
        rx_data_code, rx_edge_code, rx_trims, rx_amp_cal, rx_tail_enable, rx_half_rate, rx_pattern_request,
        rx_word_received, rx_word_valid, rx_training_done, rx_training_error, rx_register_read_data
    };

    function automatic int unknown_bits(input logic [346:0] value);
        int total = 0;
        for (int i = 0; i < $bits(value); i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                total++;
        return total;
    endfunction

    int unknowns_in_reset;
    int unknowns_after_reset;

    initial begin
        repeat (WORDS_IN_RESET) @(posedge tx_ck1);
        #200;
        unknowns_in_reset = unknown_bits(outputs);

        tx_reset = 1'b0;
        rx_reset = 1'b0;
        repeat (WORDS_AFTER_RESET) @(posedge tx_ck1);
        #200;
        unknowns_after_reset = unknown_bits(outputs);

        $display("reset_unknowns_in_reset = %0d", unknowns_in_reset);
        $display("reset_unknowns = %0d", unknowns_after_reset);
        $display("output_bits = %0d", $bits(outputs));
        $finish;
    end
endmodule
