// Finds the alignment word at alignments 24..39 of the gearbox window, which leave two entries of correction either way.
module align_search (
    input  logic [55:0] window,
    output logic        found,
    output logic [5:0]  position
);
    import acaphi_logic_pkg::*;

    // A repeated word matches at a and a + 16, so exactly one match lies in 24..39
    always_comb begin
        found = 1'b0;
        position = 6'd24;
        for (int a = 39; a >= 24; a--) begin
            if (window[a +: 16] == ALIGN_WORD) begin
                found = 1'b1;
                position = 6'(a);
            end
        end
    end
endmodule
