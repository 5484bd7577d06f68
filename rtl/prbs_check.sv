// PRBS7 checker that seeds itself from the received stream and counts bit errors.
module prbs_check (
    input  logic        ck,
    input  logic        reset,
    input  logic [15:0] word,
    input  logic        seed,                // load the history from this word
    input  logic        count,               // add this word to the counts
    input  logic        clear,               // clear the counts
    output logic [4:0]  word_errors,         // errors in this word
    output logic [31:0] errors,
    output logic [31:0] bits
);
    import acaphi_logic_pkg::*;

    logic [6:0]  history;
    logic [15:0] expected;
    logic [31:0] errors_next;
    logic [31:0] bits_next;

    assign expected = prbs_extend(history);
    assign word_errors = count_ones(expected ^ word);

    // Saturating counts
    assign errors_next = errors + {27'd0, word_errors};
    assign bits_next = bits + 32'd16;

    // A seeded checker runs on its own history, so one wrong bit counts once
    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            history <= PRBS_SEED;
            errors <= 32'd0;
            bits <= 32'd0;
        end else begin
            history <= seed ? word[15:9] : expected[15:9];

            if (clear) begin
                errors <= 32'd0;
                bits <= 32'd0;
            end else if (count) begin
                errors <= errors_next < errors ? 32'hFFFF_FFFF : errors_next;
                bits <= bits_next < bits ? 32'hFFFF_FFFF : bits_next;
            end
        end
    end
endmodule
