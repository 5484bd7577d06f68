// Finds the alignment word at alignments 8..23 of the gearbox window.
module align_search (
    input  logic [47:0] window,
    output logic        found,
    output logic [4:0]  position
);
    import acaphi_logic_pkg::*;

    // A repeated word matches at a and a + 16, so exactly one match lies in 8..23
    always_comb begin
        found = 1'b0;
        position = 5'd16;
        for (int a = 23; a >= 8; a--) begin
            if (window[a +: 16] == ALIGN_WORD) begin
                found = 1'b1;
                position = 5'(a);
            end
        end
    end
endmodule
