// Transmit gearbox: one 16-bit word on ck1 to two 8-bit halves on ck2, bits 0..7 first.
module tx_gearbox (
    input  logic        ck1,
    input  logic        ck2,
    input  logic        reset1,              // ck1 domain
    input  logic        reset2,              // ck2 domain
    input  logic [15:0] word,
    output logic [7:0]  serial_data
);
    logic [7:0] high_half;
    logic       word_toggle;
    logic       toggle_seen;

    always_ff @(posedge ck1 or posedge reset1) begin
        if (reset1) begin
            high_half <= 8'd0;
            word_toggle <= 1'b0;
        end else begin
            high_half <= word[15:8];
            word_toggle <= ~word_toggle;
        end
    end

    // The ck2 edge that coincides with ck1 still sees the old toggle, equal to its copy, and takes
    // the low half straight from the word that the ck1 registers take on the same edge. The high
    // half follows half a word later, so a word leaves one ck2 cycle after it is registered.
    always_ff @(posedge ck2 or posedge reset2) begin
        if (reset2) begin
            toggle_seen <= 1'b0;
            serial_data <= 8'd0;
        end else begin
            toggle_seen <= word_toggle;
            serial_data <= (word_toggle != toggle_seen) ? high_half : word[7:0];
        end
    end
endmodule
