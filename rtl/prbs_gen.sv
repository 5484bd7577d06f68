// PRBS7 generator (x^7 + x^6 + 1), 16 bits a clock, bit 0 first.
module prbs_gen (
    input  logic        ck,
    input  logic        reset,
    output logic [15:0] word
);
    import acaphi_logic_pkg::*;

    logic [6:0]  history;                    // b[n-7] in bit 0
    logic [15:0] next_word;

    assign next_word = prbs_extend(history);

    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            history <= PRBS_SEED;
            word <= 16'd0;
        end else begin
            history <= next_word[15:9];
            word <= next_word;
        end
    end
endmodule
