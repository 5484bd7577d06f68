// Unit test: pi_decode for all 64 codes against the Interpolator codes table of doc/blocks.md.
`timescale 1ps / 1ps
module test_pi_decode;
    logic [5:0]  code = 6'd0;
    wire         si, sq;
    wire  [15:0] t;

    pi_decode decode (.code, .si, .sq, .t);

    int mismatches = 0;
    int sign_flips_under_weight = 0;
    int backward_steps = 0;
    logic        last_si, last_sq;
    int          last_weight_i;
    int          last_x, last_y;

    // Table rows by quadrant: tails on I, and the two signs
    function automatic int table_weight_i(input int c);
        int q = c / 16;
        int w = c % 16;
        return (q % 2 == 0) ? 16 - w : w;
    endfunction

    initial begin
        for (int c = 0; c <= 64; c++) begin
            int q, weight_i, x, y;
            logic [15:0] thermometer;

            q = (c % 64) / 16;
            weight_i = table_weight_i(c % 64);
            code = 6'(c % 64);
            #10;
            for (int k = 0; k < 16; k++)
                thermometer[k] = k < weight_i;
            if (t !== thermometer || si !== (q == 1 || q == 2) || sq !== (q == 2 || q == 3)) begin
                mismatches++;
                $display("code %0d: si %b sq %b t %h, expected si %b sq %b t %h", c % 64, si, sq, t,
                         q == 1 || q == 2, q == 2 || q == 3, thermometer);
            end

            // Output phasor: I pair weight on the x axis, Q pair on the y axis
            x = (si ? -1 : 1) * weight_i;
            y = (sq ? -1 : 1) * (16 - weight_i);

            if (c > 0) begin
                // A sign may change only where its pair carries no tail, before and after
                if (si !== last_si && weight_i != 0 && last_weight_i != 0)
                    sign_flips_under_weight++;
                if (sq !== last_sq && 16 - weight_i != 0 && 16 - last_weight_i != 0)
                    sign_flips_under_weight++;
                // Each step turns the phasor forward (later), never back
                if (last_x * y - last_y * x <= 0)
                    backward_steps++;
            end
            last_si = si;
            last_sq = sq;
            last_weight_i = weight_i;
            last_x = x;
            last_y = y;
        end

        if (mismatches == 0)
            $display("pass: logic_pi_decode_table (64 codes)");
        else
            $display("fail: logic_pi_decode_table: %0d of 64 codes differ", mismatches);
        if (sign_flips_under_weight == 0)
            $display("pass: logic_pi_decode_sign_flips_at_zero_weight");
        else
            $display("fail: logic_pi_decode_sign_flips_at_zero_weight: %0d flips under weight", sign_flips_under_weight);
        if (backward_steps == 0)
            $display("pass: logic_pi_decode_forward_steps (64 steps, 63 to 0 included)");
        else
            $display("fail: logic_pi_decode_forward_steps: %0d steps turn back", backward_steps);
        $finish;
    end
endmodule
