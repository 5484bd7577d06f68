// Unit test: zcal finds every pull-up and pull-down code on a replica that compares with a target code.
`timescale 1ps / 1ps
module test_zcal;
    logic        ck = 1'b0;
    logic        reset = 1'b1;
    logic        start = 1'b0;
    logic        dec = 1'b0;
    logic        invert = 1'b0;
    logic [15:0] settle = 16'd4;
    wire  [3:0]  zp_code, zn_code;
    wire         leg, zcal_ck, busy, done, rail;

    zcal dut (.ck, .reset, .start, .dec, .invert, .settle, .zp_code, .zn_code, .leg, .zcal_ck,
              .busy, .done, .rail);

    always #500 ck = ~ck;

    int target_up, target_down;
    int clocks, bad = 0, bad_clocks = 0, rail_wrong = 0;
    logic last_ck;

    // Replica: a leg above its target code is too strong, decided on the rising edge of zcal_ck
    always @(posedge zcal_ck)
        dec <= (leg ? int'(zn_code) > target_down : int'(zp_code) > target_up) ^ invert;

    task automatic run_zcal();
        @(negedge ck);
        start = 1'b1;
        @(negedge ck);
        start = 1'b0;
        clocks = 0;
        last_ck = 1'b0;
        for (int words = 0; words < 2000 && !done; words++) begin
            @(negedge ck);
            clocks += zcal_ck && !last_ck;
            last_ck = zcal_ck;
        end
    endtask

    initial begin
        #1200 reset = 1'b0;

        // Every target, pull-up and pull-down in opposite orders
        for (int t = 0; t < 16; t++) begin
            target_up = t;
            target_down = 15 - t;
            run_zcal();
            if (!done || zp_code != 4'(target_up) || zn_code != 4'(target_down))
                bad++;
            if (clocks != 8)
                bad_clocks++;
            if (rail != (t == 0 || t == 15))
                rail_wrong++;
        end
        if (bad == 0 && bad_clocks == 0)
            $display("pass: logic_zcal_all_codes (16 pairs, 8 decisions each)");
        else
            $display("fail: logic_zcal_all_codes: %0d pairs wrong, %0d with other than 8 decisions", bad, bad_clocks);
        if (rail_wrong == 0)
            $display("pass: logic_zcal_rail_flag");
        else
            $display("fail: logic_zcal_rail_flag: %0d cases flagged wrongly", rail_wrong);

        // The invert bit flips the replica's polarity back
        invert = 1'b1;
        target_up = 5;
        target_down = 11;
        run_zcal();
        if (done && zp_code == 4'd5 && zn_code == 4'd11)
            $display("pass: logic_zcal_inverted_decision");
        else
            $display("fail: logic_zcal_inverted_decision: zp %0d zn %0d", zp_code, zn_code);
        $finish;
    end
endmodule
