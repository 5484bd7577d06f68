// Impedance calibration: successive approximation of the pull-up replica code, then the pull-down against it.
module zcal (
    input  logic        ck,
    input  logic        reset,
    input  logic        start,
    input  logic        dec,                 // synchronised replica decision
    input  logic        invert,              // dec high means the code is too low
    input  logic [15:0] settle,              // words from a code change to the clock
    output logic [3:0]  zp_code,
    output logic [3:0]  zn_code,
    output logic        leg,                 // 0 pull-up, 1 pull-down
    output logic        zcal_ck,
    output logic        busy,
    output logic        done,
    output logic        rail                 // a code ended at 0 or 15
);
    // The decision is read after the synchroniser's two flops
    localparam int CLOCK_WORDS = 3;

    logic [1:0]  bit_index;
    logic [15:0] words;
    logic        too_strong;
    logic [3:0]  code;
    logic [3:0]  code_next;

    assign too_strong = dec ^ invert;
    assign code = leg ? zn_code : zp_code;

    // Clear the trial bit if the leg is too strong, then try the next bit down
    always_comb begin
        code_next = code;
        if (too_strong)
            code_next[bit_index] = 1'b0;
        if (bit_index != 2'd0)
            code_next[bit_index - 2'd1] = 1'b1;
    end

    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            zp_code <= 4'd8;
            zn_code <= 4'd8;
            leg <= 1'b0;
            zcal_ck <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            rail <= 1'b0;
            bit_index <= 2'd3;
            words <= 16'd0;
        end else if (start) begin
            zp_code <= 4'd8;
            zn_code <= 4'd8;
            leg <= 1'b0;
            zcal_ck <= 1'b0;
            busy <= 1'b1;
            done <= 1'b0;
            rail <= 1'b0;
            bit_index <= 2'd3;
            words <= 16'd0;
        end else if (busy) begin
            words <= words + 16'd1;

            if (!zcal_ck) begin
                if (words + 16'd1 >= settle) begin
                    zcal_ck <= 1'b1;
                    words <= 16'd0;
                end
            end else if (words == 16'(CLOCK_WORDS - 1)) begin
                zcal_ck <= 1'b0;
                words <= 16'd0;
                bit_index <= bit_index - 2'd1;
                if (leg)
                    zn_code <= code_next;
                else
                    zp_code <= code_next;

                if (bit_index == 2'd0) begin
                    if (leg) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        rail <= zp_code == 4'd0 || zp_code == 4'd15 || code_next == 4'd0 || code_next == 4'd15;
                    end else begin
                        leg <= 1'b1;
                    end
                end
            end
        end
    end
endmodule
