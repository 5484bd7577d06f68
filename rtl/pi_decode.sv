// Interpolator code to one mixer cell's sign selects and thermometer tail lines.
module pi_decode (
    input  logic [5:0]  code,                // 16 * quadrant + weight
    output logic        si,
    output logic        sq,
    output logic [15:0] t
);
    logic [1:0] quadrant;
    logic [3:0] weight;
    logic [4:0] weight_i;                    // tails on the I pair

    assign quadrant = code[5:4];
    assign weight = code[3:0];

    // A sign changes only with its pair at weight zero
    always_comb begin
        case (quadrant)
            2'd0: begin weight_i = 5'd16 - {1'b0, weight}; si = 1'b0; sq = 1'b0; end
            2'd1: begin weight_i = {1'b0, weight};         si = 1'b1; sq = 1'b0; end
            2'd2: begin weight_i = 5'd16 - {1'b0, weight}; si = 1'b1; sq = 1'b1; end
            default: begin weight_i = {1'b0, weight};      si = 1'b0; sq = 1'b1; end
        endcase

        for (int k = 0; k < 16; k++)
            t[k] = 5'(k) < weight_i;
    end
endmodule
