// Unit test: rx_logic register port defaults, write and read back, overrides and unlisted addresses.
`timescale 1ps / 1ps
module test_rx_regs;
    logic        ck1 = 1'b0, ck2 = 1'b0, reset = 1'b1;
    logic        register_write = 1'b0;
    logic [5:0]  register_address = 6'd0;
    logic [15:0] register_write_data = 16'd0;
    wire  [15:0] register_read_data;
    wire         deser_wstart;
    wire  [1:0]  deser_wphase;
    wire         divider_reset, data_i_si, data_i_sq, data_q_si, data_q_sq;
    wire         edge_i_si, edge_i_sq, edge_q_si, edge_q_sq;
    wire  [15:0] data_i_t, data_q_t, edge_i_t, edge_q_t, word_received;
    wire  [5:0]  data_code, edge_code;
    wire  [4:0]  trim0, trim1, trim2, trim3, trim4, trim5, trim6, trim7;
    wire         amp_cal, tail_enable, half_rate, pattern_request, word_valid, training_done, training_error;

    rx_logic dut (.ck1, .ck2, .reset, .deser_q(16'd0), .deser_wstart, .deser_wphase, .divider_reset,
                  .data_i_si, .data_i_sq, .data_i_t, .data_q_si, .data_q_sq, .data_q_t,
                  .edge_i_si, .edge_i_sq, .edge_i_t, .edge_q_si, .edge_q_sq, .edge_q_t,
                  .data_code, .edge_code, .trim0, .trim1, .trim2, .trim3, .trim4, .trim5, .trim6, .trim7,
                  .amp_cal, .tail_enable, .idle(1'b0), .half_rate, .pattern_request, .word_received,
                  .word_valid, .training_done, .training_error,
                  .register_write, .register_address, .register_write_data, .register_read_data);

    always #250 ck2 = ~ck2;
    always #500 ck1 = ~ck1;

    int wrong = 0;

    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        @(negedge ck1);
        register_address = address;
        register_write_data = value;
        register_write = 1'b1;
        @(negedge ck1);
        register_write = 1'b0;
    endtask

    task automatic expect_register(input logic [5:0] address, input logic [15:0] expected);
        @(negedge ck1);
        register_address = address;
        @(negedge ck1);
        if (register_read_data !== expected) begin
            wrong++;
            $display("register %h reads %h, expected %h", address, register_read_data, expected);
        end
    endtask

    initial begin
        #1700 reset = 1'b0;
        repeat (3) @(posedge ck1);

        // DEFAULTS
        expect_register(6'h04, 16'd8);
        expect_register(6'h07, 16'd0);
        expect_register(6'h09, 16'd0);
        expect_register(6'h0A, 16'd24);
        // The start after reset: data code 8 at dclk phase 0, so u = -8, P = 3, fill 144 - 56, entry -1
        expect_register(6'h06, 16'h0358);
        expect_register(6'h08, 16'h00FF);
        expect_register(6'h0B, 16'd64);
        expect_register(6'h0C, 16'd32);
        expect_register(6'h0D, 16'd128);
        expect_register(6'h20, 16'd8);
        expect_register(6'h2A, 16'd8);
        expect_register(6'h2F, 16'd8);
        expect_register(6'h30, 16'd0);
        expect_register(6'h1F, 16'd0);
        if (wrong == 0)
            $display("pass: logic_rx_registers_defaults");
        else
            $display("fail: logic_rx_registers_defaults: %0d registers wrong", wrong);

        // WRITE AND READ BACK, the restart bit reads 0
        wrong = 0;
        write_register(6'h0B, 16'hBEEF);
        write_register(6'h07, 16'h002B);
        write_register(6'h02, 16'h0003);
        write_register(6'h01, 16'h0003);
        // Code steps keep 5 bits, each at its own weight
        write_register(6'h20, 16'h0011);
        write_register(6'h2F, 16'hFFE3);
        expect_register(6'h20, 16'h0011);
        expect_register(6'h2F, 16'h0003);
        expect_register(6'h2E, 16'd8);
        expect_register(6'h0B, 16'hBEEF);
        expect_register(6'h07, 16'h002B);
        expect_register(6'h02, 16'h0003);
        expect_register(6'h01, 16'h0002);
        if (wrong == 0 && half_rate)
            $display("pass: logic_rx_registers_write_read");
        else
            $display("fail: logic_rx_registers_write_read: %0d registers wrong, half_rate %b", wrong, half_rate);

        // OVERRIDES reach the lines: edge code 37, data offset 5 with pairing 2, trim 6 at 25, and the restart's
        // write start at data code 42 and dclk phase 43 takes u = 69: P = 0, fill 144 - 5, entry 1
        wrong = 0;
        write_register(6'h03, 16'd37);
        write_register(6'h04, 16'h0205);
        write_register(6'h16, 16'd25);
        write_register(6'h01, 16'h001D);
        repeat (10) @(posedge ck1);
        #5;
        if (edge_code != 6'd37 || data_code != 6'd42 || trim6 != 5'd25 || trim5 != 5'd16 || deser_wphase != 2'd0
            || !deser_wstart)
            wrong++;
        // Edge I at 37: quadrant 2, weight 5, so 11 tails on I and both signs set
        if (edge_i_t != 16'h07FF || !edge_i_si || !edge_i_sq)
            wrong++;
        expect_register(6'h16, 16'd25);
        expect_register(6'h05, 16'd42);
        expect_register(6'h04, 16'h0205);
        expect_register(6'h06, 16'h008B);
        expect_register(6'h08, 16'h0001);
        if (wrong == 0)
            $display("pass: logic_rx_registers_overrides");
        else
            $display("fail: logic_rx_registers_overrides: edge %0d data %0d trim6 %0d wphase %0d t %h, %0d wrong",
                     edge_code, data_code, trim6, deser_wphase, edge_i_t, wrong);
        $finish;
    end
endmodule
